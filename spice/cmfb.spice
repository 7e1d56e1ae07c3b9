* output common-mode loop: sets the bleed gates so that the load drop is a fixed share of the supply
.subckt cmfb vdd vss out_p out_n vbleed vsink

* sense, 40 kohm per side across the 560 ohm load costs 0.12 dB of gain; the caps keep the sense node fast
xrs1 out_p cm vss rppd w=1u l=155.4u
xrs2 out_n cm vss rppd w=1u l=155.4u
xcs1 out_p cm cap_cmim w=6u l=6u
xcs2 out_n cm cap_cmim w=6u l=6u

* reference, 0.648 of the supply, so the load drop is 0.42 V at 1.2 V whatever the sheet resistance
xrr1 vdd ref vss rppd w=1u l=81.8u
xrr2 ref vss vss rppd w=1u l=151.1u

* error amplifier, 20 uA a side: the sense side sources into o, the reference side sinks from it
* a low output common mode pulls o and the bleed gates down, which raises the bleed and lowers the quad current
xmt tail vsink vss vss sg13_lv_nmos w=13u l=1u ng=1
xm1 d1 cm tail vss sg13_lv_nmos w=10u l=0.5u ng=2
xm2 d2 ref tail vss sg13_lv_nmos w=10u l=0.5u ng=2
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp3 o d1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp4 n1 d2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xn1 n1 n1 vss vss sg13_lv_nmos w=10u l=1u ng=1
xn2 o n1 vss vss sg13_lv_nmos w=10u l=1u ng=1

* dominant pole of the loop, to the supply so the bleed gate follows it
xcc o vdd cap_cmim w=32u l=32u

* follower: the bleed gates need 0.03 to 0.35 V, below the amplifier's output range
xmf vdd o vbleed vss sg13_lv_nmos w=10u l=0.5u ng=1
xrf vbleed vss vss rppd w=1u l=19.2u
* holds the bleed gates at 5 GHz
xcg vbleed vdd cap_cmim w=14u l=14u
.ends cmfb
