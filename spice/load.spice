* resistive load
.subckt load vdd out_p out_n vss

* 560 ohm; the common-mode loop holds its drop at 0.42 V at 1.2 V, about 0.75 mA
* 76 um2 each keeps the resistor share of the offset near 1 mV
xr1 vdd out_p vss rppd w=6u l=12.65u
xr2 vdd out_n vss rppd w=6u l=12.65u
.ends load
