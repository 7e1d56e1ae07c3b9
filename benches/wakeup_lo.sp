Datrix wake-up from power-down, LO and RF on
.include ../spice/datrix.spice
.include stimulus.inc

* pd high from the start, so the operating point is the off state, then a 1 ns falling edge
.param tpd=50n
.param tfall=1n
.param tend=1.5u

vdd vdd 0 {vdd}
iref 0 iref dc {iref_dc}
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + tfall} 0)

* RF and LO as in drive.inc, 50 ohm per side
vrfp rsp 0 sin(0 {arf} {frf} 0 0 0)
vrfn rsn 0 sin(0 {arf} {frf} 0 0 180)
rsp rsp rf_p {rsrc}
rsn rsn rf_n {rsrc}
vlop lsp 0 sin(0 {alo} {flo} 0 0 0)
vlon lsn 0 sin(0 {alo} {flo} 0 0 180)
rlp lsp lo_p {rsrc}
rln lsn lo_n {rsrc}

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref pd datrix

* IF loads, the next stage
rip if_p 0 1k
rin if_n 0 1k
cip if_p 0 1p
cin if_n 0 1p

.csparam tpd={tpd}
.csparam tfall={tfall}
.csparam tend={tend}
.csparam iref_dc={iref_dc}

.control
option method=gear
save v(xdut.ifl_p) v(xdut.ifl_n) v(xdut.xopen.xcmfb.ref) v(xdut.vbleed) vdd#branch
tran 2p $&tend 0 2p
let vcm_load = (v(xdut.ifl_p) + v(xdut.ifl_n)) / 2
let vref = v(xdut.xopen.xcmfb.ref)
let vbleed = v(xdut.vbleed)
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vcm_load vref vbleed isupply
print tpd tfall tend iref_dc > edge.txt
.endc
.end
