.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as w=1u l=0.13u
.ends cell
