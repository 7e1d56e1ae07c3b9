Datrix RF drain capacitance
.include ../spice/datrix.spice
.include stimulus.inc
.param arf=0 alo=0
.include drive.inc

* unit current into each RF drain, in antiphase, with the quad at its LO crossing
iinp 0 xdut.xopen.xcore.rfd_p dc 0 ac 1
iinn 0 xdut.xopen.xcore.rfd_n dc 0 ac 1 180

.csparam frf={frf}

.control
ac lin 1 $&frf $&frf
let rf_drain_cap_ff = real(imag(1 / v(xdut.xopen.xcore.rfd_p)) / (2 * pi * frequency) * 1e15)
let rf_drain_conductance_ms = real(1 / v(xdut.xopen.xcore.rfd_p)) * 1e3
print rf_drain_cap_ff rf_drain_conductance_ms
.endc
.end
