* supply, and iref from its own source so that it stays out of the power
vdd vdd 0 {vdd}
iref 0 iref dc {iref_dc}

* power-down from its own source, low unless the deck sets pd_level
vpd pd 0 dc {pd_level}

.include sources.inc
