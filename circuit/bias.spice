* bias and peaking-time trim
.subckt bias vdd vss iref trim0 trim1 trim2 trim3 vcm csa_ibn csa_ibp shp_ibn shp_ibq os_ibn td_ibn blh_ibn inj_ibp

* reference
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=16 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ 10 ua, sixteen units of the fine stage

* mirror gate filter
XRG1 iref gfilt vss sky130_fd_pr__res_high_po w=0.35 l=500.805 $ 0.5 mohm each, 5 us with cg
XRG2 gfilt mirror vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCG mirror vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pf, reference noise off every copy

* sinks
XMSCSA csa_ibp mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=16 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMSINJ inj_ibp mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=16 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMSP pmaster mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=16 ad=0.151 as=0.151 pd=1.62 ps=1.62

* sources
XMPM pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67 $ gm/id 8 at 10 ua
XMPCSA csa_ibn pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67
XMPSHP shp_ibn pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67
XMPOS os_ibn pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ fixed half, 5 ua
XMPTD td_ibn pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ fixed half, 5 ua
XMPBLH blh_ibn pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67

* trim inverters
XMI0N tn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI0P tn0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI1N tn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P tn1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2N tn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2P tn2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3N tn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3P tn3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* trim decode
XMA1N1 ea1 tn0 ma1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA1N2 ma1x tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA1P1 ea1 tn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA1P2 ea1 tn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2N ea2 tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA2P ea2 tn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA3N1 ea3 tn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA3N2 ea3 tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA3P1 ma3x tn0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMA3P2 ea3 tn1 ma3x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB1XN1 eb1x tn2 mb1xx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1XN2 mb1xx tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1XP1 eb1x tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1XP2 eb1x tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1N eb1n eb1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1P eb1n eb1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB3XN1 eb3x tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3XN2 eb3x tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3XP1 mb3xx tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB3XP2 eb3x tn3 mb3xx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB3N eb3n eb3x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3P eb3n eb3x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* group selects of the fine stage: eb1n, g1, g2 and eb3x
XMG2N tp2 tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P tp2 tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3N tp3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3P tp3 tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1N1 g1 tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1N2 g1 tp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1P1 mg1x tn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMG1P2 g1 tp3 mg1x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMG2N1 g2 tp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2N2 g2 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P1 mg2x tp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMG2P2 g2 tn3 mg2x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* fine stage: b1 b0 select legs of the reference's unit within the group that b3 b2 selects
* an idle leg runs into vdd, because a leg that stopped pulled its gate line for 10 us through the filter
XMFA0 ifine mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=72 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ 45 ua
* group 0: codes 0 to 3, steps near 10 %
XMFL01 fl01 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=7 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS01 fg0 ea1 fl01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD01 fl01 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE01 fl01 eb1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL02 fl02 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=8 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS02 fg0 ea2 fl02 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD02 fl02 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE02 fl02 eb1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL03 fl03 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=9 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS03 fg0 ea3 fl03 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD03 fl03 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE03 fl03 eb1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFG0 ifine eb1n fg0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* group 1: codes 4 to 7, steps near 10 %
XMFL11 fl11 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=8 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS11 fg1 ea1 fl11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD11 fl11 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE11 fl11 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL12 fl12 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=8 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS12 fg1 ea2 fl12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD12 fl12 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE12 fl12 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL13 fl13 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=9 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS13 fg1 ea3 fl13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD13 fl13 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE13 fl13 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFG1 ifine g1 fg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* group 2: codes 8 to 11, steps of 12 to 16 %
XMFL21 fl21 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=9 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS21 fg2 ea1 fl21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD21 fl21 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE21 fl21 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL22 fl22 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=11 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS22 fg2 ea2 fl22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD22 fl22 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE22 fl22 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL23 fl23 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=15 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS23 fg2 ea3 fl23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD23 fl23 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE23 fl23 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFG2 ifine g2 fg2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
* group 3: codes 12 to 15, steps of 21 to 25 %
XMFL31 fl31 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=15 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS31 fg3 ea1 fl31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD31 fl31 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE31 fl31 eb3x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL32 fl32 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=22 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS32 fg3 ea2 fl32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD32 fl32 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE32 fl32 eb3x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL33 fl33 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=27 ad=0.151 as=0.151 pd=1.62 ps=1.62
XMFS33 fg3 ea3 fl33 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFD33 fl33 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFE33 fl33 eb3x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFG3 ifine eb3x fg3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* coarse stage, in units of one pfet
XMCM ifine ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=320 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ divides the fine current by 10.7
XMCB0 shp_ibq ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=30 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ coarse unit, 4.2 ua at code 0
XMCB1 cb1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=14 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +0.47 of the unit, ratio 1.47
XMCS1 shp_ibq eb1n cb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMCB2 cb2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=21 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +0.70 of the unit, ratio 2.17
XMCS2 shp_ibq tn3 cb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMCB3 cb3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=51 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +1.70 of the unit, ratio 3.87
XMCS3 shp_ibq eb3n cb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* trimmed halves of the output stage and test driver bias
* the output stage adds 15 to 24 ns of peak delay over the corners, so half its current follows the trim
XMOCB0 os_ibn ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ half of the coarse unit, the legs below half of theirs
XMOCB1 moc1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=7 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS1 os_ibn eb1n moc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCB2 moc2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS2 os_ibn tn3 moc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCB3 moc3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=25 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS3 os_ibn eb3n moc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB0 td_ibn ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ half of the coarse unit
XMTCB1 mtc1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=7 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCS1 td_ibn eb1n mtc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB2 mtc2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCS2 td_ibn tn3 mtc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB3 mtc3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=25 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCS3 td_ibn eb3n mtc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* common-mode reference
XRT vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=160.08 $ 160 kohm, vcm at 0.55 vdd
XRB vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=195.86 $ 196 kohm
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* wire estimate
Cw_iref iref vss 20f
Cw_mirror mirror vss 20f
Cw_pmaster pmaster vss 20f
Cw_ifine ifine vss 10f
Cw_vcm vcm vss 20f
.ends bias
