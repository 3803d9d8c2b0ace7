* a slicer as an extraction writes it, with a continuation line and a parasitic capacitor
.subckt rx_sa inp inn clk outp outn intp intn vdd vss
X0 intp inp tail vss sg13_lv_nmos w=4e-05 l=1.3e-07 ng=80
+ ad=7.6e-12 as=7.75e-12
X1 intn inn tail vss sg13_lv_nmos w=4e-05 l=1.3e-07 ng=80
X2 tail clk vss vss sg13_lv_nmos w=3.2e-05 l=1.3e-07 ng=32
X3 intp clk vdd vdd sg13_lv_pmos w=4e-06 l=1.3e-07 ng=2
X4 outp latp vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07
X5 outp latp vss vss sg13_lv_nmos w=3e-07 l=1.3e-07
C0 intp vss 2e-15
.ends rx_sa

.subckt rx_sr s r q vdd vss
X0 sb s vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends rx_sr
