.subckt lo_buffer lop lon lobp lobn vdd vss ib
.ends lo_buffer
