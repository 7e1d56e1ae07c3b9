Datrix operating point, LO and RF at rest
.include ../spice/datrix.spice
.include stimulus.inc
.param arf=0 alo=0
.include drive.inc

.csparam iref_dc={iref_dc}

.control
op
let load_cm_error_mv = ((v(xdut.ifl_p) + v(xdut.ifl_n)) / 2 - v(xdut.xopen.xcmfb.ref)) * 1e3
let if_cm_v = (v(if_p) + v(if_n)) / 2
let bleed_gate_v = v(xdut.vbleed)
let supply_ma = -i(vdd) * 1e3
print load_cm_error_mv if_cm_v bleed_gate_v supply_ma
.endc
.end
