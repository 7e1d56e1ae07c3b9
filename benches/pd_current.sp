Datrix supply current with pd high, LO and RF on
.include ../spice/datrix.spice
.include stimulus.inc

vdd vdd 0 {vdd}
.include reference.inc
vpd pd 0 dc {vdd}
.include sources.inc

* twenty LO periods from 10 ns, so the LO's displacement current averages out
* and the held LO gate level has settled under the running LO
.param tstart=10n
.param tstop={tstart + 20/flo}

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save vdd#branch v(xdut.log_p) v(xdut.log_n) v(xdut.ifl_p) v(xdut.ifl_n)
+ v(xdut.xopen.xcore.rfd_p) v(xdut.xopen.xcore.rfd_n)
tran 2p $&tstop 0 2p
let idd = -i(vdd)

* quad gates, drains and sources
let vgq_p = v(xdut.log_p)
let vgq_n = v(xdut.log_n)
let vqd_p = v(xdut.ifl_p)
let vqd_n = v(xdut.ifl_n)
let vqs_p = v(xdut.xopen.xcore.rfd_p)
let vqs_n = v(xdut.xopen.xcore.rfd_n)

set wr_singlescale
set wr_vecnames
wrdata pd_current.txt idd vgq_p vgq_n vqd_p vqd_n vqs_p vqs_n
print frf flo tstart tstop > tones.txt
.endc
.end
