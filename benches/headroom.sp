Datrix headroom at -12 dBm
.include ../spice/datrix.spice
.include stimulus.inc
.param prf_dbm=-12
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save v(xdut.log_p) v(xdut.log_n) v(xdut.ifl_p) v(xdut.ifl_n)
+ v(xdut.xopen.xcore.rfd_p) v(xdut.xopen.xcore.rfd_n)
+ v(xdut.xopen.xcore.xgm.s_p) v(xdut.xopen.xcore.xgm.s_n) v(xdut.xopen.xcore.xgm.tail)
+ v(xdut.xopen.xcore.xgm_s_p) v(xdut.xopen.xcore.xgm_s_n) v(xdut.xopen.xcore.xgm_tail)
tran 2p $&tstop 0 2p

* quad gates, drains and sources
let vgq_p = v(xdut.log_p)
let vgq_n = v(xdut.log_n)
let vqd_p = v(xdut.ifl_p)
let vqd_n = v(xdut.ifl_n)
let vqs_p = v(xdut.xopen.xcore.rfd_p)
let vqs_n = v(xdut.xopen.xcore.rfd_n)

* pair sources and tail
* The extracted core is flat (xgm_s_p) and the schematic is not (xgm.s_p), so the bench
* takes whichever names the run has. The test must be quoted: unquoted, set gives 0 either way.
set schematic_core = "$?&xdut.xopen.xcore.xgm.s_p"
if $schematic_core
  let vps_p = v(xdut.xopen.xcore.xgm.s_p)
  let vps_n = v(xdut.xopen.xcore.xgm.s_n)
  let vtail = v(xdut.xopen.xcore.xgm.tail)
else
  let vps_p = v(xdut.xopen.xcore.xgm_s_p)
  let vps_n = v(xdut.xopen.xcore.xgm_s_n)
  let vtail = v(xdut.xopen.xcore.xgm_tail)
end

set wr_singlescale
set wr_vecnames
wrdata headroom.txt vgq_p vgq_n vqd_p vqd_n vqs_p vqs_n vps_p vps_n vtail
print frf flo tstart tstop > tones.txt
.endc
.end
