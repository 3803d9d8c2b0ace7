.subckt rx_ctle inp inn outp outn cm ib shift_on shift1 shift0 vdd vss

* loads
* 348 ohm at 1 mA a side puts the output common mode near 0.87 V
xrdp vdd outp vss rppd w=4u l=5.1u
xrdn vdd outn vss rppd w=4u l=5.1u
* about 14 fF, with about 40 fF of drain capacitance of the training shift and its dummies the
* same output pole as the 55 fF before it; the four slicer gates carry most of the output pole,
* and 25 to 97 fF here moved the residual isi by under 2.5 mV
xclp outp vss cap_cmim w=3u l=3u
xcln outn vss cap_cmim w=3u l=3u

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

* training shift
* a sink on outp and a source on outn, both at the outputs, so that lambda does not depend on the
* pair's currents. Fed into srcp instead, the source stayed saturated on a shifted zero, but the
* degeneration caps spread its current with the signal and lambda differed by about 16 mV between
* the two levels that training reads. At the outputs only the source leaves saturation, on a
* shifted zero, which is never read.
* each side takes 4 + shift units mirrored from ib, so the common mode holds and lambda follows
* the tail current times the load
* switches: 0.09 to 0.27 V at full current over the corners, and the sink units keep at least
* 0.16 V above vdsat on a shifted zero
xsinkon outp shift_on sinka vss sg13_lv_nmos w=10u l=0.13u
xsinksw0 sinka shift0 sinkb0 vss sg13_lv_nmos w=2.5u l=0.13u
xsinksw1 sinka shift1 sinkb1 vss sg13_lv_nmos w=5u l=0.13u
* units 8.75 um against the tail's 10 um: about 45 uA and 29 mV of lambda each at tt
xsinkbase sinka ib vss vss sg13_lv_nmos w=8.75u l=1u ng=2 m=4
xsinkb0 sinkb0 ib vss vss sg13_lv_nmos w=8.75u l=1u ng=2
xsinkb1 sinkb1 ib vss vss sg13_lv_nmos w=8.75u l=1u ng=2 m=2

* the same code into the mirror of the source
* units 11% wider than the sink's, because their drains sit about 0.3 V lower
xrefon mirror shift_on refa vss sg13_lv_nmos w=10u l=0.13u
xrefsw0 refa shift0 refb0 vss sg13_lv_nmos w=2.5u l=0.13u
xrefsw1 refa shift1 refb1 vss sg13_lv_nmos w=5u l=0.13u
xrefbase refa ib vss vss sg13_lv_nmos w=9.7u l=1u ng=2 m=4
xrefb0 refb0 ib vss vss sg13_lv_nmos w=9.7u l=1u ng=2
xrefb1 refb1 ib vss vss sg13_lv_nmos w=9.7u l=1u ng=2 m=2
* short, so that the mirror gate recovers within a bit after a shifted zero has pushed the source
* into triode, where 1.5 um long devices moved lambda by 3 to 7 mV between the read levels.
* 60 um keeps the source saturated at the levels that training reads
xmirror mirror mirror vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12
xsource outn mirror vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12
* holds the mirror off while the shift is off
xmirroroff mirror shift_on vdd vdd sg13_lv_pmos w=1u l=0.13u

* dummies, so that both outputs carry the same drain capacitance
xsinkdummy outn vss vss vss sg13_lv_nmos w=10u l=0.13u
xsourcedummy outp vdd vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12

cw_srcp srcp vss 3f $ wire
cw_srcn srcn vss 3f $ wire
cw_degen degen vss 8f $ wire
cw_srcr srcr vss 1f $ wire
cw_mid mid vss 2f $ wire
cw_sinka sinka vss 2f $ wire
cw_refa refa vss 2f $ wire
cw_mirror mirror vss 3f $ wire

.ends rx_ctle
