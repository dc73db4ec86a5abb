* A parameter before the subcircuit name
.subckt cell a b vss
xq_0 a b w=2u vss vss npn13G2
.ends cell
