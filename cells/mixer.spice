.subckt mixer rfp rfn lobp lobn ifp ifn rfcm vdd vss ib
.ends mixer
