* output stage and tristate test driver
.subckt outstage vdd vss in vx ibn en out

* enable inverters
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XMi2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMi2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* bias gate, faded out when idle
* a step in the driver's supply current moves the csa input with vdd, so when en falls the bias fades
* over several us and the clamps apply only once it has gone; when en rises a booster charges the line
* until the clamps' detector trips and the rest follows a short filter (near 0.16 us), aimed at a driver
* settled before the first test pulse 1.6 us later; at tt it has settled about 0.5 us after en, and at the
* fast corner the first test pulse still peaks late and low at test_out (README, How it works)
XM0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the trimmed bias, vov near 0.15
XMbs ibn enp bs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, a regular nfet barely passed the 0.83 V bias at slow_cold
XRb bs bias vss sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kOhm, near 0.16 us with XCb and the diode
XCb bias vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1 $ 8 pF, halves the step of bias when the fade chain closes
XMBo1 bias enb eb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eleven in series, near 2 MOhm; only the top one is switched, so the chain's nodes sit at vss while running instead of floating
XMBo2 eb1 vdd eb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo3 eb2 vdd eb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo4 eb3 vdd eb4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo5 eb4 vdd eb5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo6 eb5 vdd eb6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo7 eb6 vdd eb7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo8 eb7 vdd eb8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo9 eb8 vdd eb9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo10 eb9 vdd eb10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo11 eb10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series

* late clamps
XMdt dead bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the diode, holds dead low until the bias current is near 6 %
XMpu dead vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.6 uA pull-up
XMd2n live dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow input
XMd2p live dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XMd2n
XMd3n gone live vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, closes the divider switch at once
XMd3p gone live vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, opens the divider switch slowly, which keeps vt still

* wake-up: while en is high and the bias is still below the clamps' threshold, a booster charges the bias
* line and nc is held at vdd, so the compensation closes onto n1 (held at vdd by XM8) without a step
XMw1n wake enp wk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand of enp and dead, low while waking
XMw2n wk dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series
XMw1p wake enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel
XMw2p wake dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel
XMbst bias wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ booster, tens of ua into XCb until dead falls
XMpc nc wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges nc to n1's clamped level while waking

* first stage
XM5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 80 uA, eight diode units
XM1 n1 in tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/id near 17 at 40 uA, area for 1/f
XM2 n2 fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair with XM1
XM3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ density of the first cut, n2 near 0.37 V at slow_cold
XM4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair with XM3
XM8 n1 live vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds XM6 off when idle

* output devices
XM6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 60 to 70 uA beside the divider current, gm/id near 13 for the bus pole
XM7 out bias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 2 um fingers as the diode, 90 uA

* miller compensation, opened at the n1 side when idle
XCc out nc sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15 $ 1.6 pF, closed loop near 9 MHz
XM9 nc live nz vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near 0.5 kOhm at n1's level
XRz nz n1 vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 4 kOhm, balances the delay of 2 pF and of the bus

* feedback divider, gain 7
XR1 out r1 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ 4 kOhm unit
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR6 r5 ns vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR7 fb vx vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
* the divider opens below the top leg, so an idle driver leaves only R1 to R6 and one junction on the bus,
* not the input gate at fb; there the switch adds to 24 kOhm instead of 4 kOhm
* a regular pfet here had 0.87 V of gate drive against a 0.99 V threshold at sf, 1.62 V, -20 C, so its
* resistance raised the gain to 9.4 for small pulses and compressed large ones
XM12 ns gone fb fb sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=16 ad=34.8 as=39.15 pd=244.6 ps=275.2 $ low threshold, own well on fb; drains on the bus side

Cw_out out vss 20f $ wire estimate
Cw_n1 n1 vss 5f $ wire estimate
Cw_fb fb vss 5f $ wire estimate
Cw_nc nc vss 10f $ wire estimate with the bottom plate
.ends outstage
