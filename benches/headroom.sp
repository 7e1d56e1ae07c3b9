Datrix headroom at -12 dBm
.include ../spice/datrix.spice
.include stimulus.inc
.param prf_dbm=-12
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}

.control
option method=gear
save v(xdut.log_p) v(xdut.log_n) v(xdut.ifl_p) v(xdut.ifl_n)
+ v(xdut.xopen.xcore.rfd_p) v(xdut.xopen.xcore.rfd_n) v(xdut.xopen.xcore.xgm.s_p) v(xdut.xopen.xcore.xgm.s_n)
+ v(xdut.xopen.xcore.xgm.tail)
+ @n.xdut.xopen.xcore.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xopen.xcore.xquad.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xopen.xcore.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xopen.xcore.xquad.xm4.nsg13_lv_nmos[ids]
tran 2p $&tstop 0 2p

* quad gates, drains and sources
let vgq_p = v(xdut.log_p)
let vgq_n = v(xdut.log_n)
let vqd_p = v(xdut.ifl_p)
let vqd_n = v(xdut.ifl_n)
let vqs_p = v(xdut.xopen.xcore.rfd_p)
let vqs_n = v(xdut.xopen.xcore.rfd_n)

* pair sources and tail
let vps_p = v(xdut.xopen.xcore.xgm.s_p)
let vps_n = v(xdut.xopen.xcore.xgm.s_n)
let vtail = v(xdut.xopen.xcore.xgm.tail)

* current of each quad pair
let iq_p = @n.xdut.xopen.xcore.xquad.xm1.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm2.nsg13_lv_nmos[ids]
let iq_n = @n.xdut.xopen.xcore.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xopen.xcore.xquad.xm4.nsg13_lv_nmos[ids]

set wr_singlescale
set wr_vecnames
wrdata headroom.txt vgq_p vgq_n vqd_p vqd_n vqs_p vqs_n vps_p vps_n vtail iq_p iq_n
print frf flo tstart tstop > tones.txt
.endc
.end
