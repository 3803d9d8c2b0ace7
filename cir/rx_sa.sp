.subckt rx_sa inp inn clk outp outn intp intn vdd vss

* input pair, intp is the drain of the inp device and intn the drain of the inn device
* the width sets the dac step (about 2 mV a code at tt); 5.2 um2 a device keeps its offset sigma
* near 2.5 mV
xinp intp inp tail vss sg13_lv_nmos w=40u l=0.13u ng=80
xinn intn inn tail vss sg13_lv_nmos w=40u l=0.13u ng=80
* wide, so that the tail node falls fast at the clock edge
xtail tail clk vss vss sg13_lv_nmos w=32u l=0.13u ng=32

* latch, latp falls first when inp is above inn
* wider devices gave no faster regeneration at ss because self-loading dominates
xlnp latp latn intp vss sg13_lv_nmos w=4u l=0.13u ng=4
xlnn latn latp intn vss sg13_lv_nmos w=4u l=0.13u ng=4
xlpp latp latn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=4
xlpn latn latp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=4

* reset
* the int nodes carry the 40 um pair and the dac; a smaller reset leaves the losing side
* higher at ss after 625 ps, and the slicer then repeats its last decision over tens of mV
xrlp latp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xrln latn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xrip intp clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrin intn clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* output buffers
* switching point raised so that the output rises before the latch node is fully down;
* the losing node stays above 0.6 V, so the other output does not glitch past 0.1 V
xbpp outp latp vdd vdd sg13_lv_pmos w=2u l=0.13u
xbpn outp latp vss vss sg13_lv_nmos w=0.3u l=0.13u
xbnp outn latn vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnn outn latn vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_tail tail vss 2f
cw_latp latp vss 1f
cw_latn latn vss 1f
.ends rx_sa
