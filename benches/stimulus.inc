* band centre, LO 100 MHz below the RF
.param frf=5.1e9
.param flo={frf-100e6}
.param rsrc=50

* reference current, and the LO available power per side
.param iref_dc=100u
.param lo_dbm=0
.param alo={sqrt(8*rsrc*1e-3*pwr(10, lo_dbm/10))}

* available RF power of both sides together
.param prf_dbm=-30
.param arf={sqrt(8*2*rsrc*1e-3*pwr(10, prf_dbm/10))/2}

* settling, then the 20 ns window
* 30 ns for the output common-mode loop to settle after the LO starts
* after 20 ns the IF common mode still drifted by 0.4 mV across the window at ss_hot
.param tstart=30n
.param tstop=50n

* power-down pin level, low for on
.param pd_level=0
