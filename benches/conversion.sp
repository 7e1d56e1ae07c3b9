Datrix conversion gain
.include ../spice/datrix.spice

.param frf=5.1e9
.param flo={frf-100e6}
.param prf_dbm=-30
.param arf={sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2}
.param alo=0.632
.param tstart=10n
.param tstop=30n
.csparam frf={frf}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam tstop={tstop}

* supplies; iref from its own source
vdd vdd 0 {vdd}
iref 0 iref dc 100u

* RF, differential from 50 ohm per side
vrfp rsp 0 sin(0 {arf} {frf} 0 0 0)
vrfn rsn 0 sin(0 {arf} {frf} 0 0 180)
rsp rsp rf_p 50
rsn rsn rf_n 50

* LO, 0 dBm per side from 50 ohm
vlop lsp 0 sin(0 {alo} {flo} 0 0 0)
vlon lsn 0 sin(0 {alo} {flo} 0 0 180)
rlp lsp lo_p 50
rln lsn lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref datrix

* IF loads
rip if_p 0 1k
rin if_n 0 1k
cip if_p 0 1p
cin if_n 0 1p

.control
option method=gear reltol=1e-4
save v(if_p) v(if_n) v(xdut.rfg_p) v(xdut.rfg_n)
tran 2p 30n 0 2p
let vif = v(if_p) - v(if_n)
let vrf = v(xdut.rfg_p) - v(xdut.rfg_n)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt vif vrf
print frf flo tstart tstop > tones.txt
.endc
.end
