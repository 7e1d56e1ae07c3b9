Datrix output common-mode loop, opened at the bleed gates
.include ../spice/datrix.spice
.include stimulus.inc

vdd vdd 0 {vdd}
iref 0 iref dc {iref_dc}
.csparam iref_dc={iref_dc}

* RF and LO sources at rest, 50 ohm per side
rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50

* power-down held low from its own source
vpd pd 0 dc 0

* top level with the common-mode loop cut between the amplifier output and the bleed gates
xopen vdd 0 rf_p rf_n lo_p lo_n ifl_p ifl_n iref vamp vbleed vtail vtail log_p log_n vlo vsink pd datrix_open
xbuf vdd 0 ifl_p ifl_n if_p if_n vsink pd if_buffer
xcw7 if_p 0 cparasitic c=30f
xcw8 if_n 0 cparasitic c=30f

* double injection at the cut, which stays closed at DC
* vinj is the series voltage probe, iinj the shunt current probe, vsense the ammeter on the amplifier side
vinj vbleed tie dc 0 ac 1
vsense tie vamp dc 0
iinj 0 tie dc 0 ac 0

* IF loads, the next stage
rip if_p 0 1k
rin if_n 0 1k
cip if_p 0 1p
cin if_n 0 1p

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 10 1e10
let vx_re = real(v(tie))
let vx_im = imag(v(tie))
let vy_re = real(v(vbleed))
let vy_im = imag(v(vbleed))
wrdata voltage.txt vx_re vx_im vy_re vy_im

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 1e10
let ix_re = real(i(vsense))
let ix_im = imag(i(vsense))
let iy_re = real(-i(vinj))
let iy_im = imag(-i(vinj))
wrdata current.txt ix_re ix_im iy_re iy_im
.endc
.end
