* Dinrex power switch

.subckt power_switch rf rfo gate vmax vdd vss

* switch rf to vdd
* 4 fingers of 5 um, about 240 ohm at 1.45 V. At 144 MHz a narrower switch
* stretches the 100 uA pulse past the 0.5 ns empty threshold for the same
* conduction loss, and halves the gate energy.
XMswitch rf gate vdd vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clamp the opposite node
* 40 um lvt holds rfo within 55 mV at the 2 mA return current
XMclamp rfo rf vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* select vmax
* The rf side is gated from a diode at vdd less one threshold, so it conducts once rf passes vdd.
* A plain vdd gate lets vmax trail rf by a threshold (0.6 V), and the off switch then leaks.
* 20 um refills vmax while the off gate charges from it.
XMselrf vmax bias rf vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Tie vmax to rf while the switch conducts. Its gate is the switch gate, so it
* holds vmax up while the driver's last stage charges the gate at turn-off, and
* it is off whenever the switch is off.
XMboost vmax gate rf vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 um returns vmax to vdd in the low half-cycle
XMselvdd vmax rf vdd vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias the rf selector
* The diode matches the rf selector, so the selector carries only the sink current (0.3 uA)
* back into rf while rf sits near 0 V.
XMbias bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four long devices in series sink about 0.3 uA
XMsink1 bias vdd sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink2 sink1 vdd sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink3 sink2 vdd sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink4 sink3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 300 fF keeps rf from pumping the bias through the selector gate
XCbias bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=10

* hold the gate low with no supply
* four 310 um segments of high_po make about 1.2 MOhm
XRgate1 gate gate_r1 vss sky130_fd_pr__res_high_po w=0.35 l=310
XRgate2 gate_r1 gate_r2 vss sky130_fd_pr__res_high_po w=0.35 l=310
XRgate3 gate_r2 gate_r3 vss sky130_fd_pr__res_high_po w=0.35 l=310
XRgate4 gate_r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=310

* wire loads
Cgate_wire gate vss 10f
Cvmax_wire vmax vss 5f
Crf_wire rf vss 10f

.ends power_switch
