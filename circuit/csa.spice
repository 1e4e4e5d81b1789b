* charge-sensitive amplifier
.subckt csa vdd vss in out vrep vgf ibn ibp

* input and folding
XM1 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=600 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 15, 2.0 ma for 30 ms, area for 1/f
XMC fold vbpc drain1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 11.5, cascode for a0
XM2 fold vbf tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=379 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 14, low vdsat on top of rs2
XRS2 tail2 vss vss sky130_fd_pr__res_high_po w=5 l=3.41 m=4 $ 76 ohm, 4kT I/0.16 v instead of 4kT 2.2 gm
XM3 out vbc fold vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 17.5, low vdsat for the return edge
XM4 out vbp4 load vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=26 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 14, load cascode
XM5 load vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 8, 0.1 ma load

* feedback
XCF in out sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 ff, 2.5 mv/fc
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=16.435 l=16.435 $ 0.55 pf load, margin at 2 pf input and fast_hot
XMF out vgf in vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fixed, 5 mohm near threshold

* bias inputs
XMBN ibn ibn tailbn vss sky130_fd_pr__nfet_01v8 w=9.025 l=2 ad=2.617 as=2.617 pd=18.63 ps=18.63 $ folding density at 10 ua
XRBN tailbn vss vss sky130_fd_pr__res_high_po w=1 l=48.015 $ 210 times rs2
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67 $ load density at 10 ua

* folding gate filter
XRN1 ibn filtn1 vss sky130_fd_pr__res_high_po w=0.35 l=500.805 $ 0.5 mohm each, 20 us with cn
XRN2 filtn1 filtn2 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRN3 filtn2 filtn3 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRN4 filtn3 vbf vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCN vbf vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf

* load gate filter
XRP1 ibp vdd filtp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 mohm a chain
XRP2 filtp1 vdd filtp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 filtp2 vdd filtp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP4 filtp3 vdd filtp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP5 filtp4 vdd filtp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP6 filtp5 vdd vbpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP vdd vbpf sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pf

* cascode gates
XSC dbc vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 5 ua leg
XDC dbc dbc vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ fold 0.34 v at slow_cold
XS4 vbp4 vbf tails4 vss sky130_fd_pr__nfet_01v8 w=4.51 l=2 ad=1.308 as=1.308 pd=9.60 ps=9.60 $ 5 ua leg
XRS4 tails4 vss vss sky130_fd_pr__res_high_po w=1 l=97.195 $ 420 times rs2
XD4 vbp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load drain 0.4 v below vdd
XSPC dbpc vbf tailspc vss sky130_fd_pr__nfet_01v8 w=4.51 l=2 ad=1.308 as=1.308 pd=9.60 ps=9.60 $ 5 ua leg
XRSPC tailspc vss vss sky130_fd_pr__res_high_po w=1 l=97.195 $ 420 times rs2
XDPC dbpc dbpc vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ input drain 0.3 v below vdd

* cascode gate filters
XRB1 dbc filtb1 vss sky130_fd_pr__res_high_po w=0.35 l=500.805 $ 0.5 mohm each, 20 us with cc
XRB2 filtb1 filtb2 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB3 filtb2 filtb3 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB4 filtb3 vbc vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCC vbc vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf, holds vbc against the out step through m3
XRPC1 dbpc vdd filtpc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC2 filtpc1 vdd filtpc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC3 filtpc2 vdd filtpc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC4 filtpc3 vdd filtpc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC5 filtpc4 vdd filtpc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC6 filtpc5 vdd vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCPC vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pf

* replica at one fiftieth
XR1 rdrain1 vrep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one fiftieth of m1
XRC rfold vbpc rdrain1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 rfold vbf rtail2 vss sky130_fd_pr__nfet_01v8 w=37.9 l=2 ad=10.991 as=10.991 pd=76.38 ps=76.38
XRR2 rtail2 vss vss sky130_fd_pr__res_high_po w=1 l=10.54
XR3 vrep vbc rfold vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XR4 vrep vbp4 rload vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78
XR5 rload vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR vrep vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475 $ 2 pf

* feedback gate
XSF1 fsrc1 vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 70 na, five in series
XSF2 fsrc2 vbpf fsrc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF3 fsrc3 vbpf fsrc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF4 fsrc4 vbpf fsrc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF5 vgf vbpf fsrc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDF vgf vgf vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ten copies of mf at 7 na

* overload discharge
XT1 dm out tailt vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long, 0.2 v offset against xt2
XT2 vdd vrep tailt vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 600 times the w/l of xt1
XTT tailt vbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ detector tail
XTD dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror diode
XTM vgx dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls vgx up
XTS vgx vbf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vgx low at rest
XMD out vgx in vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off at rest, discharges cf above 80 fc

* wire estimate
Cw_in in vss 50f
Cw_out out vss 20f
Cw_fold fold vss 10f
Cw_rep vrep vss 10f
Cw_vgf vgf vss 5f
.ends csa
