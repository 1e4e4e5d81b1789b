* charge-sensitive amplifier
.subckt csa vdd vss in out vrep vgf ibn ibp

* input and folding
XM1 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=600 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC fold vbpc drain1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 fold vbf tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=1296 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS2 tail2 vss vss sky130_fd_pr__res_high_po w=5 l=16.3 m=4
XM3 high vbc fold vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 high vbp4 load vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=57 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 load vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=115 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCO high vss sky130_fd_pr__cap_mim_m3_1 w=27.235 l=27.235

* level shifter
XSF vdd high shift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSH shift out vss sky130_fd_pr__res_high_po w=1 l=112.565
XCFF high out sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
XSK out vsh tailsk vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 m=4 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRSD tailsk vss vss sky130_fd_pr__res_high_po w=1 l=29.57

* shift servo
XQF vdd vtop qshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ1 qshift q1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ2 q1 q2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ3 q2 q3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ4 q3 qout vss sky130_fd_pr__res_high_po w=1 l=112.565
XQK qout vsh qtail1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRQK1 qtail1 qtail2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK2 qtail2 qtail3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK3 qtail3 qtail4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK4 qtail4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XE1 diode vrep tailserv vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE2 servo qout tailserv vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE3 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=4 ad=1.667 as=1.667 pd=12.08 ps=12.08
XE4 servo diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=4 ad=1.667 as=1.667 pd=12.08 ps=12.08
XET tailserv tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCE vdd servo sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XPE vsh servo srcpe vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=1 m=4 ad=1.667 as=1.667 pd=12.08 ps=12.08
XRPE vdd srcpe vss sky130_fd_pr__res_high_po w=1 l=75.68
XND vsh vsh tailnd vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRND tailnd vss vss sky130_fd_pr__res_high_po w=1 l=121.52

* references from vdd
XRT0 vdd vtrip vss sky130_fd_pr__res_high_po w=1 l=104.275
XRT1 vtrip vtop vss sky130_fd_pr__res_high_po w=1 l=108.545
XRT2 vtop fref vss sky130_fd_pr__res_high_po w=1 l=142.075
XRT3 fref vss vss sky130_fd_pr__res_high_po w=1 l=204.78
XCT vtop vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475

* feedback
XCF in out sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XMF out vgf in vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias inputs
XMBN ibn ibn tailbn vss sky130_fd_pr__nfet_01v8 w=30.855 l=1 ad=8.948 as=8.948 pd=62.29 ps=62.29
XRBN tailbn vss vss sky130_fd_pr__res_high_po w=1 l=183.265
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=10 ad=1.667 as=1.667 pd=12.08 ps=12.08

* folding gate filter
XRN1 ibn filtn1 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRN2 filtn1 filtn2 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRN3 filtn2 filtn3 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRN4 filtn3 vbf vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCN vbf vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* load gate filter
XRP1 ibp vdd filtp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 filtp1 vdd filtp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP3 filtp2 vdd filtp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP4 filtp3 vdd filtp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP5 filtp4 vdd filtp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP6 filtp5 vdd vbpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCP vdd vbpf sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* cascode gates
XSC dbc vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=5 ad=1.667 as=1.667 pd=12.08 ps=12.08
XDC dbc dbc fref vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4 vbp4 vbf tails4 vss sky130_fd_pr__nfet_01v8 w=15.43 l=1 ad=4.475 as=4.475 pd=31.44 ps=31.44
XRS4 tails4 vss vss sky130_fd_pr__res_high_po w=1 l=367.695
XD4 vbp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
XSPC dbpc vbf tailspc vss sky130_fd_pr__nfet_01v8 w=15.43 l=1 ad=4.475 as=4.475 pd=31.44 ps=31.44
XRSPC tailspc vss vss sky130_fd_pr__res_high_po w=1 l=367.695
XDPC dbpc dbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98

* cascode gate filters
XRB1 dbc filtb1 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB2 filtb1 filtb2 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB3 filtb2 filtb3 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB4 filtb3 vbc vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCC vbc vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XRPC1 dbpc vdd filtpc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC2 filtpc1 vdd filtpc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC3 filtpc2 vdd filtpc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC4 filtpc3 vdd filtpc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC5 filtpc4 vdd filtpc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC6 filtpc5 vdd vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCPC vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* replica of the input level at one hundredth
XR1 rdrain1 vrep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC rfold vbpc rdrain1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XR2 rfold vbf rtail2 vss sky130_fd_pr__nfet_01v8 w=64.8 l=1 ad=18.792 as=18.792 pd=130.18 ps=130.18
XRR2 rtail2 vss vss sky130_fd_pr__res_high_po w=1 l=86.745
XR3 rhigh vbc rfold vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4 rhigh vbp4 rload vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.5 ad=0.832 as=0.832 pd=6.32 ps=6.32
XR5 rload vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 ad=1.667 as=1.667 pd=12.08 ps=12.08
XRSF vdd rhigh rshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRS1 rshift rs1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS4 rs3 vrep vss sky130_fd_pr__res_high_po w=1 l=112.565
XRSK vrep vsh rsink1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRRK1 rsink1 rsink2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK2 rsink2 rsink3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK3 rsink3 rsink4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK4 rsink4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XRS0 vrep tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCRF rhigh vrep sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XCRH rhigh vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475

* feedback gate
XSF1 vgf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDF vgf vgf vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* overload discharge
XTP tb vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 ad=1.667 as=1.667 pd=12.08 ps=12.08
XTB tb tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPF vdd vtrip pshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRU1 pshift u1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU2 u1 u2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU3 u2 u3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU4 u3 plus vss sky130_fd_pr__res_high_po w=1 l=112.565
XPK plus vsh ptail1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRUK1 ptail1 ptail2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK2 ptail2 ptail3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK3 ptail3 ptail4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK4 ptail4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XT1 dm out tailt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 vdd plus tailt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTT tailt tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTD dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTM trip dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS trip tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNG pull trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD in pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimate
Cw_in in vss 50f
Cw_out out vss 20f
Cw_high high vss 20f
Cw_fold fold vss 10f
Cw_rep vrep vss 10f
Cw_vgf vgf vss 5f
.ends csa
