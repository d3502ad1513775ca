* a coupling capacitor with one net left out
.subckt ring n1 n3 VSS
C0 n1 VSS 1f
C1 n3 VSS 1f
C2 n1 0.3f
.ends ring
