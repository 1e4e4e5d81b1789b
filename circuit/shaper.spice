* shaper: pole-zero network, stage 1, divider, two gm-C biquads
.subckt shaper vdd vss csa vrep vgf vcm ibn ibq bq2

* pole-zero network
XCPZ1 csa sum sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf
XCPZ2 csa sum sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf
XCPZ3 csa sum sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf
XCPZ4 csa sum sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf
XCPZ5 csa sum sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf
XMPZ1 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ2 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ3 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ4 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ5 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf

* stage 1
XMS1 sd sum vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25 nf=3 ad=5.155 as=5.155 pd=36.71 ps=36.71 $ csa input density, 20 uA
XMS2 sx vrep vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25 nf=3 ad=5.155 as=5.155 pd=36.71 ps=36.71 $ csa input density, 20 uA
XMS3 sd sd vss vss sky130_fd_pr__nfet_01v8 w=6.855 l=1 ad=1.988 as=1.988 pd=14.29 ps=14.29 $ mirror gm/id 12
XMS4 sx sd vss vss sky130_fd_pr__nfet_01v8 w=6.855 l=1 ad=1.988 as=1.988 pd=14.29 ps=14.29 $ mirror gm/id 12
XMS5 st1 sx vss vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.514 as=2.514 pd=17.92 ps=17.92 $ gm/id 12, 50 uA, pole 99 MHz
XMS6 st1 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=72.455 l=1 nf=8 ad=10.506 as=13.132 pd=74.77 ps=93.47 $ load 50 uA, gm/id 12
XCSC sx sz sky130_fd_pr__cap_mim_m3_1 w=15.98 l=15.98 $ miller, crossover 30 MHz at beta 0.32
XRSZ sz st1 vss sky130_fd_pr__res_high_po w=1 l=4.98 $ zero nulling, 1.2/gm5
XCS sum st1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 5 mV/fC at stage 1
XRS sum st1 vss sky130_fd_pr__res_high_po w=1 l=244.74 $ 80 kohm, tau_0 80 ns

* replica of the rest level
XMR1 rd rep vdd vdd sky130_fd_pr__pfet_01v8 w=13.335 l=0.25 nf=2 ad=1.934 as=3.867 pd=13.92 ps=27.83 $ csa input density, 10 uA
XMR2 rx vrep vdd vdd sky130_fd_pr__pfet_01v8 w=13.335 l=0.25 nf=2 ad=1.934 as=3.867 pd=13.92 ps=27.83 $ csa input density, 10 uA
XMR3 rd rd vss vss sky130_fd_pr__nfet_01v8 w=3.425 l=1 ad=0.993 as=0.993 pd=7.43 ps=7.43 $ mirror gm/id 12
XMR4 rx rd vss vss sky130_fd_pr__nfet_01v8 w=3.425 l=1 ad=0.993 as=0.993 pd=7.43 ps=7.43 $ mirror gm/id 12
XMR5 rep rx vss vss sky130_fd_pr__nfet_01v8 w=3.465 l=0.5 ad=1.005 as=1.005 pd=7.51 ps=7.51 $ gm/id 12, 20 uA, pole 127 MHz
XMR6 rep pbn vdd vdd sky130_fd_pr__pfet_01v8 w=28.98 l=1 nf=3 ad=5.603 as=5.603 pd=39.80 ps=39.80 $ load 20 uA, gm/id 12
XCRC rx rz sky130_fd_pr__cap_mim_m3_1 w=38.525 l=38.525 $ miller, crossover 8 MHz at beta 1.00
XRRZ rz rep vss sky130_fd_pr__res_high_po w=1 l=14.2 $ zero nulling, 1.2/gm5

* dividers
XRDT st1 tap vss sky130_fd_pr__res_high_po w=1 l=152.525 $ divider top 50 kohm
XRDB tap vss vss sky130_fd_pr__res_high_po w=1 l=152.525 $ divider bottom 50 kohm
XRRT rep rtap vss sky130_fd_pr__res_high_po w=1 l=152.525 $ divider top 50 kohm
XRRB rtap vss vss sky130_fd_pr__res_high_po w=1 l=152.525 $ divider bottom 50 kohm
XCRF rtap vss sky130_fd_pr__cap_mim_m3_1 w=31.625 l=31.625 $ replica tap noise filter

* biquad 1
XMA1 ad rtap as1 as1 sky130_fd_pr__pfet_01v8 w=71.56 l=0.5 nf=8 ad=10.376 as=12.970 pd=73.88 ps=92.35 $ gm/id 14, 54 uA, g 0.65 mS
XMA2 n1 tap as2 as2 sky130_fd_pr__pfet_01v8 w=71.56 l=0.5 nf=8 ad=10.376 as=12.970 pd=73.88 ps=92.35 $ gm/id 14, 54 uA, g 0.65 mS
XRA as1 as2 vss sky130_fd_pr__res_high_po w=1 l=10.7 $ 3861 ohm, g r/2 = 1.25, gm 0.288 mS
XMA3 as1 pbq vdd vdd sky130_fd_pr__pfet_01v8 w=78.38 l=1 nf=8 ad=11.365 as=14.206 pd=80.70 ps=100.87 $ tail gm/id 12, 54 uA
XMA4 as2 pbq vdd vdd sky130_fd_pr__pfet_01v8 w=78.38 l=1 nf=8 ad=11.365 as=14.206 pd=80.70 ps=100.87 $ tail gm/id 12, 54 uA
XMA5 ad ad vss vss sky130_fd_pr__nfet_01v8 w=18.535 l=1 nf=2 ad=2.688 as=5.375 pd=19.11 ps=38.23 $ mirror gm/id 12, 54 uA
XMA6 n1 ad vss vss sky130_fd_pr__nfet_01v8 w=18.535 l=1 nf=2 ad=2.688 as=5.375 pd=19.11 ps=38.23 $ mirror gm/id 12, 54 uA
XMD1 dd vcm ds1 vss sky130_fd_pr__nfet_01v8 w=101.08 l=1 nf=11 ad=15.989 as=15.989 pd=113.75 ps=113.75 $ gm/id 20, 39 uA, g 0.67 mS
XMD2 n1 n1 ds2 vss sky130_fd_pr__nfet_01v8 w=101.08 l=1 nf=11 ad=15.989 as=15.989 pd=113.75 ps=113.75 $ gm/id 20, 39 uA, g 0.67 mS
XRD ds1 ds2 vss sky130_fd_pr__res_high_po w=1 l=8.025 $ 2990 ohm, g r/2 = 1.0, gm 0.334 mS
XMD3 ds1 ibq vss vss sky130_fd_pr__nfet_01v8 w=269.425 l=1 nf=27 ad=40.514 as=40.514 pd=287.52 ps=287.52 $ tail gm/id 22, 39 uA
XMD4 ds2 ibq vss vss sky130_fd_pr__nfet_01v8 w=269.425 l=1 nf=27 ad=40.514 as=40.514 pd=287.52 ps=287.52 $ tail gm/id 22, 39 uA
XMD5 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=56.68 l=1 nf=6 ad=8.219 as=10.958 pd=58.42 ps=77.89 $ mirror gm/id 12, 39 uA
XMD6 n1 dd vdd vdd sky130_fd_pr__pfet_01v8 w=58.38 l=1 nf=6 ad=8.465 as=11.287 pd=60.12 ps=80.16 $ mirror gm/id 12, 39 uA, output skewed
XMB1 bd vcm bs1 vss sky130_fd_pr__nfet_01v8 w=57.425 l=1 nf=6 ad=8.327 as=11.102 pd=59.17 ps=78.89 $ gm/id 20, 22 uA, g 0.38 mS
XMB2 n1 b1 bs2 vss sky130_fd_pr__nfet_01v8 w=57.425 l=1 nf=6 ad=8.327 as=11.102 pd=59.17 ps=78.89 $ gm/id 20, 22 uA, g 0.38 mS
XRB bs1 bs2 vss sky130_fd_pr__res_high_po w=1 l=15.01 $ 5263 ohm, g r/2 = 1.0, gm 0.190 mS
XMB3 bs1 ibq vss vss sky130_fd_pr__nfet_01v8 w=153.07 l=1 nf=16 ad=22.195 as=24.970 pd=157.71 ps=177.42 $ tail gm/id 22, 22 uA
XMB4 bs2 ibq vss vss sky130_fd_pr__nfet_01v8 w=153.07 l=1 nf=16 ad=22.195 as=24.970 pd=157.71 ps=177.42 $ tail gm/id 22, 22 uA
XMB5 bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=32.2 l=1 nf=4 ad=4.669 as=7.003 pd=33.36 ps=50.04 $ mirror gm/id 12, 22 uA
XMB6 n1 bd vdd vdd sky130_fd_pr__pfet_01v8 w=33.17 l=1 nf=4 ad=4.810 as=7.214 pd=34.33 ps=51.49 $ mirror gm/id 12, 22 uA, output skewed
XMC1 cd n1 cs1 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XMC2 b1 vcm cs2 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XRC cs1 cs2 vss sky130_fd_pr__res_high_po w=1 l=6.92 $ 2632 ohm, g r/2 = 1.0, gm 0.380 mS
XMC3 cs1 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMC4 cs2 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMC5 cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=64.405 l=1 nf=7 ad=10.673 as=10.673 pd=75.93 ps=75.93 $ mirror gm/id 12, 44 uA
XMC6 b1 cd vdd vdd sky130_fd_pr__pfet_01v8 w=66.335 l=1 nf=7 ad=10.993 as=10.993 pd=78.13 ps=78.13 $ mirror gm/id 12, 44 uA, output skewed
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=79.97 l=79.97 $ 13.82 pF with the gates and drains
XC2 b1 vss sky130_fd_pr__cap_mim_m3_1 w=80.815 l=80.815 $ 13.82 pF with the gates and drains

* biquad 2
XME1 ed b1 es1 vss sky130_fd_pr__nfet_01v8 w=137.145 l=1 nf=14 ad=19.886 as=22.727 pd=141.20 ps=161.38 $ gm/id 20, 53 uA, g 0.91 mS
XME2 n3 vcm es2 vss sky130_fd_pr__nfet_01v8 w=137.145 l=1 nf=14 ad=19.886 as=22.727 pd=141.20 ps=161.38 $ gm/id 20, 53 uA, g 0.91 mS
XRE es1 es2 vss sky130_fd_pr__res_high_po w=1 l=5.605 $ 2204 ohm, g r/2 = 1.0, gm 0.454 mS
XME3 es1 ibq vss vss sky130_fd_pr__nfet_01v8 w=365.56 l=1 nf=37 ad=54.439 as=54.439 pd=386.46 ps=386.46 $ tail gm/id 22, 53 uA
XME4 es2 ibq vss vss sky130_fd_pr__nfet_01v8 w=365.56 l=1 nf=37 ad=54.439 as=54.439 pd=386.46 ps=386.46 $ tail gm/id 22, 53 uA
XME5 ed ed vdd vdd sky130_fd_pr__pfet_01v8 w=76.905 l=1 nf=8 ad=11.151 as=13.939 pd=79.22 ps=99.03 $ mirror gm/id 12, 53 uA
XME6 n3 ed vdd vdd sky130_fd_pr__pfet_01v8 w=79.21 l=1 nf=8 ad=11.485 as=14.357 pd=81.53 ps=101.91 $ mirror gm/id 12, 53 uA, output skewed
XMH1 hd vcm hs1 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XMH2 n3 bq2 hs2 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XRH hs1 hs2 vss sky130_fd_pr__res_high_po w=1 l=6.92 $ 2632 ohm, g r/2 = 1.0, gm 0.380 mS
XMH3 hs1 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMH4 hs2 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMH5 hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=64.405 l=1 nf=7 ad=10.673 as=10.673 pd=75.93 ps=75.93 $ mirror gm/id 12, 44 uA
XMH6 n3 hd vdd vdd sky130_fd_pr__pfet_01v8 w=66.335 l=1 nf=7 ad=10.993 as=10.993 pd=78.13 ps=78.13 $ mirror gm/id 12, 44 uA, output skewed
XMF1 fd vcm fs1 vss sky130_fd_pr__nfet_01v8 w=229.7 l=1 nf=23 ad=34.755 as=34.755 pd=246.65 ps=246.65 $ gm/id 20, 89 uA, g 1.52 mS
XMF2 n3 n3 fs2 vss sky130_fd_pr__nfet_01v8 w=229.7 l=1 nf=23 ad=34.755 as=34.755 pd=246.65 ps=246.65 $ gm/id 20, 89 uA, g 1.52 mS
XRF fs1 fs2 vss sky130_fd_pr__res_high_po w=1 l=2.875 $ 1316 ohm, g r/2 = 1.0, gm 0.760 mS
XMF3 fs1 ibq vss vss sky130_fd_pr__nfet_01v8 w=612.27 l=1 nf=62 ad=88.779 as=91.643 pd=630.25 ps=650.58 $ tail gm/id 22, 89 uA
XMF4 fs2 ibq vss vss sky130_fd_pr__nfet_01v8 w=612.27 l=1 nf=62 ad=88.779 as=91.643 pd=630.25 ps=650.58 $ tail gm/id 22, 89 uA
XMF5 fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=128.81 l=1 nf=13 ad=20.114 as=20.114 pd=142.78 ps=142.78 $ mirror gm/id 12, 89 uA
XMF6 n3 fd vdd vdd sky130_fd_pr__pfet_01v8 w=132.67 l=1 nf=13 ad=20.717 as=20.717 pd=146.94 ps=146.94 $ mirror gm/id 12, 89 uA, output skewed
XMG1 gd n3 gs1 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XMG2 bq2 vcm gs2 vss sky130_fd_pr__nfet_01v8 w=114.85 l=1 nf=12 ad=16.653 as=19.429 pd=118.33 ps=138.05 $ gm/id 20, 44 uA, g 0.76 mS
XRG gs1 gs2 vss sky130_fd_pr__res_high_po w=1 l=6.92 $ 2632 ohm, g r/2 = 1.0, gm 0.380 mS
XMG3 gs1 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMG4 gs2 ibq vss vss sky130_fd_pr__nfet_01v8 w=306.135 l=1 nf=31 ad=45.821 as=45.821 pd=325.29 ps=325.29 $ tail gm/id 22, 44 uA
XMG5 gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=64.405 l=1 nf=7 ad=10.673 as=10.673 pd=75.93 ps=75.93 $ mirror gm/id 12, 44 uA
XMG6 bq2 gd vdd vdd sky130_fd_pr__pfet_01v8 w=66.335 l=1 nf=7 ad=10.993 as=10.993 pd=78.13 ps=78.13 $ mirror gm/id 12, 44 uA, output skewed
XC3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=28.635 l=28.635 $ 3.10 pF with the gates and drains
XC4 bq2 vss sky130_fd_pr__cap_mim_m3_1 w=52.63 l=52.63 $ 6.33 pF with the gates and drains

* bias
XMBQ ibq ibq vss vss sky130_fd_pr__nfet_01v8 w=68.88 l=1 nf=7 ad=11.414 as=11.414 pd=81.04 ps=81.04 $ ibq diode, tail density
XMBQN pbq ibq vss vss sky130_fd_pr__nfet_01v8 w=68.88 l=1 nf=7 ad=11.414 as=11.414 pd=81.04 ps=81.04 $ ibq copy to the pfet tail diode
XMBQP pbq pbq vdd vdd sky130_fd_pr__pfet_01v8 w=14.49 l=1 nf=2 ad=2.101 as=4.202 pd=15.07 ps=30.14 $ pfet tail diode, gm/id 12
XMBN ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 ad=1.757 as=1.757 pd=12.70 ps=12.70 $ ibn diode, gm/id 12
XMBNN pbn ibn vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 ad=1.757 as=1.757 pd=12.70 ps=12.70 $ ibn copy to the pfet load diode
XMBNP pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=14.49 l=1 nf=2 ad=2.101 as=4.202 pd=15.07 ps=30.14 $ pfet load diode, gm/id 12

* wire estimate
Cw_sum sum vss 15f
Cw_st1 st1 vss 20f
Cw_tap tap vss 10f
Cw_rtap rtap vss 10f
Cw_rep rep vss 10f
Cw_n1 n1 vss 20f
Cw_b1 b1 vss 30f
Cw_n3 n3 vss 20f
Cw_bq2 bq2 vss 30f
.ends shaper
