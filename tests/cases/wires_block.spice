* the block alone, extracted
.subckt inner p q vss
R0 p q 1k
C0 p vss 3e-15
C1 p q 1e-15
.ends inner
