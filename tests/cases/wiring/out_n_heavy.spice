* core, extracted by Magic
.subckt core vdd vss rfg_p rfg_n log_p log_n out_p out_n vtail vbleed
X0 rfd_n rfg_n s_n vss sg13_lv_nmos w=5u l=0.13u
Cw0 rfg_p vss 10e-15
Cw1 rfg_n vss 10e-15
Cw2 rfd_p rfd_n 4e-15
Cw3 rfd_p vss 20e-15
Cw4 rfd_n vss 20e-15
Cw5 log_p log_n 3e-15
Cw6 log_p vss 7e-15
Cw7 log_n vss 7e-15
Cw8 out_p vss 15e-15
Cw9 out_n
+ vss 16e-15
.ends core
