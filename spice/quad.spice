* switching quad
.subckt quad s_p s_n lo_p lo_n out_p out_n vss

* 0.75 mA per pair, about 60 mV of overdrive at the LO crossing
* 32 um keeps the threshold share of the offset within its budget (at least 25 um)
xm1 out_p lo_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xm2 out_n lo_n s_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xm3 out_n lo_p s_n vss sg13_lv_nmos w=32u l=0.13u ng=8
xm4 out_p lo_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends quad
