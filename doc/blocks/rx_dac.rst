rx_dac
======

rx_dac sets the threshold of one rx_sa by taking charge from its integrating nodes during the evaluation. It carries both the offset trim and the ±h1 threshold of the slicer in one 7-bit two's complement code (c6 the sign, −64 to +63). A positive code takes charge from intn and raises the threshold, a negative one takes it from intp and lowers it.

Each unit cell is a replica of the slicer's input-pair device: four 0.3 µm by 0.13 µm fingers in series with their gates at cm, the CTLE's replica of its output common mode. Its current is about a quarter of one finger's at the same gate voltage, so its share of the slicer's current follows the slicer over process, supply and temperature. The stacks stay on. While clk is low their drains (mid) have no path to a supply and sit at 0 V, so the cells draw nothing in reset. On the rising edge one NMOS a side (xkn, xkp), gated by clk, connects the int node to a shared node (dn or dp), and each enabled cell hangs on that node through its code switch. The int node then charges the enabled mid nodes and carries the replica current for the rest of the evaluation. The slicer integrates for only about 40 ps, and in that time the charge into the mid nodes is the larger part of the effect, so the step is set by the cell capacitance against the int node as much as by the replica current. dn and dp are grounded while clk is low so that both sides start every evaluation alike.

The weights 1 to 32 are 1 to 32 copies of the unit, so that their parasitics scale with them. A positive code enables weights c5..c0 on intn. A negative code enables the complement of c5..c0 on intp, plus an extra unit that c6 alone switches, which makes up its magnitude. The decode is static CMOS (an inverter on every bit and two NOR2 a bit). range closes a switch on every cell that adds six more units behind it. ib is not needed, and only a diode-connected NMOS loads it so that rx_bias sees its usual load. A 3.76 pF cap_cmim on cm, placed over the unit array, holds cm against the gate charge of the stacks.

Ports
-----

=================  =========  ======================================================================
Port               Direction  Function
=================  =========  ======================================================================
intp, intn         inout      integrating nodes of the slicer (intp on its inp side)
clk                in         the slicer's clock, the cells conduct only while it is high
cm                 in         replica of the CTLE output common mode, gates only (3.76 pF on the pin)
ib                 in         about 50 µA from rx_bias into a diode-connected NMOS, not used
range              in         high: coarse range
c6 .. c0           in         code, two's complement, c6 the sign, CMOS levels
vdd, vss           supply     vdd feeds only the static decode
=================  =========  ======================================================================

Devices
-------

===========================  ===================================  ==================================================
Device                       Size                                 Reason
===========================  ===================================  ==================================================
unit replica stack           4 in series, 0.3 µm / 0.13 µm        about a quarter of one input-pair finger
coarse stacks                6 units for every fine unit          coarse to fine ratio near two and a half
code switches (xsn, xsp)     0.15 µm / 0.13 µm a unit             smallest load on dn and dp
range switches (xgc)         0.15 µm / 0.13 µm, 2 a unit          small load on mid in the fine range
clock switches (xkn, xkp)    12 µm / 0.13 µm                      charge reaches the enabled cells within 40 ps
dn and dp resets             0.3 µm / 0.13 µm                     ground dn and dp while clk is low
cm decoupling (xdec)         cap_cmim 50 µm × 50 µm, 3.76 pF      cm ripple near 2 mV
===========================  ===================================  ==================================================

Figures
-------

Every figure is from the schematic. benches/dac_trip.sp clocks one rx_sa with its rx_dac at 800 MHz through two inverters and ramps the differential input through 200 Ω a side at a common mode of 0.85 V, with cm at 0.85 V behind 1 kΩ and the code pins behind 1 kΩ. For each code it makes a ramp of 20 cycles to find the trip roughly and a second one at 0.25 to 0.5 mV a cycle (up to 0.65 mV in the coarse range of the recorded runs) to find it finely. model/trip.py reads the input 50 ps before each clock edge, the decision just before the falling edge, and takes the step that disagrees with the fewest decisions. The band is the width in which the decisions alternate near the trip. The span is the smaller excursion from code 0 to +63 and to −64. The step is between adjacent codes measured: −64 to −62, −33 and −32, −2 to +2, 31 and 32, and 61 to 63. The steps between the other codes of the 8-code grid are given as their mean.

==============================================  ===================  ===================  ===================
Figure                                          tt                   ss                   ff
==============================================  ===================  ===================  ===================
trip at code 0, no mismatch                     −0.06 mV             −0.12 mV             +0.07 mV
largest step, fine (budget 2.8, limit 3 mV)     2.53 mV (1 to 2)     2.34 mV (−2 to −1)   2.89 mV (−1 to 0)
step at the carry 31 to 32 / −33 to −32         0.76 / 1.12 mV       1.28 / 1.02 mV       1.05 / 1.08 mV
mean step of the 8-code grid, fine              1.55 to 2.34 mV      1.37 to 2.16 mV      2.16 to 2.71 mV
span, fine (budget 97, limit 90 mV)             124.1 mV             108.5 mV             154.5 mV
span, coarse                                    261.3 mV             198.3 mV             339.5 mV
coarse over fine at ±8 / +63 / −64              2.5 / 2.12 / 2.07    2.3 / 1.83 / 1.82    2.5 / 2.20 / 2.20
widest band, fine / coarse                      2.5 / 1.3 mV         0.0 / 1.1 mV         0.0 / 0.0 mV
==============================================  ===================  ===================  ===================

The trip points against code, in mV, are these (8-code grid, both ranges):

====  ==========  ==========  ==========  ==========  ==========  ==========
Code  tt fine     ss fine     ff fine     tt coarse   ss coarse   ff coarse 
====  ==========  ==========  ==========  ==========  ==========  ==========
-64   -126.5      -109.8      -156.2      -261.3      -200.1      -343.3    
-56   -112.5      -98.9       -138.2      -236.8      -184.2      -303.5    
-48   -97.5       -87.4       -119.8      -211.0      -166.5      -263.6    
-40   -84.5       -75.1       -101.0      -184.5      -147.4      -224.5    
-32   -68.4       -62.5       -82.9       -155.2      -124.9      -184.4    
-24   -53.2       -48.2       -63.0       -121.3      -100.8      -144.1    
-16   -36.7       -33.2       -42.8       -85.8       -72.1       -100.4    
-8    -18.6       -17.1       -21.6       -46.1       -39.0       -53.1     
0     -0.1        -0.1        0.1         -0.0        -0.0        -0.0      
8     18.7        17.2        21.6        47.1        39.8        54.1      
16    36.2        33.3        42.4        88.9        73.5        102.8     
24    53.7        48.3        63.2        121.7       101.1       145.3     
32    68.1        61.7        81.9        156.9       126.5       186.8     
40    85.1        74.9        101.8       185.7       147.4       225.1     
48    97.4        87.0        120.6       219.9       166.5       264.2     
56    112.3       98.7        139.4       237.5       184.0       303.3     
63    124.0       108.4       154.5       263.5       198.3       339.5     
====  ==========  ==========  ==========  ==========  ==========  ==========

The recorded tables were run with a 2.5 ns warm-up and second ramps of 40 (fine) and 80 (coarse) cycles. The committed deck warms up for 5 ns and adds a step of margin below the second ramp, and it gives −83.1 mV at code −40 at tt against −84.5 mV in the table. The trip of the larger codes therefore depends by about 1.5 mV on how far cm has settled from the kicks of the cells.

At other common modes (input and cm together, committed deck, tt) the ends move little and the centre steps follow the common mode:

==========  ==========  ==========  ==========
Common      code −64    code +8     code +63
==========  ==========  ==========  ==========
0.75 V      −125.2 mV   15.1 mV     123.1 mV
0.95 V      −133.5 mV   20.1 mV     131.7 mV
==========  ==========  ==========  ==========

Supply current is given on the rx_sa page, because the charge that the DAC takes comes through the slicer's resets. At 10 mV in and 800 MHz, a slicer with its DAC draws 176 µA at tt at code 0, 170 µA at +63 in the fine range and 169 µA at +63 in the coarse range (benches/sa_decision.sp). The DAC's own vdd draws 3 µA.

Not met
-------

The largest fine step at ff is 2.89 mV, above the 2.8 mV budget and below the specification's 3 mV. The steps are largest near code 0 and fall toward the ends by up to 40% (tt), because the charge shared with the cells saturates as more cells are enabled. The coarse range is 1.8 to 2.5 times the fine range, not four times, and reaches about ±200 mV at ss, short of the ±390 mV that level tracking needs for the main cursor, h1 and the trim. The model's code-to-threshold tables should be taken from this bench at each corner. Mismatch was not run.
