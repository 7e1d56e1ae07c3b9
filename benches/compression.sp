Datrix compression at -12 dBm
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
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.xopen.rfg_p) v(xdut.xopen.rfg_n)

* small signal, -30 dBm
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
wrdata small.txt vif vrf

* large signal, -12 dBm
alterparam prf_dbm=-12
reset
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
wrdata large.txt vif vrf

print frf flo tstart tstop > tones.txt
.endc
.end
