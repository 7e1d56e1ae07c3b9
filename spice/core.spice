* mixer core: transconductor, bleed sources, quad and load
.include gm_pair.spice
.include bleed.spice
.include quad.spice
.include load.spice

.subckt core vdd vss rfg_p rfg_n log_p log_n out_p out_n vtail vbleed
xgm rfd_p rfd_n rfg_p rfg_n vtail vss gm_pair
xbleed vdd vss rfd_p rfd_n vbleed bleed
xquad rfd_p rfd_n log_p log_n out_p out_n vss quad
xload vdd out_p out_n vss load
.ends core
