Datrix supply current with pd high, LO and RF on
.include ../spice/datrix.spice
.include stimulus.inc
.param pd_level={vdd}
.include drive.inc

* ten LO periods from 2 ns, so the LO's displacement current averages out
.param tstart=2n
.param tstop={tstart + 10/flo}

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save vdd#branch
tran 2p $&tstop 0 2p
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pd_current.txt idd
print frf flo tstart tstop > tones.txt
.endc
.end
