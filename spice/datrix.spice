* Datrix top level
.include core.spice
.include if_buffer.spice
.include bias.spice
.include port.spice
.include cmfb.spice

.subckt datrix vdd vss rf_p rf_n lo_p lo_n if_p if_n iref pd
xopen vdd vss rf_p rf_n lo_p lo_n ifl_p ifl_n iref vbleed vbleed vtail vtail log_p log_n vlo vsink pd datrix_open
xbuf vdd vss ifl_p ifl_n if_p if_n vsink pd if_buffer

* estimated wire loads on the IF outputs
xcw7 if_p vss cparasitic c=30f
xcw8 if_n vss cparasitic c=30f
.ends datrix

* everything but the IF buffer, with both loops open
* the common-mode loop closes from vamp to vbleed and the tail replica loop from vreplica to vtail
* the loop benches and the noise deck instantiate this subcircuit, so keep the
* name and the .subckt and .ends lines as they are
.subckt datrix_open vdd vss rf_p rf_n lo_p lo_n ifl_p ifl_n iref vamp vbleed vreplica vtail log_p log_n vlo vsink pd
xbias vdd vss iref vreplica vtail vsink vrf vlo pd pdb bias
xrf rf_p rf_n rfg_p rfg_n vrf vss port cside=36u
* the LO coupling cmim divides against the quad gates: 17 um lets the LO run 1 dB hot under 1.32 V
xlo lo_p lo_n log_p log_n vlo vss port cside=17u
xcore vdd vss rfg_p rfg_n log_p log_n ifl_p ifl_n vtail_core vbleed core

* tail gates through 40 kohm, so the tail comes up over about 0.2 us after pd falls
* a faster tail dragged the load nodes to 0.3 V before the common-mode loop had the bleed on,
* and the load's recovery kicked the quad gates 22 mV past their level with the LO on
* 1.2 pF beside the tail's own gates holds them at 2 f_LO
xrtail vtail vtail_core vss rppd w=1u l=154u
xctail vtail_core vss cap_cmim w=28u l=28u
xcmfb vdd vss ifl_p ifl_n vamp vsink pdb cmfb

* estimated wire loads on the long nets
xcw1 rfg_p vss cparasitic c=20f
xcw2 rfg_n vss cparasitic c=20f
xcw3 log_p vss cparasitic c=20f
xcw4 log_n vss cparasitic c=20f
xcw5 ifl_p vss cparasitic c=20f
xcw6 ifl_n vss cparasitic c=20f

* pd complement
xinv_n pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv_p pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends datrix_open
