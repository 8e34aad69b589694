.subckt lna rfin rfout vdd vss ib
.ends lna
