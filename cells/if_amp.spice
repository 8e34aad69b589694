.subckt if_amp inp inn outp outn range vdd vss ib
.ends if_amp
