* Sense divider with 5-bit trim

.subckt sense_divider vdd sen t0 t1 t2 t3 t4 vss

* Trim segments at the vdd end, binary from a 3.5 kOhm LSB. A high trim bit
* turns its pMOS off and puts the segment in the upper leg, so vdd rises
* 7.0 mV a code. Lengths allow for the 0.3 kOhm contact head.
XR0 vdd n1 vss sky130_fd_pr__res_high_po w=1 l=9.6
XR1 n1 n2 vss sky130_fd_pr__res_high_po w=1 l=20.37
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=1 l=41.91
XR3 n3 n4 vss sky130_fd_pr__res_high_po w=1 l=84.98
XR4 n4 n5 vss sky130_fd_pr__res_high_po w=1 l=171.14

* Segment shorts. Their on resistance adds to the upper leg, so each is sized
* for about 0.3 kOhm at ss and 0 C, where the drive is 0.2 V over threshold.
XS0 vdd t0 n1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS1 n1 t1 n2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 n2 t2 n3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 n3 t3 n4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4 n4 t4 n5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Fixed legs, 144 kOhm above sen and 320 kOhm below. The lower leg is 20 kOhm
* over the 300 kOhm of an ideal 0.6 ratio, which cancels the OTA's
* systematic offset at the typical VCON, so code 16 sets 1.0 V.
XRTOP n5 sen vss sky130_fd_pr__res_high_po w=1 l=441.9
XRBOT sen vss vss sky130_fd_pr__res_high_po w=1 l=983.4

* Wiring
CSEN sen vss 5f

.ends sense_divider
