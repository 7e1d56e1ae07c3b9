* RF, differential from 50 ohm per side
vrfp rsp 0 sin(0 {arf} {frf} 0 0 0)
vrfn rsn 0 sin(0 {arf} {frf} 0 0 180)
rsp rsp rf_p {rsrc}
rsn rsn rf_n {rsrc}

* LO, 0 dBm per side from 50 ohm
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
