* bias block: mirrors from iref and replica legs for every gate level
.subckt bias vdd vss iref vreplica vtail vsink vrf vlo pd pdb

* reference diode, 100 uA from iref
xmn0 iref iref ref_foot vss sg13_lv_nmos w=20u l=1u ng=2

* 100 uA to the PMOS master
xmn1 pref iref ref_foot vss sg13_lv_nmos w=20u l=1u ng=2

* reference switch, shared by the diode and its mirror so that both sources sit alike
* opened by pd, so a reference fed from vdd rises to its compliance and draws nothing
* the iref pin sits 15 mV higher with it at tt (model bench's pin voltage, 0.388 to 0.403 V)
xon_ref ref_foot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* PMOS master and outputs
* 50 uA RF leg, 125 uA tail leg, 50 uA sink leg
xmp0 pref pref vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xmp1 vrf pref vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xmp2 vreplica pref vdd vdd sg13_lv_pmos w=25u l=1u ng=2
xmp3 vsink pref vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* RF gate level
* pair replica at 1/40 of a side, over 40 Rs and a resistor that sets the tail's drain level
* 8.5 um keeps the pair 0.15 V drain-source at slow, cold, low-sheet corners, at the tail's expense
xmr1 vrf vrf rs_r vss sg13_lv_nmos w=2u l=0.13u ng=1
xrr1 rs_r tr_r vss rppd w=1u l=0.5u
xrr2 tr_r vss vss rppd w=1u l=8.5u

* tail gate
* the pair replica holds the tail replica's drain at the tail's own drain voltage
* vreplica and vtail are one node, tied in the top level, so that the loop can be opened there
xmc vreplica vrf cs vss sg13_lv_nmos w=5u l=0.13u ng=1
xrc cs cd vss rppd w=4u l=0.965u
xmt cd vtail vss vss sg13_lv_nmos w=20u l=0.5u ng=1

* sink gate, diode at 16/108 of a sink
* the sinks sit at a higher drain voltage than the diode, so each carries about 0.4 mA
xms vsink vsink vss vss sg13_lv_nmos w=16u l=1u ng=2

* LO gate level
* the leg current is vdd less a PMOS source-gate voltage over rppd, mirrored 1:1, so the level
* carries no iref term and the slow, cold PMOS threshold lowers it where the gate peak is highest
xmpl plo plo vdd vdd sg13_lv_pmos w=40u l=2u ng=2
xrl plo lo_foot vss rppd w=1u l=54u
xmp4 vlo plo vdd vdd sg13_lv_pmos w=40u l=2u ng=2

* quad replica over the RF drain level, at four times the quad's density at the LO crossing
* narrow, so that more of the level is a gate-source voltage and the level rises 0.53 V per volt of supply
xmq vlo vlo qs vss sg13_lv_nmos w=1u l=0.13u ng=1
xrq qs q_foot vss rppd w=1u l=19.6u
xon_q q_foot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* decoupling
xc1 vrf vss cap_cmim w=20u l=20u
xc2 vlo vss cap_cmim w=20u l=20u
xc3 vtail vss cap_cmim w=20u l=20u
xc5 vsink vss cap_cmim w=20u l=20u

* power-down
* pref at vdd turns off every PMOS leg; the 1 um switches only hold nodes against leakage
* the RF gate level goes to vss as well, which takes 0.9 uA off the leakage with the LO on at ff_hot and 1.26 V
xoff_pref pref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff_tail vtail pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff_sink vsink pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff_rf vrf pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* the LO leg draws from the supply itself, so it needs a switch at the foot of its rppd
xon_lo lo_foot pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xoff_lo plo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* LO gate level held at 0.55 to 0.97 V with pd high, so a running LO keeps the quad under its rating
* a trickle into the replica and a second diode that the switch xon_q shorts while running
xhold q_foot q_foot vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrickle vlo pdb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
.ends bias
