.subckt balun in outp outn cm vss
.ends balun
