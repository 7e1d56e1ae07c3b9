Datrix start-up from a supply and reference ramp
.include ../spice/datrix.spice
.include stimulus.inc

.param tramp=1u
.param tend=4u

* supply and reference current from zero in 1 us
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref 0 iref pwl(0 0 {tramp} {iref_dc})

* RF and LO sources at rest, 50 ohm per side
rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50

* power-down held low from its own source
vpd pd 0 dc 0

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref pd datrix

* IF loads, the next stage
rip if_p 0 1k
rin if_n 0 1k
cip if_p 0 1p
cin if_n 0 1p

.csparam tramp={tramp}
.csparam tend={tend}
.csparam iref_dc={iref_dc}
.csparam vsupply={vdd}

.control
option method=gear
save v(xdut.ifl_p) v(xdut.ifl_n) v(xdut.xopen.xcmfb.ref) v(xdut.vbleed) vdd#branch
tran 1n $&tend 0 5n
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let vbleed = v(xdut.vbleed)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vcm_load vref vbleed isupply
print tramp tend vsupply iref_dc > ramp.txt
.endc
.end
