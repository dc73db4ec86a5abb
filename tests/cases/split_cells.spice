* Two cells for the sigma split tests: kit devices, a continued line, an own cell and a kit-free capacitor
.subckt pair vdd vss a b
xq_0 a b vss vss npn13G2 Nx=1 selft=0
xq_1 a b vss vss npn13G2 Nx=1 selft=0 mm_ok=1
xr_0 a vss vss rhigh w=2u
+ l=50u b=0
xown a b inner
cwire a vss 2f
.ends pair

.subckt inner a b
xm a b vdd vdd sg13_hv_pmos w=1u l=1u
xr a b vss rhigh w=1u l=10u b=0
.ends inner
