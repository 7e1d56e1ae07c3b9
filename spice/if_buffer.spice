* IF buffer: NMOS source followers with NMOS sinks
.subckt if_buffer vdd vss in_p in_n out_p out_n vsink pd

* followers, 0.8 mA each with the 1 kohm load
* wide for gm near 15 mS, so the gain is near 0.8 despite the body effect; 130 um2 for the offset
xm1 drain_p in_p out_p vss sg13_lv_nmos w=260u l=0.5u ng=26
xm2 drain_n in_n out_n vss sg13_lv_nmos w=260u l=0.5u ng=26

* sinks, 0.4 mA each, saturated at 0.35 V drain-source
xm3 out_p vsink vss vss sg13_lv_nmos w=108u l=1u ng=9
xm4 out_n vsink vss vss sg13_lv_nmos w=108u l=1u ng=9

* power-down headers, on while pd is low
* 160 um drops about 11 mV at ss_cold, which costs 0.005 dB of gain at ss_hot; wider leaks more at ff_hot
xhead_p drain_p pd_slow vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16
xhead_n drain_n pd_slow vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16

* header gates through 20 kohm and about 1.5 pF
* switched in 1 ns, the followers' sources rose so fast that their gate-source capacitance
* kicked the load nodes to 2.0 V, past the quad's rating
xrd pd pd_slow vss rppd w=1u l=76.9u
xcd pd_slow vss cap_cmim w=22u l=22u
.ends if_buffer
