* core, extracted by Magic
.subckt core vdd vss rfg_p rfg_n log_p log_n out_p out_n vtail vbleed
X0 rfd_n rfg_n s_n vss sg13_lv_nmos w=5u l=0.13u
+ vss 15e-15
.ends core
