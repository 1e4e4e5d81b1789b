* baseline holder
.subckt blh vdd vss out vbl rst_n ibn vx vt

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
XPs ss rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts the slew current in reset
XP2 sb pb ss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/50 of the reference
XPb1 hold a1 sb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XPb2 b2 a2 sb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair with XPb1
XNb2 b2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, long for match
XNb1 hold b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair with XNb2
XCh hz vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85 $ 20 pF, 5 mV/us at 100 nA
XRh hold hz vss sky130_fd_pr__res_high_po w=0.35 l=39.1 $ 40 kOhm, loop zero near 200 kHz

* reset clamp to mid range
XRm1 vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=693.2 $ 690 kOhm, tap at 0.31 vdd, the usual held level
XRm2 vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=310.9 $ 310 kOhm
XNr hold rb vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch
XPr hold rp vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp switch

* hold buffer
XP3 sh pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA tail, sinks the attenuator current
XPh1 h1 hold sh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gates only on the hold node
XPh2 hb hb sh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair with XPh1
XNh1 h1 h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XNh2 hb h1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair with XNh1

* attenuator, vx = 0.525 vdd + 0.24 hb
XR1 hb vxa vss sky130_fd_pr__res_high_po w=0.35 l=418.2 $ 417 kOhm, weight 0.24, 100 kOhm source
XR2 vdd vxa vss sky130_fd_pr__res_high_po w=0.35 l=190.7 $ 191 kOhm, weight 0.525
XR3 vxa vss vss sky130_fd_pr__res_high_po w=0.35 l=427.1 $ 426 kOhm, weight 0.235
XCf vxa vss sky130_fd_pr__cap_mim_m3_1 w=44.45 l=44.45 $ 4 pF, 400 kHz noise filter

* attenuator of the test reference, a copy of the one above
* the test buffer's input kicks its own tap when the driver's divider switch closes; on a shared tap that kick reached out six times over
XR4 hb vta vss sky130_fd_pr__res_high_po w=0.35 l=418.2 $ as XR1
XR5 vdd vta vss sky130_fd_pr__res_high_po w=0.35 l=190.7 $ as XR2
XR6 vta vss vss sky130_fd_pr__res_high_po w=0.35 l=427.1 $ as XR3
XCft vta vss sky130_fd_pr__cap_mim_m3_1 w=44.45 l=44.45 $ as XCf

* output stage reference buffer
XRn ibn bn vss sky130_fd_pr__res_high_po w=0.35 l=200.2 $ noise filter of the buffer bias
XCn bn vss sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45 $ 2 pF, 400 kHz
XN2 tv bn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA tail
XNv1 v1 vxa tv vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ gm/id near 19.5, its noise reaches out times 6
XNv2 v2 vx tv vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ pair with XNv1
XPv2 v2 v2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ mirror, wide for headroom at slow_cold
XPv1 v1 v2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair with XPv2
XPvo vx v1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ sources the divider current, up to 31 uA; at 24 um the op did not converge at slow_cold
XNvo vx bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA sink, takes back the divider current at the top of a pulse
XCv vc v1 sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45 $ 2 pF miller, clear of the mirror pole
XRv vx vc vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ 3 kOhm zero

* test driver reference buffer, the same at a third of the current
XN3 ts bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail
XNt1 t1 vta ts vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ noise reaches test_out only
XNt2 t2 vt ts vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pair with XNt1
XPt2 t2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ mirror
XPt1 t1 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ pair with XPt2
XPto vt t1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XPvo
XNto vt bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA sink
XCt tc t1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF miller
XRt vt tc vss sky130_fd_pr__res_high_po w=0.35 l=2.1 $ 3 kOhm zero

Cw_hold hold vss 10f $ wire estimate
Cw_vx vx vss 30f $ wire estimate
Cw_vt vt vss 30f $ wire estimate
Cw_vxa vxa vss 10f $ wire estimate
Cw_vta vta vss 10f $ wire estimate
.ends blh
