.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends cell
