* test charge injector
.subckt injector vdd vss ibp code0 code1 code2 code3 code4 inject in

* string current
XMD ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 ad=1.463 as=1.463 pd=10.67 ps=10.67 $ gm/id 8 at 10 ua
XMS t32 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=5.045 l=1 m=5 ad=1.463 as=1.463 pd=10.67 ps=10.67 $ 50 ua, five times the diode

* gate filter, 32 khz
XRF ibp ibf vss sky130_fd_pr__res_high_po w=0.35 l=500.805 $ 0.5 mohm, carries no dc
XCF vdd ibf sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf to vdd, so supply moves stay common to the gate and source

* string
XRS1 t1 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2 $ 80.6 ohm for a 4.03 mv lsb at 50 ua
XRS2 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS3 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS4 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS5 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS6 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS7 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS8 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS9 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS10 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS11 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS12 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS13 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS14 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS15 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS16 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS17 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS18 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS19 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS20 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS21 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS22 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS23 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS24 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS25 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS26 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS27 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS28 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS29 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS30 t30 t29 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS31 t31 t30 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2
XRS32 t32 t31 vss sky130_fd_pr__res_high_po w=5.73 l=1.56 m=2

* input inverters
XMIC0N cn0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC0P cn0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBC0N cb0 cn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC0P cb0 cn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIC1N cn1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC1P cn1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBC1N cb1 cn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC1P cb1 cn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIC2N cn2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC2P cn2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBC2N cb2 cn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC2P cb2 cn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIC3N cn3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC3P cn3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBC3N cb3 cn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC3P cb3 cn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIC4N cn4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIC4P cn4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMBC4N cb4 cn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBC4P cb4 cn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIJN injn inject vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMIJP injn inject vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMBJN injb injn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMBJP injb injn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* tap tree
* leaf i sits on tap i+1, and i is the complement of the code
XMT0_0N t1 cb0 n1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58 $ nfet carries the low taps
XMT0_0P t1 cn0 n1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_1N t2 cn0 n1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_1P t2 cb0 n1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_2N t3 cb0 n1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_2P t3 cn0 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_3N t4 cn0 n1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_3P t4 cb0 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_4N t5 cb0 n1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_4P t5 cn0 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_5N t6 cn0 n1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_5P t6 cb0 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_6N t7 cb0 n1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_6P t7 cn0 n1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_7N t8 cn0 n1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_7P t8 cb0 n1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_8N t9 cb0 n1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_8P t9 cn0 n1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_9N t10 cn0 n1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_9P t10 cb0 n1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_10N t11 cb0 n1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_10P t11 cn0 n1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_11N t12 cn0 n1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_11P t12 cb0 n1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_12N t13 cb0 n1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_12P t13 cn0 n1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_13N t14 cn0 n1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_13P t14 cb0 n1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_14N t15 cb0 n1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_14P t15 cn0 n1_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_15N t16 cn0 n1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_15P t16 cb0 n1_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_16N t17 cb0 n1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_16P t17 cn0 n1_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_17N t18 cn0 n1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_17P t18 cb0 n1_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_18N t19 cb0 n1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_18P t19 cn0 n1_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_19N t20 cn0 n1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_19P t20 cb0 n1_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_20N t21 cb0 n1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_20P t21 cn0 n1_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_21N t22 cn0 n1_10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_21P t22 cb0 n1_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_22N t23 cb0 n1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_22P t23 cn0 n1_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_23N t24 cn0 n1_11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_23P t24 cb0 n1_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_24N t25 cb0 n1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_24P t25 cn0 n1_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_25N t26 cn0 n1_12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_25P t26 cb0 n1_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_26N t27 cb0 n1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_26P t27 cn0 n1_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_27N t28 cn0 n1_13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_27P t28 cb0 n1_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_28N t29 cb0 n1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_28P t29 cn0 n1_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_29N t30 cn0 n1_14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_29P t30 cb0 n1_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_30N t31 cb0 n1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_30P t31 cn0 n1_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT0_31N t32 cn0 n1_15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT0_31P t32 cb0 n1_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_0N n1_0 cb1 n2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_0P n1_0 cn1 n2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_1N n1_1 cn1 n2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_1P n1_1 cb1 n2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_2N n1_2 cb1 n2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_2P n1_2 cn1 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_3N n1_3 cn1 n2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_3P n1_3 cb1 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_4N n1_4 cb1 n2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_4P n1_4 cn1 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_5N n1_5 cn1 n2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_5P n1_5 cb1 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_6N n1_6 cb1 n2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_6P n1_6 cn1 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_7N n1_7 cn1 n2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_7P n1_7 cb1 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_8N n1_8 cb1 n2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_8P n1_8 cn1 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_9N n1_9 cn1 n2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_9P n1_9 cb1 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_10N n1_10 cb1 n2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_10P n1_10 cn1 n2_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_11N n1_11 cn1 n2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_11P n1_11 cb1 n2_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_12N n1_12 cb1 n2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_12P n1_12 cn1 n2_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_13N n1_13 cn1 n2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_13P n1_13 cb1 n2_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_14N n1_14 cb1 n2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_14P n1_14 cn1 n2_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1_15N n1_15 cn1 n2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT1_15P n1_15 cb1 n2_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_0N n2_0 cb2 n3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_0P n2_0 cn2 n3_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_1N n2_1 cn2 n3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_1P n2_1 cb2 n3_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_2N n2_2 cb2 n3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_2P n2_2 cn2 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_3N n2_3 cn2 n3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_3P n2_3 cb2 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_4N n2_4 cb2 n3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_4P n2_4 cn2 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_5N n2_5 cn2 n3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_5P n2_5 cb2 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_6N n2_6 cb2 n3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_6P n2_6 cn2 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2_7N n2_7 cn2 n3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT2_7P n2_7 cb2 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3_0N n3_0 cb3 n4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT3_0P n3_0 cn3 n4_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3_1N n3_1 cn3 n4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT3_1P n3_1 cb3 n4_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3_2N n3_2 cb3 n4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT3_2P n3_2 cn3 n4_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3_3N n3_3 cn3 n4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT3_3P n3_3 cb3 n4_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT4_0N n4_0 cb4 sel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT4_0P n4_0 cn4 sel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT4_1N n4_1 cn4 sel vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMT4_1P n4_1 cb4 sel vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* step switch
XMSRN t32 injn bot vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 $ rest on the top tap
XMSRP t32 injb bot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMSSN sel injb bot vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XMSSP sel injn bot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XCINJ in bot sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* wire estimate
Cw_bot bot vss 10f
Cw_sel sel vss 20f
Cw_in in vss 20f
.ends injector
