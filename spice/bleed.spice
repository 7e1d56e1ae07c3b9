* current-bleeding sources into the RF-pair drains
.subckt bleed vdd vss d_p d_n vbleed

* about 1.3 mA per side at tt, 64% of the pair current, set by the common-mode loop
* short and degenerated rather than long, to keep the RF drain capacitance low
* 0.13 um rather than 0.2 um, so the loop keeps the bleed gates near 0.1 V with iref 20% high at slow, 85 C, high-sheet corners
xm1 d_p vbleed s_p vdd sg13_lv_pmos w=40u l=0.13u ng=4
xm2 d_n vbleed s_n vdd sg13_lv_pmos w=40u l=0.13u ng=4

* source degeneration, 100 ohm
* gm R near 1 halves the bleed noise current; a larger drop leaves the loop no range for the bleed gates at ss_cold
xr1 vdd s_p vss rppd w=4u l=1.28u
xr2 vdd s_n vss rppd w=4u l=1.28u
.ends bleed
