* Dinrex gate driver

.subckt gate_driver trip armed gate vmax vdd vss

* pull down while tripped and armed
* The driver keeps the finger ratios it had at 224 um, scaled to the 140 um
* switch.
XMon gate trip mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMarm mid armed vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull up to vmax before the trip and after the pulse
XMpx gate trip vmax vmax sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpend gate armed vmax vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lift the gate from vmax at the pulse end
* The nMOS lifts the gate by its first half volt much faster than the pMOS
* pull-up can at ss and 0 C. It takes the charge from vmax rather than the
* rail, and it cannot pull the gate down, because vmax is above the gate.
XMabn armed_b armed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMabp armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhold vmax armed_b gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends gate_driver
