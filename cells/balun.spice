.subckt balun in outp outn cm vss

* PRIMARY
* Q 15 at 78.5 GHz like every coil here
Lprimary in primary_q 63p
Rprimary primary_q vss 2.072
Xprimarytune in vss cap_cmim w=5u l=5u

* SECONDARY
* The centre tap carries the RF pair's base bias from cm to both outputs.
Lsecondaryp outp secondaryp_q 28p
Rsecondaryp secondaryp_q cm 0.921
Lsecondaryn cm secondaryn_q 28p
Rsecondaryn secondaryn_q outn 0.921

* COUPLING
Kprimaryp Lprimary Lsecondaryp 0.7
Kprimaryn Lprimary Lsecondaryn 0.7
Ksecondary Lsecondaryp Lsecondaryn 0.3

.ends balun
