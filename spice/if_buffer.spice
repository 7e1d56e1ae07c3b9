* IF buffer: NMOS source followers with NMOS sinks
.subckt if_buffer vdd vss in_p in_n out_p out_n vsink

* followers, 0.8 mA each with the 1 kohm load
* wide for gm near 15 mS, so the gain is near 0.8 despite the body effect; 130 um2 for the offset
xm1 vdd in_p out_p vss sg13_lv_nmos w=260u l=0.5u ng=26
xm2 vdd in_n out_n vss sg13_lv_nmos w=260u l=0.5u ng=26

* sinks, 0.4 mA each, saturated at 0.35 V drain-source
xm3 out_p vsink vss vss sg13_lv_nmos w=108u l=1u ng=9
xm4 out_n vsink vss vss sg13_lv_nmos w=108u l=1u ng=9
.ends if_buffer
