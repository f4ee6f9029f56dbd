* Dinrex gate driver

.subckt gate_driver in gate vmax vdd vss

* invert the input
* 1.5/5 um keeps the input near 9 fF with Miller charge
XMinn inb in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drive the pull-down
* wide pMOS because its rising edge sets the turn-on delay
XMpdn pdrive inb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpdp pdrive inb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive the pull-up on vmax
* L 0.18 raises the threshold, so the pMOS stays off with vdd on its gate and vmax 0.6 V higher
XMpun pudrive inb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpup pudrive inb vmax vmax sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* sized for the 47 fF switch gate
XMoutn gate pdrive vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMoutp gate pudrive vmax vmax sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
Cinb_wire inb vss 2f

.ends gate_driver
