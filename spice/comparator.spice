* Dinrex RF comparator

.subckt comparator rf rfo vmax trip vdd vss

* replica bias
* The replica runs at a higher current density than the sense device, so trip
* rises about as the node crosses the rail. About 1.5 uA at tt.
XMrep vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink1 vb vdd sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink2 sink1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-gate sense
* The tank node itself pulls trip up, so the rising edge needs no bias current
* and no pMOS stage on the rail. The well sits on vmax.
XMsense trip vb rf vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset while the opposite node is high
XMreset trip rfo rf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends comparator
