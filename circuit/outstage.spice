* output stage and tristate test driver
.subckt outstage vdd vss in vx ibn en out

* enable inverters
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XMi2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMi2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* bias gate, grounded when idle
XM0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, vov near 0.15
XMbs ibn enp bs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no current
XRb bs bias vss sky130_fd_pr__res_high_po w=0.35 l=99.6 $ 100 kOhm, with XCb a 1.6 MHz noise filter
XCb bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, settles well inside the 1.6 us before the first test pulse
XMbo bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* first stage
XM5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um fingers, 30 uA
XM1 n1 in tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/id near 20 at 15 uA, large for 1/f
XM2 n2 fb tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair with XM1
XM3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, keeps n2 near 0.4 V at slow_cold
XM4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair with XM3
XM8 n1 enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds XM6 off when idle

* output devices
XM6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.4 as=2.4 pd=17.6 ps=17.6 $ 100 uA, gm near 1.3 mS
XM7 out bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=3 as=3 pd=22 ps=22 $ 10 fingers of the diode, 100 uA

* miller compensation, opened at the n1 side when idle
XCc out nc sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pF, crossover near 9 MHz, 13 ns delay
XM9 nc enp nz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near 1 kOhm at n1's level, every corner
XRz nz n1 vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 4 kOhm, balances the delay of 2 pF and of the bus

* feedback divider, gain 7
XR1 out r1 vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ 40 kOhm unit
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XR6 r5 fb vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XR7 fb nb vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ unit
XM12 nb enb vx vx sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ own well on vx, 0.9 kOhm at slow_cold; larger loads the bus

Cw_out out vss 20f $ wire estimate
Cw_n1 n1 vss 5f $ wire estimate
Cw_fb fb vss 5f $ wire estimate
Cw_nc nc vss 10f $ wire estimate with the bottom plate
.ends outstage
