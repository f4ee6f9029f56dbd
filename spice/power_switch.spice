* Dinrex power switch

.subckt power_switch rf rfo gate vmax out started vdd vss

* switch rf to out
* 140 um carries about 2.7 pC at tt and 1.45 V and 0.89 pC at ss, 0 C and
* 1.3 V with the pulse ended 1.8 ns after the zero crossing, and 168 um opens
* late at ss. L is 0.16 um because at 0.15 um the held-off channels leaked
* about 500 nA at ff and 70 C.
XMswitch rf gate out vmax sky130_fd_pr__pfet_01v8 w=7 l=0.16 m=20 mult=20 ad=2.03 as=2.03 pd=14.58 ps=14.58

* clamp the opposite node
XMclamp rfo rf vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* select vmax
* The rf side is gated from the rail. A gate one threshold below the rail
* drained vmax into rf whenever vmax stood above the rail, and the rail paid it
* back through the rail side, about 10 uA a port with no cycle armed.
XMselrf vmax vdd rf vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMselvdd vmax rf vdd vmax sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tie vmax to rf through the pulse
* The boost gate follows the switch gate through about 5 kohm, so vmax stays
* on rf until the switch gate is up and the gate's charge at turn-off comes
* from the tank. vmax then needs no capacitor, which pumped tank charge into
* the rail at 1.6 V. A longer resistor holds the boost on into the node's fall
* at ss and 0 C.
XMboost vmax boost_gate rf vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRboost gate boost_gate vss sky130_fd_pr__res_high_po w=0.35 l=4

* start the rail
* While the rail is low, a second switch is gated from the opposite node and
* rectifies on its own. It turns off at about 0.9 V (0.74 V at ff and 70 C,
* 0.99 V at ss and 0 C) and stays off until the rail falls to about 0.5 V.
* 60 um brings the rail to the hand-over within 3 us at ss, 0 C and 1.3 V,
* where the control does not work below about 0.8 V; 20 um took over 6 us.
XMstart rf start_gate out vmax sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMstart_on start_gate enable rfo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstart_off start_gate enable vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold it off in the low half-cycle
XMstart_low start_gate rf vmax vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable from the tank
* The supply device conducts only while rf is high, so enable holds its charge
* through the low half-cycle.
XMsupply supply rfo rf vmax sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenable_p enable vdd supply vmax sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMenable_n enable started vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detect the rail
* The long nMOS is cut when enable falls, which latches the path off and
* leaves no current in the detector.
XMrail_p started vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrail_n started vdd rail_cut vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=20 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMrail_cut rail_cut enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 18 fF keeps the rail ramp from lifting started while both are weak
XCrail started vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends power_switch
