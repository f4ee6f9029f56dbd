* Dinrex delay latch

.subckt delay_latch rf rfo trip wake vcon wend armed vend vdd vss

* local wake buffer
XMwaken wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwakep wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbufn wake_buf wake_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufp wake_buf wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* invert the opposite node from the tank
XMopn arm_g rfo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMopp arm_g rfo rf rf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arm in the low half-cycle, hold low while idle
XMsample wake_buf rfo armed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarm armed arm_g wake_buf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMidle armed wake_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCON ramp
* The stack is gated by wake_buf rather than armed, which keeps its gate off
* armed and costs nothing in a cycle at a steady rate. At L = 0.25 um the
* starving device carries what it does at 0.5 um, for half the channel charge.
XMpre vramp rf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstarve vramp vcon rtop vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrgo rtop rf rwake vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrwake rwake wake_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detect the ramp from the node
* vend is pulled up from the node, so its edge costs the rail nothing and
* strengthens as the node rises. At 1.6 V the node is more than a threshold
* above the precharged ramp, so detn must hold vend down, and snap is a
* regular nMOS that ignores the few hundred mV that det then leaks onto vend.
XMdet vend vramp rf rf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdetn vend vramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnap vramp vend rtop vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* end at the first of VCON and the window
XMendgo armed rf endtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMendv endtop vend vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMendw endtop wend vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold armed low until the trip resets
* The gate driver pulls the gate down while trip and armed are both high, so
* this stack keeps the low half-cycle safe if arming ever beats the reset.
XMlock armed trip lock vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlockr lock rfo vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends delay_latch
