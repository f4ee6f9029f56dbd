* Dinrex window timer

.param wp_line = 0.42 w_starve = 1.68 l_starve = 0.5 wp_tap = 0.42 wp_out = 3 l_dn = 1 l_up = 0.3

.subckt window_timer clk started wend_up wend_dn mark_up vdd vss

* clock buffer
XMi1n clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n line0 clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p line0 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* delay line
* Only the pull-downs are starved, so a rising and a falling clock edge both
* pass four starved falls and four plain rises.
Xs1 line0 line1 vtime vdd vss window_stage
Xs2 line1 line2 vtime vdd vss window_stage
Xs3 line2 line3 vtime vdd vss window_stage
Xs4 line3 line4 vtime vdd vss window_stage
Xs5 line4 line5 vtime vdd vss window_stage
Xs6 line5 line6 vtime vdd vss window_stage
Xs7 line6 line7 vtime vdd vss window_stage
Xs8 line7 line8 vtime vdd vss window_stage

* pad the untapped stages to a tap's load
Xd1 line1 vdd vss window_pad
Xd2 line2 vdd vss window_pad
Xd5 line5 vdd vss window_pad
Xd6 line6 vdd vss window_pad
Xd7 line7 vdd vss window_pad

* window ends
Xa4 line4 tap4_b vdd vss window_tap
XMbun wend_up tap4_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbup wend_up tap4_b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15 ad={0.29*wp_out} as={0.29*wp_out} pd={2*wp_out+0.58} ps={2*wp_out+0.58}
XMcdn tap4_c tap4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcdp tap4_c tap4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbdn wend_dn tap4_c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbdp wend_dn tap4_c vdd vdd sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15 ad={0.29*wp_out} as={0.29*wp_out} pd={2*wp_out+0.58} ps={2*wp_out+0.58}

* mark
Xa3 line3 tap3_b vdd vss window_tap
XMmcn tap3_c tap3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmcp tap3_c tap3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbmn mark_up tap3_c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbmp mark_up tap3_c vdd vdd sky130_fd_pr__pfet_01v8 w={wp_out} l=0.15 ad={0.29*wp_out} as={0.29*wp_out} pd={2*wp_out+0.58} ps={2*wp_out+0.58}

* phase detector and pump
* Each pump is a series stack of its own conditions, so no gate delay opens a
* dead band. Down conducts while clk, the line's end and tap 4 are high (the
* line is fast), up while clk and the end are low and tap 4 is high (slow).
* tap 4 tells the end of clk's half from its start. At lock neither conducts.
XMdn1 vtime line8 down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn2 down1 clk down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn3 down2 tap4_c down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdn4 down3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l_dn} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup1 vtime line8 up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup2 up1 clk up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup3 up2 tap4_b up3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup4 up3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={l_up} ad=0.12 as=0.12 pd=1.42 ps=1.42

* vtime at the rail until started
XMhold vtime started vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XChold vtime vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends window_timer

* one line stage, pull-down starved by a long device in strong inversion
.subckt window_stage in out vtime vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp_line} l=0.15 ad={0.29*wp_line} as={0.29*wp_line} pd={2*wp_line+0.58} ps={2*wp_line+0.58}
XMn out in starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs starve vtime vss vss sky130_fd_pr__nfet_01v8 w={w_starve} l={l_starve} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends window_stage

* a tap inverter, the load of every stage
.subckt window_tap in out vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp_tap} l=0.15 ad={0.29*wp_tap} as={0.29*wp_tap} pd={2*wp_tap+0.58} ps={2*wp_tap+0.58}
.ends window_tap

* a tap inverter's gates, with no output
.subckt window_pad in vdd vss
XMn vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w={wp_tap} l=0.15 ad={0.29*wp_tap} as={0.29*wp_tap} pd={2*wp_tap+0.58} ps={2*wp_tap+0.58}
.ends window_pad
