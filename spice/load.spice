* resistive load
.subckt load vdd out_p out_n vss

* 560 ohm, 0.45 V at 0.8 mA
* 76 um2 each keeps the resistor share of the offset near 1 mV
xr1 vdd out_p vss rppd w=6u l=12.65u
xr2 vdd out_n vss rppd w=6u l=12.65u
.ends load
