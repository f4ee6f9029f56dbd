* Dinrex RF comparator

.subckt comparator rf wake out vdd vss

* wake inverse
XMwaken wake_b wake vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMwakep wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice, balances the edges

* Common-gate input, source on rf, gate on wake (at vdd while enabled).
* x follows rf up to about vdd less a threshold and the load then lifts it to
* vdd, so x never sees the 1.6 V peak. Its gate on wake cuts the path from rf
* in disabled cycles.
XMinput x wake rf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges x from rf within 50 ps

* load from vdd, enabled by wake
* It carries about 8 uA into rf while rf sits low in an enabled cycle.
XMload x wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sets the bias current

* hold x low while asleep
XMhold x wake_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only against leakage

* Skewed buffer. The strong first nMOS trips while rf is still about 0.5 V
* below vdd, which leads the crossing by the latch and driver delay.
XMskewn xb x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low trip point
XMskewp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMoutn out xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, falling edge is not timed
XMoutp out xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch's set input

* wiring
CX x vss 1f

.ends comparator
