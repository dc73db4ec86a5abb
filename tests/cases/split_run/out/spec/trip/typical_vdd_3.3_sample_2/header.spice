* typical sample 2
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=2 method=gear reltol=1e-4
