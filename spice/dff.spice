* Static master-slave flip-flop with set

.subckt dff d ck ckb set q qb vdd vss

* input gate, open while ck is low
XMI1 d ckb m1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, clock load
XMI2 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, weak pMOS passes the high level

* master inverter
XMI3 m2 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMI4 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, weak pMOS

* master keeper
* The pull-down is switched off while the latch is open, because the input gate
* cannot overdrive an always-on nMOS at low supply.
XMI5 m1 m2 mk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMI6 mk ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, clock load
XMI7 m1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, loses to the input gate

* slave gate, open while ck is high
XMI8 m2 ck s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, clock load
XMI9 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, weak pMOS passes the high level

* slave inverter
XMI10 q s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMI11 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, weak pMOS

* slave keeper
XMI12 s1 q sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMI13 sk ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, clock load
XMI14 s1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, loses to the slave gate

* complement output
XMI15 qb q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMI16 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, drives the next stage's clock

* set, on the slave only
* While the slave is open the master already holds the set state, because the
* next-state logic sees the forced outputs, so one device is enough.
XMI17 s1 set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ beats the slave gate from m2

.ends dff
