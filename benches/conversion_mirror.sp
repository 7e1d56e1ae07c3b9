Datrix conversion gain with iref from a PMOS mirror on vdd
.include ../spice/datrix.spice
.include stimulus.inc

vdd vdd 0 {vdd}
.include reference.inc
vpd pd 0 dc 0
.include sources.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save v(if_p) v(if_n) v(xdut.xopen.rfg_p) v(xdut.xopen.rfg_n) v(rf_p) v(rf_n)
+ v(xdut.ifl_p) v(xdut.ifl_n) v(xdut.xopen.xcmfb.ref) v(xdut.vbleed) v(iref)
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
let vpin = v(rf_p) - v(rf_n)
let vcm_if = (v(if_p) + v(if_n)) / 2
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let vbleed = v(xdut.vbleed)

* the reference pin's level, within the mirror's compliance
let iref_pin_v = mean(v(iref))
print iref_pin_v

set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf vcm_if vcm_load vref vbleed vpin
print frf flo tstart tstop > tones.txt
.endc
.end
