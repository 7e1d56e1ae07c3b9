* output common-mode loop: sets the bleed gates so that the load drop is a fixed share of the supply
.subckt cmfb vdd vss out_p out_n vbleed vsink pdb

* sense, 40 kohm per side
* across the 560 ohm load this costs 0.12 dB of gain
xrs1 out_p cm vss rppd w=1u l=155.4u
xrs2 out_n cm vss rppd w=1u l=155.4u

* 54 fF across each sense resistor, so the sense node follows the load above the loop's unity gain
xcs1 out_p cm cap_cmim w=6u l=6u
xcs2 out_n cm cap_cmim w=6u l=6u

* reference, 0.648 of the supply
* rppd like the load, so the load drop is 0.42 V at 1.2 V whatever the sheet resistance
xrr1 vdd ref vss rppd w=1u l=81.8u
xrr2 ref ref_foot vss rppd w=1u l=151.1u

* error amplifier, 20 uA a side from the sink bias
* every device at four times the area of its first cut, so the amplifier's offset sigma at the
* operating point falls from 3.2 to 1.8 mV and the load common mode holds 15 mV over mismatch at fast corners
* the sense side sources into o and the reference side sinks from it, so a low output common mode
* pulls o and the bleed gates down, which raises the bleed and lowers the quad current
xmt tail vsink vss vss sg13_lv_nmos w=13u l=1u ng=1
xm1 d1 cm tail vss sg13_lv_nmos w=20u l=1u ng=4
xm2 d2 ref tail vss sg13_lv_nmos w=20u l=1u ng=4

* PMOS loads wide for a low saturation voltage, so o can rise to 0.95 V at 1.14 V
* 1 um long, so the two load halves see less of their drain difference and the loop gain rises by 5 dB
xp1 d1 d1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xp3 o d1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xp2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xp4 n1 d2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* cascoded sink mirror, both cascodes biased from d2
* with a plain mirror the output sat 0.44 V above the diode, and the load common mode missed its reference by 15 mV at ff_cold
xn1 c1 n1 vss vss sg13_lv_nmos w=20u l=2u ng=2
xn3 n1 d2 c1 vss sg13_lv_nmos w=20u l=2u ng=2
xn2 c2 n1 vss vss sg13_lv_nmos w=20u l=2u ng=2
xn4 o d2 c2 vss sg13_lv_nmos w=20u l=2u ng=2

* dominant pole, 2.9 pF at the amplifier output, tied to the supply so the bleed gates follow a supply step
* 2.6 kohm in series puts a zero near 20 MHz: the larger amplifier's mirror poles cost 35 degrees
* at ff_cold with iref 20% high, and a larger capacitor slowed the loop past the IF drift row
xcc o cc_zero cap_cmim w=44u l=44u
xrz cc_zero vdd vss rppd w=1u l=10u

* follower and 3 kohm pull-down
* the bleed gates need 0.05 to 0.56 V, below the amplifier's output range
* 3 kohm keeps 30 uA in the follower with the bleed gates at 0.09 V, so its pole stays clear of the loop
* 40 um keeps its gate-source voltage low with the bleed gates at 0.56 V, iref 20% low at fast, hot corners
xmf vdd o vbleed vss sg13_lv_nmos w=40u l=0.5u ng=4
xrf vbleed pull_foot vss rppd w=1u l=11.5u

* 0.29 pF from the bleed gates to the supply holds them at 5 GHz
xcg vbleed vdd cap_cmim w=14u l=14u

* power-down
* the bleed gates go to vdd, and the pull-down and the reference divider open at their feet
* 10 um adds about 70 ohm to the 3 kohm pull-down; 4 um moves the reference by about 1 mV
xoff_bleed vbleed pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon_pull pull_foot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=1
xon_ref ref_foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends cmfb
