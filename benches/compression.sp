Datrix compression at -12 dBm
.include ../spice/datrix.spice
.include stimulus.inc
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
option method=gear
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.xopen.rfg_p) v(xdut.xopen.rfg_n)
+ @n.xdut.xopen.xcore.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xopen.xcore.xquad.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xopen.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xopen.xcore.xquad.xm4.nsg13_lv_nmos[ids]

* small signal, -30 dBm
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
let iq_p = @n.xdut.xopen.xcore.xquad.xm1.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm2.nsg13_lv_nmos[ids]
let iq_n = @n.xdut.xopen.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm4.nsg13_lv_nmos[ids]
wrdata small.txt vif vrf iq_p iq_n

* large signal, -12 dBm
alterparam prf_dbm=-12
reset
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.xopen.rfg_p) - v(xdut.xopen.rfg_n)
let iq_p = @n.xdut.xopen.xcore.xquad.xm1.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm2.nsg13_lv_nmos[ids]
let iq_n = @n.xdut.xopen.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm4.nsg13_lv_nmos[ids]
wrdata large.txt vif vrf iq_p iq_n

print frf flo tstart tstop > tones.txt
.endc
.end
