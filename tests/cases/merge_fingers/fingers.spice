* three fingers of one device, the middle one drawn the other way round, and two devices apart
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=1u l=0.13u
+ pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.25u pre_layout=0
X4 a vdd b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X5 a b vss rppd l=2u w=1u b=0
Cw0 a b 1.5e-15
.ends cell
