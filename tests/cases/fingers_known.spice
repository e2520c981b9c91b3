* three fingers of one PMOS, the middle one drawn with drain and source swapped, and an NMOS of another length
.subckt pair vdd vss a b g
X0 a g b vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=6u w=4u l=1u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=1p pd=6u as=2p ps=10u w=4u l=1u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=6u w=4u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=2u pre_layout=0
C0 a b 1e-15
X4 a b cap_cmim l=1.8u w=1.8u
.ends pair
