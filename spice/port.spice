* input port: 50 ohm termination, cmim coupling and gate bias per side
* the LO instance uses a small coupling cmim, which divides against the quad gates
.subckt port in_p in_n g_p g_n vb vss cside=36u

* termination, 50 ohm
xrt1 in_p vss vss rppd w=10u l=1.65u
xrt2 in_n vss vss rppd w=10u l=1.65u

* coupling
xc1 in_p g_p cap_cmim w=cside l=cside
xc2 in_n g_n cap_cmim w=cside l=cside

* gate bias, 1 kohm, so the coupling settles in 2 ns
xrb1 vb g_p vss rppd w=1u l=3.6u
xrb2 vb g_n vss rppd w=1u l=3.6u
.ends port
