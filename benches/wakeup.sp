Datrix wake-up from power-down, LO and RF at rest
.include ../spice/datrix.spice
.include stimulus.inc
.param arf=0 alo=0

* pd high from the start, so the operating point is the off state, then a 1 ns falling edge
* 20 us is long enough to show a start that takes ten times the 2 us allowed
.param tpd=50n
.param tfall=1n
.param tend=20u
.param pd_high={vdd}

* the same deck with pd held low, from its running operating point
.param theld=1u

vdd vdd 0 {vdd}
.include reference.inc
vpd pd 0 pwl(0 {pd_high} {tpd} {pd_high} {tpd + tfall} 0)
.include sources.inc

.csparam tpd={tpd}
.csparam tfall={tfall}
.csparam tend={tend}
.csparam theld={theld}
.csparam iref_dc={iref_dc}

* with the LO at rest nothing needs a step below 10 ns, and the edge sets its own breakpoints
.control
option method=gear
set wr_singlescale
set wr_vecnames
save v(xdut.ifl_p) v(xdut.ifl_n) v(if_p) v(if_n) v(xdut.xopen.xcmfb.ref) vdd#branch

* wake-up
tran 1n $&tend 0 10n
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vcm_if = (v(if_p) + v(if_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let isupply = -i(vdd)
wrdata wakeup.txt vcm_load vcm_if vref isupply

* pd held low
alterparam pd_high=0
reset
tran 1n $&theld 0 10n
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vcm_if = (v(if_p) + v(if_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let isupply = -i(vdd)
wrdata held.txt vcm_load vcm_if vref isupply

print tpd tfall tend theld iref_dc > edge.txt
.endc
.end
