Datrix IF offset with the LO on and no RF
.include ../spice/datrix.spice
.include stimulus.inc
.param arf=0
.include drive.inc

.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam iref_dc={iref_dc}
.csparam lo_dbm={lo_dbm}

.control
option method=gear
save v(if_p) v(if_n)
tran 2p $&tstop 0 2p
let vif = v(if_p) - v(if_n)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vif
print frf flo tstart tstop > tones.txt
.endc
.end
