Datrix wake-up from power-down, LO and RF on
.include ../spice/datrix.spice
.include stimulus.inc

* pd high from the start, so the operating point is the off state, then a 1 ns falling edge
.param tpd=50n
.param tfall=1n
.param tend=2u
.param pd_high={vdd}

* the same deck with pd held low, long enough for its final span
.param theld=0.6u

vdd vdd 0 {vdd}
.include reference.inc
vpd pd 0 pwl(0 {pd_high} {tpd} {pd_high} {tpd + tfall} 0)
.include sources.inc

.csparam tpd={tpd}
.csparam tfall={tfall}
.csparam tend={tend}
.csparam theld={theld}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
set wr_singlescale
set wr_vecnames
save v(xdut.ifl_p) v(xdut.ifl_n) v(if_p) v(if_n) v(xdut.xopen.xcmfb.ref) vdd#branch
+ v(xdut.log_p) v(xdut.log_n)

* wake-up
tran 2p $&tend 0 2p
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vcm_if = (v(if_p) + v(if_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let isupply = -i(vdd)
let vgq_p = v(xdut.log_p)
let vgq_n = v(xdut.log_n)
wrdata wakeup.txt vcm_load vcm_if vref isupply vgq_p vgq_n

* pd held low
alterparam pd_high=0
reset
tran 2p $&theld 0 2p
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vcm_if = (v(if_p) + v(if_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let isupply = -i(vdd)
let vgq_p = v(xdut.log_p)
let vgq_n = v(xdut.log_n)
wrdata held.txt vcm_load vcm_if vref isupply vgq_p vgq_n

print tpd tfall tend theld iref_dc > edge.txt
.endc
.end
