* typical vdd=3.3
.option seed=0 method=gear reltol=1e-4
