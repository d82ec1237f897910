* a small amp and core for the model bench's tests
.subckt amp vdd vss vbp vcmfb sump sumn outp outn az1 az1_b az2 hold vbf
X1 outp pgate_p pmid_p ptail sg13_lv_pmos w=4u l=1u ng=1
X2 outn pgate_n pmid_n ptail sg13_lv_pmos w=4u l=1u ng=1
X3 outp ngate_p nmid_p vss sg13_lv_nmos w=4u l=1u ng=1
X4 outn ngate_n nmid_n vss sg13_lv_nmos w=4u l=1u ng=1
X5 ptail vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
.ends
.subckt core vdd vss outp outn
X1 xamp_pgate_p sump cap_cmim l=20u w=20u
X2 xamp_ngate_p sump cap_cmim l=16u w=16u
X3 xamp_pgate_n sumn cap_cmim l=20u w=20u
X4 xamp_ngate_n sumn cap_cmim l=16u w=16u
X5 xarray_xa xarray_ia cap_cmim l=8u w=8u
X6 xarray_xb xarray_ib cap_cmim l=8u w=8u
X7 sump xarray_cop cap_cmim l=24u w=24u
X8 sumn xarray_con cap_cmim l=24u w=24u
Cw0 sump vss 40f
Cw1 sumn vss 40f
Cw2 xarray_xa vss 10f
Cw3 xarray_xb vss 10f
.ends
