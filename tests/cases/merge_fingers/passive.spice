.subckt cell a b vss
X5 a b vss rppd l=2u w=1u b=0
.ends cell
