* Dinrex window timer

.param w_ramp = 1.5 l_ramp = 0.6
.param w_cal = 2.2 l_cal = 2.2
.param w_up = 1 l_up = 1.6
.param w_dn = 1 l_dn = 1.5
.param w_mark = 1 l_mark = 1.1
.param l_fast = 8 l_slow = 0.15
.param w_pre = 6

.subckt window_timer clk started wend_up wend_dn mark_up vdd vss

* clock phases
XMc1n clk_b clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMc2n clk_bb clk_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc2p clk_bb clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* precharge pulses
* Each pulse starts on a rising pMOS edge (clk_bb after clk's rise, clk_b after
* its fall), so both halves see the same kind of edge.
Xpu clk_bb pre_up_b vdd vss window_pulse
Xpd clk_b pre_dn_b vdd vss window_pulse

* calibration ramp
Xcal pre_up_b vtime cal_fired cal_first vdd vss window_ramp w_mim={w_cal} l_mim={l_cal}
XLcal vss cal_fired vss vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.2 ps=13.2

* end and mark ramps
Xup pre_up_b vtime wend_up up_first vdd vss window_ramp w_mim={w_up} l_mim={l_up}
Xmk pre_up_b vtime mark_up mark_first vdd vss window_ramp w_mim={w_mark} l_mim={l_mark}
Xdn pre_dn_b vtime wend_dn dn_first vdd vss window_ramp w_mim={w_dn} l_mim={l_dn}

* match the fast pump's gate on the calibration detector's first stage
XMfu vss up_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfm vss mark_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfd vss dn_first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fast pump, clk and fired
* cal_first also gates it, so the old fired state does not pump during the
* reset that follows clk's rise.
XMf1 vtime cal_fired fast1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf2 fast1 cal_first fast2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf3 fast2 clk fast3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf4 fast3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l_fast} ad=0.12 as=0.12 pd=1.42 ps=1.42

* slow pump, neither clk nor fired
XMs1 vtime cal_fired slow1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 slow1 clk slow2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 slow2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={l_slow} ad=0.12 as=0.12 pd=1.42 ps=1.42

* vtime at the rail until started
XMhold vtime started vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XChold vtime vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends window_timer

* precharge pulse, low from start's rise for one inverter delay
.subckt window_pulse start pre_b vdd vss
XM1n pulse1 start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1p pulse1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCd pulse1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XMn1 pre_b start nand1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 nand1 pulse1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpa pre_b start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb pre_b pulse1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends window_pulse

* one ramp: precharged by the pulse, discharged under vtime, and detected
.subckt window_ramp pre_b vtime fired first vdd vss w_mim=1 l_mim=1
* wide, because a pfet_01v8 at ss and 0 C gives about 5 uA/um
XMpre ramp pre_b vdd vdd sky130_fd_pr__pfet_01v8 w={w_pre} l=0.15 ad={0.29*w_pre} as={0.29*w_pre} pd={2*w_pre+0.58} ps={2*w_pre+0.58}
* The discharge waits for the precharge to end, so the two never fight.
XMg ramp pre_b sink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr sink vtime vss vss sky130_fd_pr__nfet_01v8 w={w_ramp} l={l_ramp} ad={0.29*w_ramp} as={0.29*w_ramp} pd={2*w_ramp+0.58} ps={2*w_ramp+0.58}
XCr ramp vss sky130_fd_pr__cap_mim_m3_1 w={w_mim} l={l_mim}

* detector
* The first stage crowbars only while the ramp crosses. The output rises on
* a wide pMOS, because at ss and 0 C a rising edge into the load is slow.
XMd1n first ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p first ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMd2n second first vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMd2p second first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3n fired second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3p fired second vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends window_ramp
