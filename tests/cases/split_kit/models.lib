* Kit library excerpt for the sigma split tests
.subckt npn13G2 c b e bn
.param Nx=1
+mm_ok=1
q1 c b e bn npn_model area='qarea'
.ends npn13G2

.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0
r1 1 2 1k
.ends rhigh

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0
m1 d g s b pmos_model
.ends sg13_hv_pmos

.subckt ptap1 1 2
r1 1 2 1
.ends ptap1
