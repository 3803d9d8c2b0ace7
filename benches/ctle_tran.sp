ctle large-signal linearity, prbs7 at 1.6 Gb/s
.include corner.spice
.include ../cir/rx_ctle.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_sa.sp

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* one rx_bias for each copy, their other outputs into the diodes of rx_instage and four rx_dac
vbias vddbias 0 {vdd}
xbias1 ibinstage1 ib1 ibdac1 vddbias vss rx_bias
xbias2 ibinstage2 ib2 ibdac2 vddbias vss rx_bias
xinstageload1 ibinstage1 ibinstage1 vss vss sg13_lv_nmos w=5u l=0.25u
xinstageload2 ibinstage2 ibinstage2 vss vss sg13_lv_nmos w=5u l=0.25u
xdacload1 ibdac1 ibdac1 vss vss sg13_lv_nmos w=1u l=1u m=4
xdacload2 ibdac2 ibdac2 vss vss sg13_lv_nmos w=1u l=1u m=4

* full swing and one fifth of it, 200 ohm a side, 50 ps edges from 20 to 80 %
vinp1 sp1 0 pwl(
+ 0p 0.7180 625p 0.7180 708p 0.8420 1250p 0.8420 1333p 0.7180 1875p 0.7180 1958p 0.8420 2500p 0.8420
+ 2583p 0.7180 3125p 0.7180 3208p 0.8420 3750p 0.8420 3833p 0.7180 4375p 0.7180 4458p 0.8420
+ 5000p 0.8420 5083p 0.7180 8750p 0.7180 8833p 0.8420 9375p 0.8420 9458p 0.7180 12500p 0.7180
+ 12583p 0.8420 13750p 0.8420 13833p 0.7180 16250p 0.7180 16333p 0.8420 16875p 0.8420 16958p 0.7180
+ 17500p 0.7180 17583p 0.8420 18125p 0.8420 18208p 0.7180 20000p 0.7180 20083p 0.8420 22500p 0.8420
+ 22583p 0.7180 23750p 0.7180 23833p 0.8420 24375p 0.8420 24458p 0.7180 26250p 0.7180 26333p 0.8420
+ 26875p 0.8420 26958p 0.7180 27500p 0.7180 27583p 0.8420 28750p 0.8420 28833p 0.7180 30000p 0.7180
+ 30083p 0.8420 31875p 0.8420 31958p 0.7180 32500p 0.7180 32583p 0.8420 33125p 0.8420 33208p 0.7180
+ 33750p 0.7180 33833p 0.8420 34375p 0.8420 34458p 0.7180 35625p 0.7180 35708p 0.8420 38750p 0.8420
+ 38833p 0.7180 39375p 0.7180 39458p 0.8420 40000p 0.8420 40083p 0.7180 42500p 0.7180 42583p 0.8420
+ 44375p 0.8420 44458p 0.7180 46250p 0.7180 46333p 0.8420 46875p 0.8420 46958p 0.7180 48125p 0.7180
+ 48208p 0.8420 48750p 0.8420 48833p 0.7180 50000p 0.7180 50083p 0.8420 51250p 0.8420 51333p 0.7180
+ 51875p 0.7180 51958p 0.8420 53125p 0.8420 53208p 0.7180 53750p 0.7180 53833p 0.8420 54375p 0.8420
+ 54458p 0.7180 55000p 0.7180 55083p 0.8420 56250p 0.8420 56333p 0.7180 56875p 0.7180 56958p 0.8420
+ 59375p 0.8420 59458p 0.7180 60000p 0.7180 60083p 0.8420 61250p 0.8420 61333p 0.7180 63125p 0.7180
+ 63208p 0.8420 64375p 0.8420 64458p 0.7180 65000p 0.7180 65083p 0.8420 65625p 0.8420 65708p 0.7180
+ 66875p 0.7180 66958p 0.8420 67500p 0.8420 67583p 0.7180 68125p 0.7180 68208p 0.8420 70000p 0.8420
+ 70083p 0.7180 70625p 0.7180 70708p 0.8420 72500p 0.8420 72583p 0.7180 73750p 0.7180 73833p 0.8420
+ 75000p 0.8420 75083p 0.7180 76250p 0.7180 76333p 0.8420 76875p 0.8420 76958p 0.7180 77500p 0.7180
+ 77583p 0.8420 78125p 0.8420 78208p 0.7180 78750p 0.7180 78833p 0.8420 79375p 0.8420 79458p 0.7180
+ 80000p 0.7180 80083p 0.8420 84375p 0.8420 )
vinn1 sn1 0 pwl(
+ 0p 0.8420 625p 0.8420 708p 0.7180 1250p 0.7180 1333p 0.8420 1875p 0.8420 1958p 0.7180 2500p 0.7180
+ 2583p 0.8420 3125p 0.8420 3208p 0.7180 3750p 0.7180 3833p 0.8420 4375p 0.8420 4458p 0.7180
+ 5000p 0.7180 5083p 0.8420 8750p 0.8420 8833p 0.7180 9375p 0.7180 9458p 0.8420 12500p 0.8420
+ 12583p 0.7180 13750p 0.7180 13833p 0.8420 16250p 0.8420 16333p 0.7180 16875p 0.7180 16958p 0.8420
+ 17500p 0.8420 17583p 0.7180 18125p 0.7180 18208p 0.8420 20000p 0.8420 20083p 0.7180 22500p 0.7180
+ 22583p 0.8420 23750p 0.8420 23833p 0.7180 24375p 0.7180 24458p 0.8420 26250p 0.8420 26333p 0.7180
+ 26875p 0.7180 26958p 0.8420 27500p 0.8420 27583p 0.7180 28750p 0.7180 28833p 0.8420 30000p 0.8420
+ 30083p 0.7180 31875p 0.7180 31958p 0.8420 32500p 0.8420 32583p 0.7180 33125p 0.7180 33208p 0.8420
+ 33750p 0.8420 33833p 0.7180 34375p 0.7180 34458p 0.8420 35625p 0.8420 35708p 0.7180 38750p 0.7180
+ 38833p 0.8420 39375p 0.8420 39458p 0.7180 40000p 0.7180 40083p 0.8420 42500p 0.8420 42583p 0.7180
+ 44375p 0.7180 44458p 0.8420 46250p 0.8420 46333p 0.7180 46875p 0.7180 46958p 0.8420 48125p 0.8420
+ 48208p 0.7180 48750p 0.7180 48833p 0.8420 50000p 0.8420 50083p 0.7180 51250p 0.7180 51333p 0.8420
+ 51875p 0.8420 51958p 0.7180 53125p 0.7180 53208p 0.8420 53750p 0.8420 53833p 0.7180 54375p 0.7180
+ 54458p 0.8420 55000p 0.8420 55083p 0.7180 56250p 0.7180 56333p 0.8420 56875p 0.8420 56958p 0.7180
+ 59375p 0.7180 59458p 0.8420 60000p 0.8420 60083p 0.7180 61250p 0.7180 61333p 0.8420 63125p 0.8420
+ 63208p 0.7180 64375p 0.7180 64458p 0.8420 65000p 0.8420 65083p 0.7180 65625p 0.7180 65708p 0.8420
+ 66875p 0.8420 66958p 0.7180 67500p 0.7180 67583p 0.8420 68125p 0.8420 68208p 0.7180 70000p 0.7180
+ 70083p 0.8420 70625p 0.8420 70708p 0.7180 72500p 0.7180 72583p 0.8420 73750p 0.8420 73833p 0.7180
+ 75000p 0.7180 75083p 0.8420 76250p 0.8420 76333p 0.7180 76875p 0.7180 76958p 0.8420 77500p 0.8420
+ 77583p 0.7180 78125p 0.7180 78208p 0.8420 78750p 0.8420 78833p 0.7180 79375p 0.7180 79458p 0.8420
+ 80000p 0.8420 80083p 0.7180 84375p 0.7180 )
vinp2 sp2 0 pwl(
+ 0p 0.7676 625p 0.7676 708p 0.7924 1250p 0.7924 1333p 0.7676 1875p 0.7676 1958p 0.7924 2500p 0.7924
+ 2583p 0.7676 3125p 0.7676 3208p 0.7924 3750p 0.7924 3833p 0.7676 4375p 0.7676 4458p 0.7924
+ 5000p 0.7924 5083p 0.7676 8750p 0.7676 8833p 0.7924 9375p 0.7924 9458p 0.7676 12500p 0.7676
+ 12583p 0.7924 13750p 0.7924 13833p 0.7676 16250p 0.7676 16333p 0.7924 16875p 0.7924 16958p 0.7676
+ 17500p 0.7676 17583p 0.7924 18125p 0.7924 18208p 0.7676 20000p 0.7676 20083p 0.7924 22500p 0.7924
+ 22583p 0.7676 23750p 0.7676 23833p 0.7924 24375p 0.7924 24458p 0.7676 26250p 0.7676 26333p 0.7924
+ 26875p 0.7924 26958p 0.7676 27500p 0.7676 27583p 0.7924 28750p 0.7924 28833p 0.7676 30000p 0.7676
+ 30083p 0.7924 31875p 0.7924 31958p 0.7676 32500p 0.7676 32583p 0.7924 33125p 0.7924 33208p 0.7676
+ 33750p 0.7676 33833p 0.7924 34375p 0.7924 34458p 0.7676 35625p 0.7676 35708p 0.7924 38750p 0.7924
+ 38833p 0.7676 39375p 0.7676 39458p 0.7924 40000p 0.7924 40083p 0.7676 42500p 0.7676 42583p 0.7924
+ 44375p 0.7924 44458p 0.7676 46250p 0.7676 46333p 0.7924 46875p 0.7924 46958p 0.7676 48125p 0.7676
+ 48208p 0.7924 48750p 0.7924 48833p 0.7676 50000p 0.7676 50083p 0.7924 51250p 0.7924 51333p 0.7676
+ 51875p 0.7676 51958p 0.7924 53125p 0.7924 53208p 0.7676 53750p 0.7676 53833p 0.7924 54375p 0.7924
+ 54458p 0.7676 55000p 0.7676 55083p 0.7924 56250p 0.7924 56333p 0.7676 56875p 0.7676 56958p 0.7924
+ 59375p 0.7924 59458p 0.7676 60000p 0.7676 60083p 0.7924 61250p 0.7924 61333p 0.7676 63125p 0.7676
+ 63208p 0.7924 64375p 0.7924 64458p 0.7676 65000p 0.7676 65083p 0.7924 65625p 0.7924 65708p 0.7676
+ 66875p 0.7676 66958p 0.7924 67500p 0.7924 67583p 0.7676 68125p 0.7676 68208p 0.7924 70000p 0.7924
+ 70083p 0.7676 70625p 0.7676 70708p 0.7924 72500p 0.7924 72583p 0.7676 73750p 0.7676 73833p 0.7924
+ 75000p 0.7924 75083p 0.7676 76250p 0.7676 76333p 0.7924 76875p 0.7924 76958p 0.7676 77500p 0.7676
+ 77583p 0.7924 78125p 0.7924 78208p 0.7676 78750p 0.7676 78833p 0.7924 79375p 0.7924 79458p 0.7676
+ 80000p 0.7676 80083p 0.7924 84375p 0.7924 )
vinn2 sn2 0 pwl(
+ 0p 0.7924 625p 0.7924 708p 0.7676 1250p 0.7676 1333p 0.7924 1875p 0.7924 1958p 0.7676 2500p 0.7676
+ 2583p 0.7924 3125p 0.7924 3208p 0.7676 3750p 0.7676 3833p 0.7924 4375p 0.7924 4458p 0.7676
+ 5000p 0.7676 5083p 0.7924 8750p 0.7924 8833p 0.7676 9375p 0.7676 9458p 0.7924 12500p 0.7924
+ 12583p 0.7676 13750p 0.7676 13833p 0.7924 16250p 0.7924 16333p 0.7676 16875p 0.7676 16958p 0.7924
+ 17500p 0.7924 17583p 0.7676 18125p 0.7676 18208p 0.7924 20000p 0.7924 20083p 0.7676 22500p 0.7676
+ 22583p 0.7924 23750p 0.7924 23833p 0.7676 24375p 0.7676 24458p 0.7924 26250p 0.7924 26333p 0.7676
+ 26875p 0.7676 26958p 0.7924 27500p 0.7924 27583p 0.7676 28750p 0.7676 28833p 0.7924 30000p 0.7924
+ 30083p 0.7676 31875p 0.7676 31958p 0.7924 32500p 0.7924 32583p 0.7676 33125p 0.7676 33208p 0.7924
+ 33750p 0.7924 33833p 0.7676 34375p 0.7676 34458p 0.7924 35625p 0.7924 35708p 0.7676 38750p 0.7676
+ 38833p 0.7924 39375p 0.7924 39458p 0.7676 40000p 0.7676 40083p 0.7924 42500p 0.7924 42583p 0.7676
+ 44375p 0.7676 44458p 0.7924 46250p 0.7924 46333p 0.7676 46875p 0.7676 46958p 0.7924 48125p 0.7924
+ 48208p 0.7676 48750p 0.7676 48833p 0.7924 50000p 0.7924 50083p 0.7676 51250p 0.7676 51333p 0.7924
+ 51875p 0.7924 51958p 0.7676 53125p 0.7676 53208p 0.7924 53750p 0.7924 53833p 0.7676 54375p 0.7676
+ 54458p 0.7924 55000p 0.7924 55083p 0.7676 56250p 0.7676 56333p 0.7924 56875p 0.7924 56958p 0.7676
+ 59375p 0.7676 59458p 0.7924 60000p 0.7924 60083p 0.7676 61250p 0.7676 61333p 0.7924 63125p 0.7924
+ 63208p 0.7676 64375p 0.7676 64458p 0.7924 65000p 0.7924 65083p 0.7676 65625p 0.7676 65708p 0.7924
+ 66875p 0.7924 66958p 0.7676 67500p 0.7676 67583p 0.7924 68125p 0.7924 68208p 0.7676 70000p 0.7676
+ 70083p 0.7924 70625p 0.7924 70708p 0.7676 72500p 0.7676 72583p 0.7924 73750p 0.7924 73833p 0.7676
+ 75000p 0.7676 75083p 0.7924 76250p 0.7924 76333p 0.7676 76875p 0.7676 76958p 0.7924 77500p 0.7924
+ 77583p 0.7676 78125p 0.7676 78208p 0.7924 78750p 0.7924 78833p 0.7676 79375p 0.7676 79458p 0.7924
+ 80000p 0.7924 80083p 0.7676 84375p 0.7676 )
rsp1 sp1 inp1 200
rsn1 sn1 inn1 200
rsp2 sp2 inp2 200
rsn2 sn2 inn2 200

xlarge inp1 inn1 outp1 outn1 cm1 ib1 vss vss vss vdd vss rx_ctle
xsmall inp2 inn2 outp2 outn2 cm2 ib2 vss vss vss vdd vss rx_ctle

* slicer clocks, 800 MHz in two phases, 50 ps edges through 50 ohm
vck0 ck0s 0 pulse(0 {vdd} 0 83p 83p 542p 1250p)
vck180 ck180s 0 pulse(0 {vdd} 625p 83p 83p 542p 1250p)
rck0 ck0s ck0 50
rck180 ck180s ck180 50
vslicer vddslicer 0 {vdd}

* four slicers on each copy, two on each phase
xsa11 outp1 outn1 ck0 decp11 decn11 intp11 intn11 vddslicer vss rx_sa
xsa12 outp1 outn1 ck0 decp12 decn12 intp12 intn12 vddslicer vss rx_sa
xsa13 outp1 outn1 ck180 decp13 decn13 intp13 intn13 vddslicer vss rx_sa
xsa14 outp1 outn1 ck180 decp14 decn14 intp14 intn14 vddslicer vss rx_sa
xsa21 outp2 outn2 ck0 decp21 decn21 intp21 intn21 vddslicer vss rx_sa
xsa22 outp2 outn2 ck0 decp22 decn22 intp22 intn22 vddslicer vss rx_sa
xsa23 outp2 outn2 ck180 decp23 decn23 intp23 intn23 vddslicer vss rx_sa
xsa24 outp2 outn2 ck180 decp24 decn24 intp24 intn24 vddslicer vss rx_sa
cwp1 outp1 vss 15f
cwn1 outn1 vss 15f
cwp2 outp2 vss 15f
cwn2 outn2 vss 15f

.control
set num_threads=1
tran 5p 84.3750n
* the first eight bits only settle the copies
let common = (v(outp1)+v(outn1))/2
meas tran common_max max common from=5n
meas tran common_min min common from=5n
let large = v(outp1,outn1)
let small = 5*v(outp2,outn2)
let deviation = large - small
meas tran large_max max large from=5n
meas tran large_min min large from=5n
meas tran small_max max small from=5n
meas tran small_min min small from=5n
meas tran deviation_max max deviation from=5n
meas tran deviation_min min deviation from=5n
let compression_pos_db = 20*log10(large_max/small_max)
let compression_neg_db = 20*log10(large_min/small_min)
print compression_pos_db compression_neg_db
.endc
.end
