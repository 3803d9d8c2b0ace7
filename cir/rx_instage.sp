.subckt rx_instage inp inn outp outn ib vdd vss

* bias from ib
xmb ib ib vss vss sg13_lv_nmos w=5u l=0.25u $ 10 ua/um, the density every nmos mirror copies
xmpbn pb ib vss vss sg13_lv_nmos w=5u l=0.25u $ 50 ua into the pmos reference
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 $ 5 ua/um, the density every pmos mirror copies

* cascode gates
xmcbn pcas ib vss vss sg13_lv_nmos w=5u l=0.25u $ 50 ua
xmcb pcas pcas vdd vdd sg13_lv_pmos w=1.6u l=0.25u $ narrow, so the fold nodes sit about 0.2 v below vdd
xmgbp ncas pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 $ 50 ua
xmgb ncas ncas vss vss sg13_lv_nmos w=0.6u l=0.5u $ narrow, so the summing nodes sit near 0.25 v

* nmos pair, folded through pmos cascodes
xmn1 fold_n inp sn1 sn1 sg13_lv_nmos w=30u l=0.25u ng=6 $ length from the threshold sweep, lowest vgs with ft over 7.5 ghz
xmn2 fold_p inn sn2 sn2 sg13_lv_nmos w=30u l=0.25u ng=6 $ 14 ua/um at full tail
xrn sn1 sn2 vss rppd w=1u l=2.2u $ 600 ohm degeneration, keeps 1 db compression beyond 250 mv
xmtn1 sn1 ib vss vss sg13_lv_nmos w=5u l=0.25u m=8 $ 400 ua
xmtn2 sn2 ib vss vss sg13_lv_nmos w=5u l=0.25u m=8 $ 400 ua
xmf1 fold_n pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=17 $ 850 ua, covers the pair plus the summing current
xmf2 fold_p pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=17 $ 850 ua
xmc1 outn pcas fold_n vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ wide for headroom, it carries the whole fold current at 0.2 v in (1.2 ma at ff 100 c)
xmc2 outp pcas fold_p vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ same

* pmos pair, summed through nmos common gates
xmp1 sum_n inp sp1 sp1 sg13_lv_pmos w=60u l=0.13u ng=12 $ shortest length, the only one with ft over 5 ghz at 5 ua/um
xmp2 sum_p inn sp2 sp2 sg13_lv_pmos w=60u l=0.13u ng=12 $ wide for a low vsg at cm 0.6 and ss
xrp sp1 sp2 vss rppd w=1u l=1.2u $ 350 ohm, less than the nmos side to make up for the summing loss
xmtp1 sp1 pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=7 $ 350 ua
xmtp2 sp2 pb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=7 $ 350 ua
xmk1 sum_n ib vss vss sg13_lv_nmos w=5u l=0.25u m=15 $ 750 ua, the pmos tail plus most of its signal swing
xmk2 sum_p ib vss vss sg13_lv_nmos w=5u l=0.25u m=15 $ 750 ua
xmg1 outn ncas sum_n vss sg13_lv_nmos w=12u l=0.13u ng=3 $ short, keeps the output capacitance down
xmg2 outp ncas sum_p vss sg13_lv_nmos w=12u l=0.13u ng=3 $ same

* pmos tails steered into the summing nodes once the nmos pair conducts
xms1 sum_n vsw sp1 sp1 sg13_lv_pmos w=60u l=0.13u ng=12 $ matches the pair, so half the tail moves at cm = vsw
xms2 sum_p vsw sp2 sp2 sg13_lv_pmos w=60u l=0.13u ng=12 $ same
xmswb vsw pb vdd vdd sg13_lv_pmos w=0.45u l=0.25u $ about 2.2 ua, so vsw sits where the nmos pair carries 4.5% of its tail
xmswr vsw vsw swt vss sg13_lv_nmos w=5u l=0.25u $ replica of one nmos pair finger, body on vss for the kit's lvs (swt sits a few mv up)
xmswt swt ib vss vss sg13_lv_nmos w=5u l=0.25u $ replica of one tail unit, in triode like the real tail at turn-on

* loads and latch
xrl1 outp cmx vss rppd w=1u l=2.75u $ 780 ohm a side sets the gain with the latch
xrl2 outn cmx vss rppd w=1u l=2.75u $ same
xmx1 outp outn sx vss sg13_lv_nmos w=4u l=0.5u $ loop gain 0.15 to 0.21, wide for a low vgs that keeps the tail saturated
xmx2 outn outp sx vss sg13_lv_nmos w=4u l=0.5u $ same
xmxt sx ib vss vss sg13_lv_nmos w=5u l=0.25u $ 50 ua, a fixed tail keeps the loop gain steady over the corners

* output common mode
xmm1 cmsp vctl vss vss sg13_lv_nmos w=9u l=0.25u ng=3 $ takes 0.05 to 0.6 ma as the input common mode moves
xmm2 cmsn vctl vss vss sg13_lv_nmos w=9u l=0.25u ng=3 $ same
xmmc1 outp ncas cmsp vss sg13_lv_nmos w=8u l=0.13u ng=2 $ cascode, so the sink current leaves the gain alone
xmmc2 outn ncas cmsn vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same
xmq1 cq cq vdd vdd sg13_lv_pmos w=4u l=0.25u
xmq2 vctl cq vdd vdd sg13_lv_pmos w=4u l=0.25u
xmo1 cq cmx ct vss sg13_lv_nmos w=4u l=0.25u
xmo2 vctl vref ct vss sg13_lv_nmos w=4u l=0.25u
xmot ct ib vss vss sg13_lv_nmos w=5u l=0.25u m=2 $ 100 ua
xcc vctl vss cap_cmim w=26u l=26u $ 1 pf, dominant pole of the common-mode loop
xrr1 vdd vref vss rppd w=1u l=42.5u $ vref = 0.63 vdd, stands in for a replica of the next stage's input
xrr2 vref vss vss rppd w=1u l=72u $ 40 ua

.ends rx_instage
