* baseline holder
.subckt blh vdd vss out vbl rst_n ibn vx

* reset inverters
XMi1n rb rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
XMi1p rb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XMi2n rp rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMi2p rp rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* bias
XN0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode
XN1 pb ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the diode, 5 uA
XP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA pmos reference

* preamp, gain near 8
XP1 sa pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XPa1 a1 out sa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large area for offset
XPa2 a2 vbl sa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair with XPa1
XRa1 a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=200.2 $ 200 kOhm, 0.4 V drop
XRa2 a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=200.2 $ pair with XRa1

* starved ota, 100 nA into the hold capacitor
XP2 sb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/50 of the reference
XPb1 hold a1 sb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XPb2 b2 a2 sb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair with XPb1
XNb2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long for match
XNb1 hold b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair with XNb2
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, 5 mV/us at 100 nA

* reset clamp to mid range
XRm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=723.4 $ 720 kOhm, tap at 0.28 vdd
XRm2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=280.7 $ 280 kOhm
XNr hold rb vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch
XPr hold rp vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch

* hold buffer
XP3 sh pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail
XPh1 h1 hold sh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gates only on the hold node
XPh2 hb hb sh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair with XPh1
XNh1 h1 h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XNh2 hb h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair with XNh1

* attenuator, vx = 0.551 vdd + 0.22 (hold - vmid)
XR1 hb vxa vss sky130_fd_pr__res_high_po w=0.35 l=913.6 $ 909 kOhm, weight 0.22
XR2 vdd vxa vss sky130_fd_pr__res_high_po w=0.35 l=410.2 $ 409 kOhm, weight 0.489
XR3 vxa vss vss sky130_fd_pr__res_high_po w=0.35 l=691.4 $ 688 kOhm, weight 0.291
XCf vxa vss sky130_fd_pr__cap_mim_m3_1 w=44.55 l=44.55 $ 4 pF, 200 kHz noise filter

* vx buffer
XN2 tv ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail
XNv1 v1 vxa tv vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low noise input
XNv2 v2 vx tv vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair with XNv1
XPv2 v2 v2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
XPv1 v1 v2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair with XPv2
XPvo vx v1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sources both dividers
XNvo vx ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=0.87 pd=6.6 ps=6.6 $ 30 uA sink
XCv vc v1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF miller
XRv vx vc vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 5 kOhm zero

Cw_hold hold vss 10f $ wire estimate
Cw_vx vx vss 50f $ wire estimate, runs to both dividers
Cw_vxa vxa vss 10f $ wire estimate
.ends blh
