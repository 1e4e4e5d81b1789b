* charge-sensitive amplifier
.subckt csa vdd vss in out vrep vgf ibn ibp

* input and folding
XM1 drain1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=600 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 15, 2.0 ma for 30 ms, area for 1/f
XMC fold vbpc drain1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=150 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 9.3, long for the folding node's resistance
XM2 fold vbf tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=661 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 18.5, 1 um for less channel noise under degeneration
XRS2 tail2 vss vss sky130_fd_pr__res_high_po w=5 l=16.3 m=4 $ 286 ohm, 0.6 v degeneration
XM3 high vbc fold vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, gate 0.2 v above the folding node
XM4 high vbp4 load vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=57 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 16, load cascode
XM5 load vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=115 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/id 16, 0.1 ma load
XCO high vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf, margin with a bare input

* level shifter
* the output node rests at vtop, and the shift down to the input's level tracks v_sg of xm1
XSF vdd high shift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, v_gs below the smallest shift
XRSH shift out vss sky130_fd_pr__res_high_po w=1 l=112.565 $ 37 kohm, tracked part of the shift
XCFF high out sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pf, carries the shift above a few hundred khz
XSK out vsh tailsk vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 m=4 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 4 to 16 ua over the corners
XRSD tailsk vss vss sky130_fd_pr__res_high_po w=1 l=29.57 $ 10 kohm

* shift servo
* the servo trims a quarter-scale shifter until its output sits at vrep, and xsk copies the sink gate
XQF vdd vtop qshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one quarter of the shifter
XRQ1 qshift q1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ2 q1 q2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ3 q2 q3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRQ4 q3 qout vss sky130_fd_pr__res_high_po w=1 l=112.565
XQK qout vsh qtail1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ one unit of xsk
XRQK1 qtail1 qtail2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK2 qtail2 qtail3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK3 qtail3 qtail4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRQK4 qtail4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XE1 diode vrep tailserv vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native pair for inputs down to 0.53 v
XE2 servo qout tailserv vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE3 diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=4 ad=1.667 as=1.667 pd=12.08 ps=12.08 $ low threshold for room at slow_cold
XE4 servo diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=4 ad=1.667 as=1.667 pd=12.08 ps=12.08
XET tailserv tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.4 ua
XCE vdd servo sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf, servo dominant pole
XPE vsh servo srcpe vdd sky130_fd_pr__pfet_01v8_lvt w=5.75 l=1 m=4 ad=1.667 as=1.667 pd=12.08 ps=12.08 $ low threshold for sf at 1.62 v
XRPE vdd srcpe vss sky130_fd_pr__res_high_po w=1 l=75.68 $ 25 kohm, lowers the servo gain
XND vsh vsh tailnd vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ one unit at four times the degeneration
XRND tailnd vss vss sky130_fd_pr__res_high_po w=1 l=121.785

* references from vdd
XRT0 vdd vtrip vss sky130_fd_pr__res_high_po w=1 l=104.22 $ 0.49 v from vdd to vtop at 1.62 v
XRT1 vtrip vtop vss sky130_fd_pr__res_high_po w=1 l=108.615 $ trip tap 0.25 v above vtop
XRT2 vtop fref vss sky130_fd_pr__res_high_po w=1 l=141.985 $ fold tap 0.80 v at 1.62 v
XRT3 fref vss vss sky130_fd_pr__res_high_po w=1 l=204.78 $ divider and the 5 ua cascode leg
XCT vtop vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475 $ 2 pf

* feedback
XCF in out sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 ff, 2.5 mv/fc
XMF out vgf in vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fixed, 5 mohm near threshold

* bias inputs
XMBN ibn ibn tailbn vss sky130_fd_pr__nfet_01v8 w=15.74 l=1 ad=4.565 as=4.565 pd=32.06 ps=32.06 $ folding density at 10 ua
XRBN tailbn vss vss sky130_fd_pr__res_high_po w=1 l=183.265 $ 210 times rs2
XMBP ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=10 ad=1.667 as=1.667 pd=12.08 ps=12.08 $ load density at 10 ua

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
XSC dbc vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 m=5 ad=1.667 as=1.667 pd=12.08 ps=12.08 $ 5 ua leg
XDC dbc dbc fref vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ density of m3, returns into the fold tap
XS4 vbp4 vbf tails4 vss sky130_fd_pr__nfet_01v8 w=7.87 l=1 ad=2.282 as=2.282 pd=16.32 ps=16.32 $ 5 ua leg
XRS4 tails4 vss vss sky130_fd_pr__res_high_po w=1 l=367.695 $ 420 times rs2
XD4 vbp4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ load drain 0.17 v below vdd at slow_cold
XSPC dbpc vbf tailspc vss sky130_fd_pr__nfet_01v8 w=7.87 l=1 ad=2.282 as=2.282 pd=16.32 ps=16.32 $ 5 ua leg
XRSPC tailspc vss vss sky130_fd_pr__res_high_po w=1 l=367.695 $ 420 times rs2
XDPC dbpc dbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ input drain 0.3 v below vdd at slow_cold

* cascode gate filters
XRB1 dbc filtb1 vss sky130_fd_pr__res_high_po w=0.35 l=500.805 $ 0.5 mohm each, 20 us with cc
XRB2 filtb1 filtb2 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB3 filtb2 filtb3 vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XRB4 filtb3 vbc vss sky130_fd_pr__res_high_po w=0.35 l=500.805
XCC vbc vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf, holds vbc against the output step through m3
XRPC1 dbpc vdd filtpc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC2 filtpc1 vdd filtpc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC3 filtpc2 vdd filtpc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC4 filtpc3 vdd filtpc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC5 filtpc4 vdd filtpc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPC6 filtpc5 vdd vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCPC vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pf

* replica of the input level at one hundredth, closed through a quarter shifter
XR1 rdrain1 vrep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one hundredth of m1
XRC rfold vbpc rdrain1 vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XR2 rfold vbf rtail2 vss sky130_fd_pr__nfet_01v8 w=33.05 l=1 ad=9.584 as=9.584 pd=66.68 ps=66.68
XRR2 rtail2 vss vss sky130_fd_pr__res_high_po w=1 l=86.655
XR3 rhigh vbc rfold vss sky130_fd_pr__nfet_03v3_nvt w=1.2 l=0.9 ad=0.348 as=0.348 pd=2.98 ps=2.98
XR4 rhigh vbp4 rload vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.5 ad=0.827 as=0.827 pd=6.28 ps=6.28
XR5 rload vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 ad=1.667 as=1.667 pd=12.08 ps=12.08
XRSF vdd rhigh rshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one quarter of the shifter
XRRS1 rshift rs1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRRS4 rs3 vrep vss sky130_fd_pr__res_high_po w=1 l=112.565
XRSK vrep vsh rsink1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRRK1 rsink1 rsink2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK2 rsink2 rsink3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK3 rsink3 rsink4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRRK4 rsink4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XRS0 vrep tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps vrep from latching high when the servo rails
XCRF rhigh vrep sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf
XCRH rhigh vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475 $ 2 pf

* feedback gate
XSF1 vgf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 70 na
XDF vgf vgf vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ten copies of mf at 7 na

* overload discharge
XTP tb vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=5.75 l=1 ad=1.667 as=1.667 pd=12.08 ps=12.08 $ 1 ua
XTB tb tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPF vdd vtrip pshift vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trip level, a quarter shifter on vtrip
XRU1 pshift u1 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU2 u1 u2 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU3 u2 u3 vss sky130_fd_pr__res_high_po w=1 l=112.565
XRU4 u3 plus vss sky130_fd_pr__res_high_po w=1 l=112.565
XPK plus vsh ptail1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XRUK1 ptail1 ptail2 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK2 ptail2 ptail3 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK3 ptail3 ptail4 vss sky130_fd_pr__res_high_po w=1 l=29.57
XRUK4 ptail4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57
XT1 dm out tailt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out against vrep plus 0.25 v
XT2 vdd plus tailt vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTT tailt tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTD dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, room for xt1's drain
XTM trip dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS trip tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds trip low up to half the tail
XNG pull trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD in pull vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 ua into the input, off at rest

* wire estimate
Cw_in in vss 50f
Cw_out out vss 20f
Cw_high high vss 20f
Cw_fold fold vss 10f
Cw_rep vrep vss 10f
Cw_vgf vgf vss 5f
.ends csa
