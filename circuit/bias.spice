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

* fine stage, 1 to 1.47, in units of the reference
XMFA0 ifine mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=51 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ 31.9 ua
XMFA1 fa1 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=7 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ +13.7 % of the unit
XMFS1 ifine ea1 fa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFA2 fa2 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=8 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ +15.7 % of the unit
XMFS2 ifine ea2 fa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFA3 fa3 mirror vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=4 m=9 ad=0.151 as=0.151 pd=1.62 ps=1.62 $ +17.6 % of the unit
XMFS3 ifine ea3 fa3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* coarse stage, 1 to 4.67, in units of the coarse unit
XMCM ifine ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=140 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ divides the fine current by 7.8
XMCB0 shp_ibq ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=18 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ coarse unit, 4.1 ua at code 0
XMCB1 cb1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=12 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +0.67 of the unit
XMCS1 shp_ibq eb1n cb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMCB2 cb2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=20 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +1.11 of the unit
XMCS2 shp_ibq tn3 cb2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMCB3 cb3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=34 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ +1.89 of the unit
XMCS3 shp_ibq eb3n cb3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* trimmed halves of the output stage and test driver bias
* the output stage adds 15 to 24 ns of peak delay over the corners, so half its current follows the trim
XMOCB0 os_ibn ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=9 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ half of the coarse unit, the legs below half of theirs
XMOCB1 moc1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=6 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS1 os_ibn eb1n moc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCB2 moc2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS2 os_ibn tn3 moc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCB3 moc3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=17 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMOCS3 os_ibn eb3n moc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB0 td_ibn ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=9 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ half of the coarse unit
XMTCB1 mtc1 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=6 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCS1 td_ibn eb1n mtc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB2 mtc2 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=10 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCS2 td_ibn tn3 mtc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMTCB3 mtc3 ifine vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=17 ad=0.290 as=0.290 pd=2.58 ps=2.58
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
