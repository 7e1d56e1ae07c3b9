* RF transconductor: degenerated NMOS pair on one NMOS tail
.subckt gm_pair d_p d_n g_p g_n vtail vss

* pair, 2.0 mA per side
* 80 um at 0.13 um, 25 uA/um; 16 fingers, so the drains are shared
xm1 d_p g_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=16
xm2 d_n g_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=16

* degeneration, 5 ohm
* gm Rs near 0.2 keeps the gain and noise margin at ss_hot, and compression at tt still has 0.4 dB to spare
xrs1 s_p tail vss rppd w=45u l=0.6u
xrs2 s_n tail vss rppd w=45u l=0.6u

* tail, 4.0 mA at 0.12 V drain-source
* long and wide for a low inversion level; 32 times the 20 um replica in the bias block
xmt tail vtail vss vss sg13_lv_nmos w=640u l=0.5u ng=32
.ends gm_pair
