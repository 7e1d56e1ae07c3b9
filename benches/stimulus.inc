* band centre, LO 100 MHz below the RF
.param frf=5.1e9
.param flo={frf-100e6}
.param rsrc=50
.param alo=0.632

* available RF power of both sides together
.param prf_dbm=-30
.param arf={sqrt(8*2*rsrc*1e-3*pwr(10, prf_dbm/10))/2}

* settling, then the 20 ns window
.param tstart=10n
.param tstop=30n
