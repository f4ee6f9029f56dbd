* Dinrex delay latch

.subckt delay_latch rf trip rfo gate wake vcon armed full long vdd vss

* VCON ramp
* Precharged in the low half-cycle, mostly through an nMOS gated by the
* opposite node, which is high there. It discharges under VCON from the moment
* the node passes an nMOS threshold, ahead of the trip, so a high VCON can end
* the pulse before it starts. It runs only while armed, so it stops where the
* pulse ended.
XMvpre vramp trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvpren vdd rfo vramp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvgo vramp rf vgo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvarm vgo armed vtail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstarve vtail vcon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCramp vramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* VCON end
* The snap device pulls the ramp down once done starts to rise, which makes
* the detector switch cleanly. It acts only while trip is high.
XMdonep done vramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdonen done vramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsnap vramp done snap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsnapgo snap trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cap ramp
* Charged from trip through about 55 kOhm, so the cap follows the RC more than
* the device corner. Sized so that the switch opens before the node falls
* back through the rail at ss, 0 C and 1.3 V.
XRcap trip cramp vss sky130_fd_pr__res_high_po w=0.35 l=60
XCcap cramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XMcreset cramp rfo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* armed
* wake is sampled onto armed while the node is low, through an nMOS gated by
* the opposite node with up to 1.6 V, which brings armed to about 0.6 V within
* a few hundred picoseconds even at ss and 0 C. A pMOS pair gated by the
* inverse of wake and by trip finishes the level before the trip. The pair is
* gated by trip rather than by the node, so it never fights the end devices
* while they still hold armed low. Once armed, the pulse runs to one of its
* two ends even if wake falls. A local copy of wake feeds the sampling device,
* because armed's charge would otherwise pull the selector's wake node down.
XMwaken wake_b wake vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwakep wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwakebn wake_buf wake_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwakebp wake_buf wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsample wake_buf rfo armed vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMarm1 arm1 wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMarm2 armed trip arm1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* end at the first of VCON and the cap
XMendv armed done vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMendc armed cramp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* end seen, for the flags
XMendn ended armed vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMendp ended armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* flag inputs
XMvokn vok done vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvokp vok done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* full: the cap ended the pulse
* Set after a pulse that conducted while the VCON ramp, frozen at the end,
* had not fired. Cleared at the next trip of an armed cycle, including one
* whose pulse VCON ended before the trip.
XMfs1 full_b lramp fs1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfs2 fs1 vok fs2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfs3 fs2 ended vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfc1 full trip fc1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfc2 fc1 armed fc2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfc4 fc1 done fc2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfc3 fc2 lramp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfkn full full_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfkp full full_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfbn full_b full vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfbp full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* on-time ramp
* Charged from trip only while the switch gate is low, so it measures how long
* the switch conducted.
XMlon lon gate trip trip sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRlong lon lramp vss sky130_fd_pr__res_high_po w=0.35 l=45
XClong lramp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XMlreset lramp rfo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlbn lramp_b lramp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlbp lramp_b lramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* long: the switch conducted for more than about 40 % of the cap
XMls1 long_b lramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc1 long trip lc1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlc2 lc1 armed lc2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc4 lc1 done lc2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlc3 lc2 lramp_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlkn long long_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlkp long long_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlbkn long_b long vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlbkp long_b long vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends delay_latch
