Datrix conversion gain
.include ../spice/datrix.spice
.include stimulus.inc
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
option method=gear
save v(if_p) v(if_n) v(xdut.rfg_p) v(xdut.rfg_n)
tran 2p 30n 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.rfg_p) - v(xdut.rfg_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf
print frf flo tstart tstop > tones.txt
.endc
.end
