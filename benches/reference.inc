* iref from a PMOS mirror on vdd, as a chip's reference feeds it
* the input leg has its own supply, so only the output device counts in the supply current
vref_supply ref_supply 0 {vdd}
iref_in ref_in 0 dc {iref_dc}
xref_in ref_in ref_in ref_supply ref_supply sg13_lv_pmos w=20u l=1u ng=2
xref_out iref ref_in vdd vdd sg13_lv_pmos w=20u l=1u ng=2
