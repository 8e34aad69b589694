.subckt balun in outp outn cm vss

* PRIMARY
* Q 15 at 78.5 GHz like every coil here. No tuning capacitor: the primary resonates with the LNA's
* output coil against the second cascode's collector and the RF pair, so the MIM corner stays out.
Lprimary in primary_q 96p
Rprimary primary_q vss 3.157

* SECONDARY
* The centre tap carries the RF pair's base bias from cm to both outputs.
Lsecondaryp outp secondaryp_q 46p
Rsecondaryp secondaryp_q cm 1.513
Lsecondaryn cm secondaryn_q 46p
Rsecondaryn secondaryn_q outn 1.513

* COUPLING
Kprimaryp Lprimary Lsecondaryp 0.7
Kprimaryn Lprimary Lsecondaryn 0.7
Ksecondary Lsecondaryp Lsecondaryn 0.3

.ends balun
