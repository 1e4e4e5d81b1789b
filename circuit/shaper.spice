* shaper: pole-zero network, stage 1, divider, two gm-C biquads
.subckt shaper vdd vss csa vrep vgf vcm ibn ibq bq2

* pole-zero network
XCPZ1 sum csa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf, top plate on the summing node
XCPZ2 sum csa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf, top plate on the summing node
XCPZ3 sum csa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf, top plate on the summing node
XCPZ4 sum csa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf, top plate on the summing node
XCPZ5 sum csa sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ copy of the csa's cf, top plate on the summing node
XMPZ1 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ2 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ3 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ4 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf
XMPZ5 csa vgf sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the csa's mf

* stage 1
XMS1 sd sum vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25 nf=3 ad=5.155 as=5.155 pd=36.71 ps=36.71 $ csa input density, 20 uA
XMS2 sx vrep vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25 nf=3 ad=5.155 as=5.155 pd=36.71 ps=36.71 $ csa input density, 20 uA
XMS3 sd sd sm3 vss sky130_fd_pr__nfet_01v8 w=6.855 l=1 ad=1.988 as=1.988 pd=14.29 ps=14.29 $ mirror gm/id 12
XMS4 sx sd sm4 vss sky130_fd_pr__nfet_01v8 w=6.855 l=1 ad=1.988 as=1.988 pd=14.29 ps=14.29 $ mirror gm/id 12
XRS3 sm3 vss vss sky130_fd_pr__res_high_po w=1 l=29.57 $ mirror degeneration, 200 mV
XRS4 sm4 vss vss sky130_fd_pr__res_high_po w=1 l=29.57 $ mirror degeneration, 200 mV
XMS5 st1 sx vss vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.514 as=2.514 pd=17.92 ps=17.92 $ gm/id 12, 50 uA, pole 99 MHz
XMS6 st1 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=72.455 l=1 nf=8 ad=10.506 as=13.132 pd=74.77 ps=93.47 $ load 50 uA, gm/id 12
XCSC sx sz sky130_fd_pr__cap_mim_m3_1 w=15.98 l=15.98 $ miller, crossover 30 MHz at beta 0.32
XRSZ sz st1 vss sky130_fd_pr__res_high_po w=1 l=4.98 $ zero nulling, 1.2/gm5
XCS sum st1 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 5 mV/fC at stage 1
XRS sum st1 vss sky130_fd_pr__res_high_po w=1 l=244.74 $ 80 kohm, tau_0 80 ns

* replica of the rest level
XMR1 rd rep vdd vdd sky130_fd_pr__pfet_01v8 w=13.335 l=0.25 nf=2 ad=1.934 as=3.867 pd=13.92 ps=27.83 $ csa input density, 10 uA
XMR2 rx vrep vdd vdd sky130_fd_pr__pfet_01v8 w=13.335 l=0.25 nf=2 ad=1.934 as=3.867 pd=13.92 ps=27.83 $ csa input density, 10 uA
XMR3 rd rd rm3 vss sky130_fd_pr__nfet_01v8 w=3.425 l=1 ad=0.993 as=0.993 pd=7.43 ps=7.43 $ mirror gm/id 12
XMR4 rx rd rm4 vss sky130_fd_pr__nfet_01v8 w=3.425 l=1 ad=0.993 as=0.993 pd=7.43 ps=7.43 $ mirror gm/id 12
XRR3 rm3 vss vss sky130_fd_pr__res_high_po w=1 l=60.31 $ mirror degeneration, 200 mV
XRR4 rm4 vss vss sky130_fd_pr__res_high_po w=1 l=60.31 $ mirror degeneration, 200 mV
XMR5 rep rx vss vss sky130_fd_pr__nfet_01v8 w=8.67 l=0.5 ad=2.514 as=2.514 pd=17.92 ps=17.92 $ gm/id 12, 50 uA, pole 318 MHz
XMR6 rep pbn vdd vdd sky130_fd_pr__pfet_01v8 w=72.455 l=1 nf=8 ad=10.506 as=13.132 pd=74.77 ps=93.47 $ load 50 uA, gm/id 12
XCRC rx rz sky130_fd_pr__cap_mim_m3_1 w=38.525 l=38.525 $ miller, crossover 8 MHz at beta 1.00
XRRZ rz rep vss sky130_fd_pr__res_high_po w=1 l=4.98 $ zero nulling, 1.2/gm5

* dividers
XRDT st1 tap vss sky130_fd_pr__res_high_po w=1 l=60.31 $ divider top 20 kohm
XRDB tap vss vss sky130_fd_pr__res_high_po w=1 l=60.31 $ divider bottom 20 kohm
XRRT rep rtap vss sky130_fd_pr__res_high_po w=1 l=60.31 $ divider top 20 kohm
XRRB rtap vss vss sky130_fd_pr__res_high_po w=1 l=60.31 $ divider bottom 20 kohm
XCRF rtap vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ replica tap noise filter

* biquad 1
XMA1 ad rtap as1 as1 sky130_fd_pr__pfet_01v8 w=132.475 l=0.5 nf=14 ad=19.209 as=21.953 pd=136.53 ps=156.04 $ gm/id 16, 46 uA, g 0.63 mS
XMA2 n1 tap as2 as2 sky130_fd_pr__pfet_01v8 w=132.475 l=0.5 nf=14 ad=19.209 as=21.953 pd=136.53 ps=156.04 $ gm/id 16, 46 uA, g 0.63 mS
XRA as1 as2 vss sky130_fd_pr__res_high_po w=1 l=3.705 $ 1585 ohm, g r/2 = 0.5, gm 0.421 mS
XMA3 as1 pbq vdd vdd sky130_fd_pr__pfet_01v8 w=264.655 l=1 nf=27 ad=39.796 as=39.796 pd=282.58 ps=282.58 $ split tail gm/id 16, 46 uA
XMA4 as2 pbq vdd vdd sky130_fd_pr__pfet_01v8 w=264.655 l=1 nf=27 ad=39.796 as=39.796 pd=282.58 ps=282.58 $ split tail gm/id 16, 46 uA
XMA5 ad ad am5 vss sky130_fd_pr__nfet_01v8 w=41.595 l=2 nf=5 ad=7.238 as=7.238 pd=51.65 ps=51.65 $ mirror gm/id 14, 46 uA, low diode for the pair at the top code
XMA6 n1 ad am6 vss sky130_fd_pr__nfet_01v8 w=41.595 l=2 nf=5 ad=7.238 as=7.238 pd=51.65 ps=51.65 $ mirror gm/id 14, 46 uA
XRA5 am5 vss vss sky130_fd_pr__res_high_po w=1 l=5.495 $ mirror degeneration, 100 mV
XRA6 am6 vss vss sky130_fd_pr__res_high_po w=1 l=5.495 $ mirror degeneration, 100 mV
XMD1 dd vcm ds1 vss sky130_fd_pr__nfet_01v8 w=88.715 l=1 nf=9 ad=14.293 as=14.293 pd=101.47 ps=101.47 $ gm/id 20, 34 uA, g 0.59 mS
XMD2 n1 n1 ds2 vss sky130_fd_pr__nfet_01v8 w=88.715 l=1 nf=9 ad=14.293 as=14.293 pd=101.47 ps=101.47 $ gm/id 20, 34 uA, g 0.59 mS
XRD1 ds1 dt vss sky130_fd_pr__res_high_po w=1 l=1.45 $ 852 ohm, half of g r/2 = 0.5, gm 0.391 mS
XRD2 ds2 dt vss sky130_fd_pr__res_high_po w=1 l=1.45 $ 852 ohm, half of g r/2 = 0.5, gm 0.391 mS
XMD3 dt ibq vss vss sky130_fd_pr__nfet_01v8 w=236.465 l=1 nf=24 ad=34.287 as=37.145 pd=243.43 ps=263.71 $ half of the shared tail gm/id 22, 34 uA
XMD4 dt ibq vss vss sky130_fd_pr__nfet_01v8 w=236.465 l=1 nf=24 ad=34.287 as=37.145 pd=243.43 ps=263.71 $ half of the shared tail gm/id 22, 34 uA
XMD5 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=49.745 l=1 nf=5 ad=8.656 as=8.656 pd=61.43 ps=61.43 $ mirror gm/id 12, 34 uA
XMD6 n1 dd vdd vdd sky130_fd_pr__pfet_01v8 w=51.24 l=1 nf=5 ad=8.916 as=8.916 pd=63.23 ps=63.23 $ mirror gm/id 12, 34 uA, output skewed
XMB1 bd vcm bs1 vss sky130_fd_pr__nfet_01v8 w=56.67 l=1 nf=6 ad=8.217 as=10.956 pd=58.41 ps=77.88 $ gm/id 20, 22 uA, g 0.38 mS
XMB2 n1 b1 bs2 vss sky130_fd_pr__nfet_01v8 w=56.67 l=1 nf=6 ad=8.217 as=10.956 pd=58.41 ps=77.88 $ gm/id 20, 22 uA, g 0.38 mS
XRB1 bs1 bt vss sky130_fd_pr__res_high_po w=1 l=2.93 $ 1333 ohm, half of g r/2 = 0.5, gm 0.250 mS
XRB2 bs2 bt vss sky130_fd_pr__res_high_po w=1 l=2.93 $ 1333 ohm, half of g r/2 = 0.5, gm 0.250 mS
XMB3 bt ibq vss vss sky130_fd_pr__nfet_01v8 w=151.055 l=1 nf=16 ad=21.903 as=24.641 pd=155.69 ps=175.16 $ half of the shared tail gm/id 22, 22 uA
XMB4 bt ibq vss vss sky130_fd_pr__nfet_01v8 w=151.055 l=1 nf=16 ad=21.903 as=24.641 pd=155.69 ps=175.16 $ half of the shared tail gm/id 22, 22 uA
XMB5 bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=31.78 l=1 nf=4 ad=4.608 as=6.912 pd=32.94 ps=49.41 $ mirror gm/id 12, 22 uA
XMB6 n1 bd vdd vdd sky130_fd_pr__pfet_01v8 w=32.73 l=1 nf=4 ad=4.746 as=7.119 pd=33.89 ps=50.84 $ mirror gm/id 12, 22 uA, output skewed
XMC1 cd n1 cs1 vss sky130_fd_pr__nfet_01v8 w=113.34 l=1 nf=12 ad=16.434 as=19.173 pd=116.82 ps=136.29 $ gm/id 20, 44 uA, g 0.75 mS
XMC2 b1 vcm cs2 vss sky130_fd_pr__nfet_01v8 w=113.34 l=1 nf=12 ad=16.434 as=19.173 pd=116.82 ps=136.29 $ gm/id 20, 44 uA, g 0.75 mS
XRC1 cs1 ct vss sky130_fd_pr__res_high_po w=2 l=2.865 $ 667 ohm, half of g r/2 = 0.5, gm 0.500 mS
XRC2 cs2 ct vss sky130_fd_pr__res_high_po w=2 l=2.865 $ 667 ohm, half of g r/2 = 0.5, gm 0.500 mS
XMC3 ct ibq vss vss sky130_fd_pr__nfet_01v8 w=302.105 l=1 nf=31 ad=45.218 as=45.218 pd=321.13 ps=321.13 $ half of the shared tail gm/id 22, 44 uA
XMC4 ct ibq vss vss sky130_fd_pr__nfet_01v8 w=302.105 l=1 nf=31 ad=45.218 as=45.218 pd=321.13 ps=321.13 $ half of the shared tail gm/id 22, 44 uA
XMC5 cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=63.555 l=1 nf=7 ad=10.532 as=10.532 pd=74.95 ps=74.95 $ mirror gm/id 12, 44 uA
XMC6 b1 cd vdd vdd sky130_fd_pr__pfet_01v8 w=65.465 l=1 nf=7 ad=10.848 as=10.848 pd=77.14 ps=77.14 $ mirror gm/id 12, 44 uA, output skewed
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=14.275 l=14.275 m=34 $ 14.2 pF in units of c3, 15.1 pF with the gates and drains
XC2 b1 vss sky130_fd_pr__cap_mim_m3_1 w=14.275 l=14.275 m=34 $ 14.2 pF in units of c3, 15.1 pF with the gates and drains

* biquad 2
XME1 ed b1 es1 vss sky130_fd_pr__nfet_01v8 w=189.015 l=1 nf=19 ad=28.850 as=28.850 pd=204.76 ps=204.76 $ gm/id 20, 73 uA, g 1.25 mS
XME2 n3 vcm es2 vss sky130_fd_pr__nfet_01v8 w=189.015 l=1 nf=19 ad=28.850 as=28.850 pd=204.76 ps=204.76 $ gm/id 20, 73 uA, g 1.25 mS
XRE1 es1 et vss sky130_fd_pr__res_high_po w=2 l=1.225 $ 400 ohm, half of g r/2 = 0.5, gm 0.834 mS
XRE2 es2 et vss sky130_fd_pr__res_high_po w=2 l=1.225 $ 400 ohm, half of g r/2 = 0.5, gm 0.834 mS
XME3 et ibq vss vss sky130_fd_pr__nfet_01v8 w=503.815 l=1 nf=51 ad=74.486 as=74.486 pd=528.77 ps=528.77 $ half of the shared tail gm/id 22, 73 uA
XME4 et ibq vss vss sky130_fd_pr__nfet_01v8 w=503.815 l=1 nf=51 ad=74.486 as=74.486 pd=528.77 ps=528.77 $ half of the shared tail gm/id 22, 73 uA
XME5 ed ed vdd vdd sky130_fd_pr__pfet_01v8 w=105.99 l=1 nf=11 ad=16.766 as=16.766 pd=119.11 ps=119.11 $ mirror gm/id 12, 73 uA
XME6 n3 ed vdd vdd sky130_fd_pr__pfet_01v8 w=109.17 l=1 nf=11 ad=17.269 as=17.269 pd=122.57 ps=122.57 $ mirror gm/id 12, 73 uA, output skewed
XMH1 hd vcm hs1 vss sky130_fd_pr__nfet_01v8 w=170.01 l=1 nf=18 ad=24.651 as=27.390 pd=175.23 ps=194.70 $ gm/id 20, 66 uA, g 1.13 mS
XMH2 n3 bq2 hs2 vss sky130_fd_pr__nfet_01v8 w=170.01 l=1 nf=18 ad=24.651 as=27.390 pd=175.23 ps=194.70 $ gm/id 20, 66 uA, g 1.13 mS
XRH1 hs1 ht vss sky130_fd_pr__res_high_po w=2 l=1.5 $ 444 ohm, half of g r/2 = 0.5, gm 0.750 mS
XRH2 hs2 ht vss sky130_fd_pr__res_high_po w=2 l=1.5 $ 444 ohm, half of g r/2 = 0.5, gm 0.750 mS
XMH3 ht ibq vss vss sky130_fd_pr__nfet_01v8 w=453.16 l=1 nf=46 ad=65.708 as=68.565 pd=466.50 ps=486.78 $ half of the shared tail gm/id 22, 66 uA
XMH4 ht ibq vss vss sky130_fd_pr__nfet_01v8 w=453.16 l=1 nf=46 ad=65.708 as=68.565 pd=466.50 ps=486.78 $ half of the shared tail gm/id 22, 66 uA
XMH5 hd hd vdd vdd sky130_fd_pr__pfet_01v8 w=95.335 l=1 nf=10 ad=13.824 as=16.588 pd=98.23 ps=117.88 $ mirror gm/id 12, 66 uA
XMH6 n3 hd vdd vdd sky130_fd_pr__pfet_01v8 w=98.195 l=1 nf=10 ad=14.238 as=17.086 pd=101.09 ps=121.31 $ mirror gm/id 12, 66 uA, output skewed
XMF1 fd vcm fs1 vss sky130_fd_pr__nfet_01v8 w=102.005 l=1 nf=11 ad=16.135 as=16.135 pd=114.76 ps=114.76 $ gm/id 20, 39 uA, g 0.68 mS
XMF2 n3 n3 fs2 vss sky130_fd_pr__nfet_01v8 w=102.005 l=1 nf=11 ad=16.135 as=16.135 pd=114.76 ps=114.76 $ gm/id 20, 39 uA, g 0.68 mS
XRF1 fs1 ft vss sky130_fd_pr__res_high_po w=1 l=1.11 $ 741 ohm, half of g r/2 = 0.5, gm 0.450 mS
XRF2 fs2 ft vss sky130_fd_pr__res_high_po w=1 l=1.11 $ 741 ohm, half of g r/2 = 0.5, gm 0.450 mS
XMF3 ft ibq vss vss sky130_fd_pr__nfet_01v8 w=271.895 l=1 nf=28 ad=39.425 as=42.241 pd=280.01 ps=300.02 $ half of the shared tail gm/id 22, 39 uA
XMF4 ft ibq vss vss sky130_fd_pr__nfet_01v8 w=271.895 l=1 nf=28 ad=39.425 as=42.241 pd=280.01 ps=300.02 $ half of the shared tail gm/id 22, 39 uA
XMF5 fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=57.2 l=1 nf=6 ad=8.294 as=11.059 pd=58.94 ps=78.59 $ mirror gm/id 12, 39 uA
XMF6 n3 fd vdd vdd sky130_fd_pr__pfet_01v8 w=58.915 l=1 nf=6 ad=8.543 as=11.390 pd=60.65 ps=80.87 $ mirror gm/id 12, 39 uA, output skewed
XMG1 gd n3 gs1 vss sky130_fd_pr__nfet_01v8 w=170.01 l=1 nf=18 ad=24.651 as=27.390 pd=175.23 ps=194.70 $ gm/id 20, 66 uA, g 1.13 mS
XMG2 bq2 vcm gs2 vss sky130_fd_pr__nfet_01v8 w=170.01 l=1 nf=18 ad=24.651 as=27.390 pd=175.23 ps=194.70 $ gm/id 20, 66 uA, g 1.13 mS
XRG1 gs1 gt vss sky130_fd_pr__res_high_po w=2 l=1.5 $ 444 ohm, half of g r/2 = 0.5, gm 0.750 mS
XRG2 gs2 gt vss sky130_fd_pr__res_high_po w=2 l=1.5 $ 444 ohm, half of g r/2 = 0.5, gm 0.750 mS
XMG3 gt ibq vss vss sky130_fd_pr__nfet_01v8 w=453.16 l=1 nf=46 ad=65.708 as=68.565 pd=466.50 ps=486.78 $ half of the shared tail gm/id 22, 66 uA
XMG4 gt ibq vss vss sky130_fd_pr__nfet_01v8 w=453.16 l=1 nf=46 ad=65.708 as=68.565 pd=466.50 ps=486.78 $ half of the shared tail gm/id 22, 66 uA
XMG5 gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=95.335 l=1 nf=10 ad=13.824 as=16.588 pd=98.23 ps=117.88 $ mirror gm/id 12, 66 uA
XMG6 bq2 gd vdd vdd sky130_fd_pr__pfet_01v8 w=98.195 l=1 nf=10 ad=14.238 as=17.086 pd=101.09 ps=121.31 $ mirror gm/id 12, 66 uA, output skewed
XC3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=14.275 l=14.275 $ 1.78 pF with the gates and drains
XC4 bq2 vss sky130_fd_pr__cap_mim_m3_1 w=14.275 l=14.275 m=27 $ 11.3 pF in units of c3, 12.3 pF with the gates and drains

* bias
XMBQ ibq ibq vss vss sky130_fd_pr__nfet_01v8 w=68.88 l=1 nf=7 ad=11.414 as=11.414 pd=81.04 ps=81.04 $ ibq diode, tail density
XMBQN pbq ibq vss vss sky130_fd_pr__nfet_01v8 w=68.88 l=1 nf=7 ad=11.414 as=11.414 pd=81.04 ps=81.04 $ ibq copy to the pfet tail diode
XMBQP pbq pbq vdd vdd sky130_fd_pr__pfet_01v8 w=57.38 l=1 nf=6 ad=8.320 as=11.093 pd=59.12 ps=78.83 $ pfet tail diode, gm/id 16
XMBN ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 ad=1.757 as=1.757 pd=12.70 ps=12.70 $ ibn diode, gm/id 12
XMBNN pbn ibn vss vss sky130_fd_pr__nfet_01v8 w=6.06 l=2 ad=1.757 as=1.757 pd=12.70 ps=12.70 $ ibn copy to the pfet load diode
XMBNP pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=14.49 l=1 nf=2 ad=2.101 as=4.202 pd=15.07 ps=30.14 $ pfet load diode, gm/id 12

.ends shaper
