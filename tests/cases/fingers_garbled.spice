.subckt pair vdd vss a b g
X0 a g b vdd sg13_lv_pmos ad=2p pd=10u as=1p ps=6u w=four l=1u
.ends pair
