Datrix output common-mode loop, opened at the bleed gates
.include ../spice/datrix.spice

vdd vdd 0 {vdd}
iref 0 iref dc 100u

* RF and LO sources at rest, 50 ohm per side
rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50

* the top level of datrix.spice with its wire loads, the loop opened between
* the amplifier output (vamp) and the bleed gates (vbleed)
xbias vdd 0 iref vtail vsink vrf vlo bias
xrf rf_p rf_n rfg_p rfg_n vrf 0 port cside=36u
xlo lo_p lo_n log_p log_n vlo 0 port cside=20u
xcore vdd 0 rfg_p rfg_n log_p log_n ifl_p ifl_n vtail vbleed core
xbuf vdd 0 ifl_p ifl_n if_p if_n vsink if_buffer
xcmfb vdd 0 ifl_p ifl_n vamp vsink cmfb
xcw1 rfg_p 0 cparasitic c=20f
xcw2 rfg_n 0 cparasitic c=20f
xcw3 log_p 0 cparasitic c=20f
xcw4 log_n 0 cparasitic c=20f
xcw5 ifl_p 0 cparasitic c=20f
xcw6 ifl_n 0 cparasitic c=20f
xcw7 if_p 0 cparasitic c=30f
xcw8 if_n 0 cparasitic c=30f

* closed at DC, open over the sweep; the test signal enters at the bleed gates
lbreak vamp vbleed 1e6
cinject vbleed vtest 1
vtest vtest 0 dc 0 ac 1

* IF loads, the next stage
rip if_p 0 1k
rin if_n 0 1k
cip if_p 0 1p
cin if_n 0 1p

.control
ac dec 40 1e3 1e10
let loop = -v(vamp) / v(vbleed)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cmfb_loop_gain_db find loop_db at=1e3
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf
let cmfb_phase_margin_deg = 180 + phase_at_ugf
let cmfb_ugf_mhz = ugf / 1e6
print cmfb_phase_margin_deg cmfb_ugf_mhz
.endc
.end
