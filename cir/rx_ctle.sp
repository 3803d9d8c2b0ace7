.subckt rx_ctle inp inn outp outn cm ib vdd vss

* loads
* 348 ohm at 1 mA a side puts the output common mode near 0.87 V
xrdp vdd outp vss rppd w=4u l=5.1u
xrdn vdd outn vss rppd w=4u l=5.1u
* 55 fF, the four slicer gates carry most of the output pole; 25 to 97 fF here move the
* residual isi by under 2.5 mV
xclp outp vss cap_cmim w=6u l=6u
xcln outn vss cap_cmim w=6u l=6u

* input pair, drains crossed so that outp follows inp
* wide and 0.2 um long for vgs near 0.5 V at 1 mA, source above 0.2 V at 0.70 V in, ft 11 GHz
xmp outn inp srcp vss sg13_lv_nmos w=100u l=0.2u ng=20
xmn outp inn srcn vss sg13_lv_nmos w=100u l=0.2u ng=20

* degeneration, two rc sections in series, 1.18 kohm at dc for a dc gain near -5.5 dB
* low-frequency shelf: 590 ohm with 10.4 pF, zero at 26 MHz. It lifts 100 MHz about 3.5 dB
* over dc and so cancels the slow skin and dielectric tail of the cable (h6 on), which one
* rc section alone leaves at twice the residual isi budget
xrsa srcp degen vss rppd w=2u l=4.3u
xcsa srcp degen cap_cmim w=41.5u l=41.5u m=4
* peaking section: 590 ohm with 1.18 pF, zero at 230 MHz. h1 is left under-equalized because
* the dfe cancels it; a larger cap over-equalizes h2 at ss 0 C and with wcs passives
xrsb degen srcn vss rppd w=2u l=4.3u
xcsb degen srcn cap_cmim w=28u l=28u

* tails and reference
* long tails for output resistance, 20 reference units each for about 1 mA
xtp srcp ib vss vss sg13_lv_nmos w=10u l=1u ng=2 m=20
xtn srcn ib vss vss sg13_lv_nmos w=10u l=1u ng=2 m=20
xdiode ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 m=2
* adds about 50 uA that rises with vdd, so the tails follow the supply and the output
* common mode moves about 0.8 V per volt of vdd instead of one for one
xrsupply vdd ib vss rppd w=0.5u l=30u

* common-mode replica
* input at the rppd midpoint of inp and inn, 40 kohm across the input stage
xrmidp inp mid vss rppd w=0.5u l=38u
xrmidn inn mid vss rppd w=0.5u l=38u
* half circuit at 1/20 current: one finger of the pair, one tail unit, 20 times the load
xmreplica cm mid srcr vss sg13_lv_nmos w=5u l=0.2u ng=1
xtreplica srcr ib vss vss sg13_lv_nmos w=10u l=1u ng=2
xrreplica vdd cm vss rppd w=1u l=26.7u
* holds cm against dac switching kicks, 1 ns with the replica load
xccm cm vss cap_cmim w=10u l=10u

cw_srcp srcp vss 3f $ wire
cw_srcn srcn vss 3f $ wire
cw_degen degen vss 8f $ wire
cw_srcr srcr vss 1f $ wire
cw_mid mid vss 2f $ wire

.ends rx_ctle
