.subckt rx_div4 clk rst_n clk200 vdd vss

* local clock inverter
* minimum devices throughout, since each stage has a full 800 MHz period
xckn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xckp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* stage a takes the inverse of stage b, stage b takes stage a (two-bit johnson counter)
* in reset the master nand forces its output high and the slave keeper nand forces its node high, so both stages read zero

* stage a master pass gate
xapn nb clkb am1 vss sg13_lv_nmos w=0.3u l=0.13u
xapp nb clk am1 vdd sg13_lv_pmos w=0.3u l=0.13u

* stage a master nand
xan1 am2 am1 an vss sg13_lv_nmos w=0.4u l=0.13u
xan2 an rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xap1 am2 am1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xap2 am2 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage a master keeper
xamkn1 amkn am2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xamkn2 am1 clk amkn vss sg13_lv_nmos w=0.15u l=0.13u
xamkp1 amkp am2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xamkp2 am1 clkb amkp vdd sg13_lv_pmos w=0.15u l=0.13u

* stage a slave pass gate
xaspn am2 clk as1 vss sg13_lv_nmos w=0.3u l=0.13u
xaspp am2 clkb as1 vdd sg13_lv_pmos w=0.3u l=0.13u

* stage a output inverter
xaqn qa as1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xaqp qa as1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* stage a slave keeper nand
xaskn1 as1 clkb askn1 vss sg13_lv_nmos w=0.15u l=0.13u
xaskn2 askn1 qa askn2 vss sg13_lv_nmos w=0.15u l=0.13u
xaskn3 askn2 rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xaskp1 as1 clk askp vdd sg13_lv_pmos w=0.3u l=0.13u
xaskp2 askp qa vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xaskp3 askp rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage b master pass gate
xbpn qa clkb bm1 vss sg13_lv_nmos w=0.3u l=0.13u
xbpp qa clk bm1 vdd sg13_lv_pmos w=0.3u l=0.13u

* stage b master nand
xbn1 bm2 bm1 bn vss sg13_lv_nmos w=0.4u l=0.13u
xbn2 bn rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xbp1 bm2 bm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbp2 bm2 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage b master keeper
xbmkn1 bmkn bm2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xbmkn2 bm1 clk bmkn vss sg13_lv_nmos w=0.15u l=0.13u
xbmkp1 bmkp bm2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xbmkp2 bm1 clkb bmkp vdd sg13_lv_pmos w=0.15u l=0.13u

* stage b slave pass gate
xbspn bm2 clk bs1 vss sg13_lv_nmos w=0.3u l=0.13u
xbspp bm2 clkb bs1 vdd sg13_lv_pmos w=0.3u l=0.13u

* stage b output inverter
xbqn qb bs1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbqp qb bs1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* stage b slave keeper nand
xbskn1 bs1 clkb bskn1 vss sg13_lv_nmos w=0.15u l=0.13u
xbskn2 bskn1 qb bskn2 vss sg13_lv_nmos w=0.15u l=0.13u
xbskn3 bskn2 rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xbskp1 bs1 clk bskp vdd sg13_lv_pmos w=0.3u l=0.13u
xbskp2 bskp qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xbskp3 bskp rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* feedback inverter, also the first stage of the output buffer
xnbn nb qb vss vss sg13_lv_nmos w=0.4u l=0.13u
xnbp nb qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* output buffer, sized for both demux load inverters, the logic's clock input and the route
xon clk200 nb vss vss sg13_lv_nmos w=1u l=0.13u
xop clk200 nb vdd vdd sg13_lv_pmos w=2u l=0.13u

cw_clkb clkb vss 2f $ wire
cw_nb nb vss 2f $ wire
cw_qa qa vss 2f $ wire
cw_qb qb vss 1f $ wire
cw_am1 am1 vss 0.5f $ wire
cw_am2 am2 vss 1f $ wire
cw_as1 as1 vss 0.5f $ wire
cw_an an vss 0.2f $ wire
cw_amkn amkn vss 0.2f $ wire
cw_amkp amkp vss 0.2f $ wire
cw_askn1 askn1 vss 0.2f $ wire
cw_askn2 askn2 vss 0.2f $ wire
cw_askp askp vss 0.2f $ wire
cw_bm1 bm1 vss 0.5f $ wire
cw_bm2 bm2 vss 1f $ wire
cw_bs1 bs1 vss 0.5f $ wire
cw_bn bn vss 0.2f $ wire
cw_bmkn bmkn vss 0.2f $ wire
cw_bmkp bmkp vss 0.2f $ wire
cw_bskn1 bskn1 vss 0.2f $ wire
cw_bskn2 bskn2 vss 0.2f $ wire
cw_bskp bskp vss 0.2f $ wire

.ends rx_div4
