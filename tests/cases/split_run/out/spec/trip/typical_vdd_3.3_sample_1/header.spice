* typical sample 1
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=1 method=gear reltol=1e-4
