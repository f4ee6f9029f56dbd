* PWM error amplifier

.subckt ota inp inn out started vdd vss

* Tail bias from a poly resistor into a diode, mirrored 1:2 (1 uA)
XRB vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=830
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair deep in weak inversion, long for output resistance; sen on the mirror side
XM1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror load. A pfet_01v8 longer than 0.2 um has too high a threshold to keep
* the pair saturated at 0.97 V, and a shorter one loses output resistance, so
* eight narrow fingers of 0.2 um are used.
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compensation: pole at the output, zero near a fifth of crossover
XRC out comp vss sky130_fd_pr__res_high_po w=0.35 l=800
XCC comp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Hold at the rail during start-up
* While the rail is low the divider reads below vref and the output sits at
* its floor, and from there it slews at about 1 V/us, so the main switches ran
* at full width after the hand-over and carried the rail to 1.13 V at ss, 0 C
* and 1.6 V. Both the output and the compensation node are held at the rail
* until started rises.
XMhold_out out started vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold_comp comp started vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Wiring to both latches
COUT out vss 10f

.ends ota
