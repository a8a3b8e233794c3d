* two blocks and a top-level wire, extracted
.subckt top a b vss
X0 a b vss inner
C0 a vss 5e-15
C1 a b 2e-15
C2 b vss 1e-15
.ends top
