Datrix conversion gain
.include ../spice/datrix.spice
.include stimulus.inc
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save v(if_p) v(if_n) v(xdut.xopen.rfg_p) v(xdut.xopen.rfg_n) v(rf_p) v(rf_n)
+ v(xdut.ifl_p) v(xdut.ifl_n) v(xdut.xopen.xcmfb.ref) v(xdut.vbleed)
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
let vpin = v(rf_p) - v(rf_n)

* common modes, and the loop's reference and bleed gates
let vcm_if = (v(if_p) + v(if_n)) / 2
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let vbleed = v(xdut.vbleed)

set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf vcm_if vcm_load vref vbleed vpin
print frf flo tstart tstop > tones.txt
.endc
.end
