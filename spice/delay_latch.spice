* Dinrex delay latch

.subckt delay_latch rf rfo trip wake vcon wend armed vend vdd vss

* local wake buffer
XMwaken wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwakep wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbufn wake_buf wake_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbufp wake_buf wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* invert the opposite node from the tank
* The node pulls the gate up in its own high half-cycle, so the arming gate
* costs the rail nothing. The pull-down is a regular nMOS, whose higher
* threshold lets the comparator reset trip before arming starts.
XMopn arm_g rfo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMopp arm_g rfo rf rf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* arm in the low half-cycle, hold low while idle
XMsample wake_buf rfo armed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMarm armed arm_g wake_buf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMidle armed wake_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCON ramp
* Precharged while the node is below the rail by more than a pMOS threshold,
* and discharged under VCON once the node passes an nMOS threshold, so the
* ramp starts ahead of the trip. The two overlap only between the thresholds,
* where the starving device limits the current. The starving device sits on
* top, so the stack's inner nodes cannot share charge with the ramp.
XMpre vramp rf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstarve vramp vcon rtop vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrarm rtop armed rgo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrgo rgo rf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detect the ramp
* The snap device finishes the ramp once vend starts to rise. It runs through
* the armed device, so it is off before the precharge turns on.
XMdet vend vramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsnap vramp vend rtop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset once the ramp is precharged
* The reset waits for the ramp's own nMOS, so it never fights the pull-up.
XMrst vend rfo rst vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstr rst vramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* end at the first of VCON and the window
XMendgo armed rf endtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMendv endtop vend vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMendw endtop wend vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends delay_latch
