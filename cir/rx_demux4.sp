.subckt rx_demux4 din clk clk200 q0 q1 q2 q3 vdd vss

* every flop below is rx_dff's circuit, written out so that the demux holds no other cell:
* three local clock inverters, master and slave pass gates on the last two, clocked keepers

* shift stage 3, takes din
xs3c1n s3_ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3c1p s3_ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3c2n s3_ckd s3_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3c2p s3_ckd s3_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3ckn s3_clkb s3_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3ckp s3_clkb s3_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs3mpn din s3_clkb s3_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xs3mpp din s3_ckd s3_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs3min s3_m2 s3_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs3mip s3_m2 s3_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs3mkn1 s3_mkn s3_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs3mkn2 s3_m1 s3_ckd s3_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xs3mkp1 s3_mkp s3_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs3mkp2 s3_m1 s3_clkb s3_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xs3spn s3_m2 s3_ckd s3_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs3spp s3_m2 s3_clkb s3_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs3qn stage3 s3_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs3qp stage3 s3_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs3skn1 s3_skn stage3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs3skn2 s3_s1 s3_clkb s3_skn vss sg13_lv_nmos w=0.15u l=0.13u
xs3skp1 s3_skp stage3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs3skp2 s3_s1 s3_ckd s3_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* shift stage 2
xs2c1n s2_ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2c1p s2_ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs2c2n s2_ckd s2_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2c2p s2_ckd s2_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs2ckn s2_clkb s2_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2ckp s2_clkb s2_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs2mpn stage3 s2_clkb s2_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xs2mpp stage3 s2_ckd s2_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs2min s2_m2 s2_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2mip s2_m2 s2_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs2mkn1 s2_mkn s2_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs2mkn2 s2_m1 s2_ckd s2_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xs2mkp1 s2_mkp s2_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs2mkp2 s2_m1 s2_clkb s2_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xs2spn s2_m2 s2_ckd s2_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs2spp s2_m2 s2_clkb s2_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs2qn stage2 s2_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2qp stage2 s2_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs2skn1 s2_skn stage2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs2skn2 s2_s1 s2_clkb s2_skn vss sg13_lv_nmos w=0.15u l=0.13u
xs2skp1 s2_skp stage2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs2skp2 s2_s1 s2_ckd s2_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* shift stage 1
xs1c1n s1_ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1c1p s1_ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1c2n s1_ckd s1_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1c2p s1_ckd s1_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1ckn s1_clkb s1_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1ckp s1_clkb s1_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1mpn stage2 s1_clkb s1_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xs1mpp stage2 s1_ckd s1_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs1min s1_m2 s1_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs1mip s1_m2 s1_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs1mkn1 s1_mkn s1_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs1mkn2 s1_m1 s1_ckd s1_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xs1mkp1 s1_mkp s1_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs1mkp2 s1_m1 s1_clkb s1_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xs1spn s1_m2 s1_ckd s1_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1spp s1_m2 s1_clkb s1_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs1qn stage1 s1_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs1qp stage1 s1_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs1skn1 s1_skn stage1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs1skn2 s1_s1 s1_clkb s1_skn vss sg13_lv_nmos w=0.15u l=0.13u
xs1skp1 s1_skp stage1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs1skp2 s1_s1 s1_ckd s1_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* shift stage 0, the oldest bit
xs0c1n s0_ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0c1p s0_ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs0c2n s0_ckd s0_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0c2p s0_ckd s0_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs0ckn s0_clkb s0_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xs0ckp s0_clkb s0_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs0mpn stage1 s0_clkb s0_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xs0mpp stage1 s0_ckd s0_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs0min s0_m2 s0_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs0mip s0_m2 s0_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs0mkn1 s0_mkn s0_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs0mkn2 s0_m1 s0_ckd s0_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xs0mkp1 s0_mkp s0_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs0mkp2 s0_m1 s0_clkb s0_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xs0spn s0_m2 s0_ckd s0_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs0spp s0_m2 s0_clkb s0_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xs0qn stage0 s0_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xs0qp stage0 s0_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs0skn1 s0_skn stage0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs0skn2 s0_s1 s0_clkb s0_skn vss sg13_lv_nmos w=0.15u l=0.13u
xs0skp1 s0_skp stage0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xs0skp2 s0_s1 s0_ckd s0_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* load clock, inverted so that the output flops take the falling edge of clk200, sized for four flop clock inputs
xldn load clk200 vss vss sg13_lv_nmos w=0.4u l=0.13u
xldp load clk200 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* output register q0
xo0c1n o0_ck1 load vss vss sg13_lv_nmos w=0.3u l=0.13u
xo0c1p o0_ck1 load vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo0c2n o0_ckd o0_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo0c2p o0_ckd o0_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo0ckn o0_clkb o0_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xo0ckp o0_clkb o0_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo0mpn stage0 o0_clkb o0_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xo0mpp stage0 o0_ckd o0_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo0min o0_m2 o0_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo0mip o0_m2 o0_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo0mkn1 o0_mkn o0_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo0mkn2 o0_m1 o0_ckd o0_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xo0mkp1 o0_mkp o0_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo0mkp2 o0_m1 o0_clkb o0_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xo0spn o0_m2 o0_ckd o0_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xo0spp o0_m2 o0_clkb o0_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo0qn q0 o0_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo0qp q0 o0_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo0skn1 o0_skn q0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo0skn2 o0_s1 o0_clkb o0_skn vss sg13_lv_nmos w=0.15u l=0.13u
xo0skp1 o0_skp q0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo0skp2 o0_s1 o0_ckd o0_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* output register q1
xo1c1n o1_ck1 load vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1c1p o1_ck1 load vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1c2n o1_ckd o1_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1c2p o1_ckd o1_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1ckn o1_clkb o1_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1ckp o1_clkb o1_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1mpn stage1 o1_clkb o1_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xo1mpp stage1 o1_ckd o1_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo1min o1_m2 o1_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo1mip o1_m2 o1_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo1mkn1 o1_mkn o1_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo1mkn2 o1_m1 o1_ckd o1_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xo1mkp1 o1_mkp o1_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo1mkp2 o1_m1 o1_clkb o1_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xo1spn o1_m2 o1_ckd o1_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xo1spp o1_m2 o1_clkb o1_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo1qn q1 o1_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo1qp q1 o1_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo1skn1 o1_skn q1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo1skn2 o1_s1 o1_clkb o1_skn vss sg13_lv_nmos w=0.15u l=0.13u
xo1skp1 o1_skp q1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo1skp2 o1_s1 o1_ckd o1_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* output register q2
xo2c1n o2_ck1 load vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2c1p o2_ck1 load vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2c2n o2_ckd o2_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2c2p o2_ckd o2_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2ckn o2_clkb o2_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xo2ckp o2_clkb o2_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2mpn stage2 o2_clkb o2_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xo2mpp stage2 o2_ckd o2_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo2min o2_m2 o2_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo2mip o2_m2 o2_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo2mkn1 o2_mkn o2_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo2mkn2 o2_m1 o2_ckd o2_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xo2mkp1 o2_mkp o2_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo2mkp2 o2_m1 o2_clkb o2_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xo2spn o2_m2 o2_ckd o2_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xo2spp o2_m2 o2_clkb o2_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo2qn q2 o2_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo2qp q2 o2_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo2skn1 o2_skn q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo2skn2 o2_s1 o2_clkb o2_skn vss sg13_lv_nmos w=0.15u l=0.13u
xo2skp1 o2_skp q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo2skp2 o2_s1 o2_ckd o2_skp vdd sg13_lv_pmos w=0.15u l=0.13u

* output register q3
xo3c1n o3_ck1 load vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3c1p o3_ck1 load vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo3c2n o3_ckd o3_ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3c2p o3_ckd o3_ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo3ckn o3_clkb o3_ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xo3ckp o3_clkb o3_ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo3mpn stage3 o3_clkb o3_m1 vss sg13_lv_nmos w=0.4u l=0.13u
xo3mpp stage3 o3_ckd o3_m1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo3min o3_m2 o3_m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo3mip o3_m2 o3_m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo3mkn1 o3_mkn o3_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo3mkn2 o3_m1 o3_ckd o3_mkn vss sg13_lv_nmos w=0.15u l=0.13u
xo3mkp1 o3_mkp o3_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo3mkp2 o3_m1 o3_clkb o3_mkp vdd sg13_lv_pmos w=0.15u l=0.13u
xo3spn o3_m2 o3_ckd o3_s1 vss sg13_lv_nmos w=0.3u l=0.13u
xo3spp o3_m2 o3_clkb o3_s1 vdd sg13_lv_pmos w=0.6u l=0.13u
xo3qn q3 o3_s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xo3qp q3 o3_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xo3skn1 o3_skn q3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xo3skn2 o3_s1 o3_clkb o3_skn vss sg13_lv_nmos w=0.15u l=0.13u
xo3skp1 o3_skp q3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xo3skp2 o3_s1 o3_ckd o3_skp vdd sg13_lv_pmos w=0.15u l=0.13u

cw_stage3 stage3 vss 2f $ wire
cw_stage2 stage2 vss 2f $ wire
cw_stage1 stage1 vss 2f $ wire
cw_stage0 stage0 vss 2f $ wire
cw_load load vss 3f $ wire
cw_s3_ck1 s3_ck1 vss 0.5f $ wire
cw_s3_ckd s3_ckd vss 1.5f $ wire
cw_s3_clkb s3_clkb vss 1.5f $ wire
cw_s3_m1 s3_m1 vss 0.5f $ wire
cw_s3_m2 s3_m2 vss 1f $ wire
cw_s3_s1 s3_s1 vss 0.5f $ wire
cw_s3_mkn s3_mkn vss 0.2f $ wire
cw_s3_mkp s3_mkp vss 0.2f $ wire
cw_s3_skn s3_skn vss 0.2f $ wire
cw_s3_skp s3_skp vss 0.2f $ wire
cw_s2_ck1 s2_ck1 vss 0.5f $ wire
cw_s2_ckd s2_ckd vss 1.5f $ wire
cw_s2_clkb s2_clkb vss 1.5f $ wire
cw_s2_m1 s2_m1 vss 0.5f $ wire
cw_s2_m2 s2_m2 vss 1f $ wire
cw_s2_s1 s2_s1 vss 0.5f $ wire
cw_s2_mkn s2_mkn vss 0.2f $ wire
cw_s2_mkp s2_mkp vss 0.2f $ wire
cw_s2_skn s2_skn vss 0.2f $ wire
cw_s2_skp s2_skp vss 0.2f $ wire
cw_s1_ck1 s1_ck1 vss 0.5f $ wire
cw_s1_ckd s1_ckd vss 1.5f $ wire
cw_s1_clkb s1_clkb vss 1.5f $ wire
cw_s1_m1 s1_m1 vss 0.5f $ wire
cw_s1_m2 s1_m2 vss 1f $ wire
cw_s1_s1 s1_s1 vss 0.5f $ wire
cw_s1_mkn s1_mkn vss 0.2f $ wire
cw_s1_mkp s1_mkp vss 0.2f $ wire
cw_s1_skn s1_skn vss 0.2f $ wire
cw_s1_skp s1_skp vss 0.2f $ wire
cw_s0_ck1 s0_ck1 vss 0.5f $ wire
cw_s0_ckd s0_ckd vss 1.5f $ wire
cw_s0_clkb s0_clkb vss 1.5f $ wire
cw_s0_m1 s0_m1 vss 0.5f $ wire
cw_s0_m2 s0_m2 vss 1f $ wire
cw_s0_s1 s0_s1 vss 0.5f $ wire
cw_s0_mkn s0_mkn vss 0.2f $ wire
cw_s0_mkp s0_mkp vss 0.2f $ wire
cw_s0_skn s0_skn vss 0.2f $ wire
cw_s0_skp s0_skp vss 0.2f $ wire
cw_o0_ck1 o0_ck1 vss 0.5f $ wire
cw_o0_ckd o0_ckd vss 1.5f $ wire
cw_o0_clkb o0_clkb vss 1.5f $ wire
cw_o0_m1 o0_m1 vss 0.5f $ wire
cw_o0_m2 o0_m2 vss 1f $ wire
cw_o0_s1 o0_s1 vss 0.5f $ wire
cw_o0_mkn o0_mkn vss 0.2f $ wire
cw_o0_mkp o0_mkp vss 0.2f $ wire
cw_o0_skn o0_skn vss 0.2f $ wire
cw_o0_skp o0_skp vss 0.2f $ wire
cw_o1_ck1 o1_ck1 vss 0.5f $ wire
cw_o1_ckd o1_ckd vss 1.5f $ wire
cw_o1_clkb o1_clkb vss 1.5f $ wire
cw_o1_m1 o1_m1 vss 0.5f $ wire
cw_o1_m2 o1_m2 vss 1f $ wire
cw_o1_s1 o1_s1 vss 0.5f $ wire
cw_o1_mkn o1_mkn vss 0.2f $ wire
cw_o1_mkp o1_mkp vss 0.2f $ wire
cw_o1_skn o1_skn vss 0.2f $ wire
cw_o1_skp o1_skp vss 0.2f $ wire
cw_o2_ck1 o2_ck1 vss 0.5f $ wire
cw_o2_ckd o2_ckd vss 1.5f $ wire
cw_o2_clkb o2_clkb vss 1.5f $ wire
cw_o2_m1 o2_m1 vss 0.5f $ wire
cw_o2_m2 o2_m2 vss 1f $ wire
cw_o2_s1 o2_s1 vss 0.5f $ wire
cw_o2_mkn o2_mkn vss 0.2f $ wire
cw_o2_mkp o2_mkp vss 0.2f $ wire
cw_o2_skn o2_skn vss 0.2f $ wire
cw_o2_skp o2_skp vss 0.2f $ wire
cw_o3_ck1 o3_ck1 vss 0.5f $ wire
cw_o3_ckd o3_ckd vss 1.5f $ wire
cw_o3_clkb o3_clkb vss 1.5f $ wire
cw_o3_m1 o3_m1 vss 0.5f $ wire
cw_o3_m2 o3_m2 vss 1f $ wire
cw_o3_s1 o3_s1 vss 0.5f $ wire
cw_o3_mkn o3_mkn vss 0.2f $ wire
cw_o3_mkp o3_mkp vss 0.2f $ wire
cw_o3_skn o3_skn vss 0.2f $ wire
cw_o3_skp o3_skp vss 0.2f $ wire

.ends rx_demux4
