.subckt bias iref ib_lna ib_lo ib_mix ib_if vdd vss
.ends bias
