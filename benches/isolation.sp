Datrix LO to RF isolation
.include ../spice/datrix.spice
.include stimulus.inc
.param arf=0
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam rsrc={rsrc}
.csparam vlo={alo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save v(rsp) v(rsn) v(rf_p) v(rf_n)
tran 2p $&tstop 0 2p

* voltage across each RF source resistor
let vrs_p = v(rsp) - v(rf_p)
let vrs_n = v(rsn) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata isolation.txt vrs_p vrs_n
print frf flo rsrc vlo tstart tstop > tones.txt
.endc
.end
