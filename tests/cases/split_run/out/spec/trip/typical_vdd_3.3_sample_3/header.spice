* typical sample 3
.lib cornerHBT.lib hbt_typ_mismatch
.option seed=3 method=gear reltol=1e-4
