Datrix supply power with the LO on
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
save v(vdd) i(vdd)
tran 2p $&tstop 0 2p
let vsup = v(vdd)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata power.txt vsup idd
print frf flo tstart tstop > tones.txt
.endc
.end
