* PFM rate selector

.subckt pfm_selector clk full long wake r144 r36 r18 vdd vss

* clock input
XM1 clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock net of about 8 fF
XM2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clock net of about 8 fF
Cclkb clkb vss 2f
Cclk clk vss 2f

* divider, counting falling clock edges
* The count moves half a cycle away from the clk rising edge, so full, long
* and the rate bits are sampled where they are stable.
xc0 c0b clkb clk vss c0 c0b vdd vss dff
xc1 c1b c0b c0 vss c1 c1b vdd vss dff
xc2 c2b c1b c1 vss c2 c2b vdd vss dff
xc3 c3b c2b c2 vss c3 c3b vdd vss dff
xc4 c4b c3b c3 vss c4 c4b vdd vss dff
xc5 c5b c4b c4 vss c5 c5b vdd vss dff
xc6 c6b c5b c5 vss c6 c6b vdd vss dff

* rate clock at count 6 to 7
* Only c0 moves at this edge and c1, c2 settled cycles earlier, so the
* decode is free of ripple glitches. The next cycle is enabled at every rate,
* so a late rate bit cannot shape that cycle's wake.
XM3 rate_ckb c0 g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XM4 g1 c1 g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XM5 g2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XM6 rate_ckb c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM7 rate_ckb c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM8 rate_ckb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM9 rate_ck rate_ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clocks three flip-flops
XM10 rate_ck rate_ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ clocks three flip-flops
Crate_ck rate_ck vss 2f
Crate_ckb rate_ckb vss 2f

* check decode, counts 120 to 127
XM11 check_b c3 h1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM12 h1 c4 h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM13 h2 c5 h3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM14 h3 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM15 check_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow node
XM16 check_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow node
XM17 check_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow node
XM18 check_b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow node

* period end, clk high in count 127
* clr is decoded from c0 itself, which settles before the clk rising edge at
* ss, 0 C and 0.97 V, where rate_ck settles 1.4 ns after it. The rate register
* closes on rate_ck, two gates after c0, and the clear reaches its input five
* gates after the clk edge, through the slow down gate: 3.6 ns after rate_ck at
* ff, 70 C and 4.5 ns at ss, 0 C. c0 falls at count 0 before the next rising
* edge, so the clear does not open again.
XM21 check check_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, settled cycles before use
XM22 check check_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM23 p126_b c1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, counts 126 and 127, settled a cycle before use
XM26 p1 c2 p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM27 p2 check vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM28 p126_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM128 p126_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM129 p126_b check vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM130 p126 p126_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM131 p126 p126_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM132 clr_b clk t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series, clk arrives last and sits at the output
XM133 t1 c0 t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XM134 t2 p126 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XM135 clr_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, ends the clear at the clk fall
XM136 clr_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds clr_b in count 126
XM137 clr_b p126 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds clr_b outside counts 126 and 127
XM138 clr clr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM139 clr clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four times, clr crosses half the rail 0.54 ns after the clk edge at ss, 0 C

* long seen in this period
* seen follows long while clr is high, so a flag still held from the last
* pulse carries into the new period and none is lost. clr pulls seen low
* through an nMOS at once, and seen_b then completes the latch through only
* two pMOS, because a pfet_01v8 stack is slow at ss, 0 C and 0.97 V.
XM19 seen_b long vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sets seen at any time
XM20 seen_b seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
XM24 s2 long vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ two in series lift seen_b within 1.6 ns of the clk edge at ss
XM25 seen_b seen s2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ two in series lift seen_b within 1.6 ns of the clk edge at ss
XM29 seen seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM30 seen seen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS, loses to the clear
XM140 seen clr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears seen, holds it at 65 mV against XM30 with long high at ff, 70 C

* step conditions
XM31 full_b full vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM32 full_b full vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM33 down check_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM34 down seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM35 d1 check_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM36 down seen d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM37 down_b down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM38 down_b down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* illegal state at a check
XM39 fix check_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM40 fix r144 f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM41 f1 n36 f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM42 f2 n18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM43 fix n144 f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM44 f3 r36 f4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM45 f4 n18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM46 f3 n36 f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM47 f5 r18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM48 f6 check_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM49 f7 r144 f6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM50 f7 n36 f6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM51 f7 n18 f6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM52 fix n144 f7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM53 f8 r36 f7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM54 f8 n18 f7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM55 fix n36 f8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM56 fix r18 f8 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM57 fix_b fix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM58 fix_b fix vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* next r144
XM59 a_next fix_b a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM60 a1 full_b a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM61 a1 n36 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM62 a2 down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM63 a2 n144 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM64 a_next fix_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM65 a_next full_b a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM66 a3 n36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM67 a_next down a4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM68 a4 n144 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* next r36, stored inverted
XM69 n36_next fix_b b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM70 b1 full b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM71 b2 r18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM72 b1 down b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM73 b3 r144 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM74 b1 full_b b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM75 b4 down_b b5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM76 b5 r36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM77 n36_next fix_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM78 b6 full vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM79 b6 r18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM80 b7 down b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM81 b7 r144 b6 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM82 n36_next full_b b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM83 n36_next down_b b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM84 n36_next r36 b7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* next r18, stored inverted
XM85 n18_next fix_b e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM86 e1 full_b e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM87 e2 r18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM88 e2 down e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM89 e3 r36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM90 n18_next fix_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM91 n18_next full_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM92 e4 r18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM93 n18_next down e4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM94 n18_next r36 e4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* rate register, set to 144 MHz by the rail detector
xr144 a_next rate_ck rate_ckb por r144 n144 vdd vss dff
xr36 n36_next rate_ck rate_ckb por n36 r36 vdd vss dff
xr18 n18_next rate_ck rate_ckb por n18 r18 vdd vss dff
Cpor por vss 2f

* enabled-cycle decode
* Count 7 is enabled at every rate, so r18 needs no term, and a rate change at
* the edge before it cannot reach wake. Only c0 arrives late, so it goes
* straight into the gate that drives the wake pull-up.
XM95 zone_b c1 zn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM96 zn1 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM97 zn1 r36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM98 zone_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM99 zn2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM100 zone_b r36 zn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM101 zone zone_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM102 zone zone_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS

* wake stage, open while clk is high
* One gate and one wide pMOS lie between the clk pin and wake, to keep the
* rising edge short with 10 fF of comparator inputs.
XM103 wake_g clk wake_g1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall at the clk edge
XM104 wake_g1 r144 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast fall at the clk edge
XM105 wake_g1 c0 wake_g2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, fast fall at the clk edge
XM106 wake_g2 zone vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, fast fall at the clk edge
XM107 wake_g clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice, weak pMOS
XM108 wake_g3 r144 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ restores wake_g quickly in a skipped cycle
XM109 wake_g c0 wake_g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ restores wake_g quickly in a skipped cycle
XM110 wake_g zone wake_g3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ restores wake_g quickly in a skipped cycle
XM111 wake wake_g vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, as a pMOS has about 0.2 V of overdrive at ss
* The pull-down and the keeper's nMOS are cut while the rail is low, so that
* the rail force wins at any supply.
XM112 wake clk wake_d1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four in series, wake falls within 0.5 ns at ss
XM113 wake_d1 n144 wake_d2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four in series, wake falls within 0.5 ns at ss
XM114 wake_d2 c0b wake_d3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four in series, wake falls within 0.5 ns at ss
XM115 wake_d2 zone_b wake_d3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four in series, wake falls within 0.5 ns at ss
XM116 wake_d3 rail_ok vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ off while the rail is low, with the keeper pull-down
XM117 wake rail_ok vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds wake high while the rail is low
XM118 wake_b wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM119 wake_b wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM120 wake wake_b wake_d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, loses to the stage
XM121 wake wake_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, loses to the stage
Cwake_g wake_g vss 2f

* rail detector
* rail_ok rises once the wide pMOS beats the long nMOS stack. The crossing
* follows the pMOS threshold, which also limits the flip-flops at low supply.
* While por is high it bypasses half the stack, which lifts the rising
* threshold by about 50 mV.
XM122 rail_ok vss vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.3 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ sets the threshold, 0.73 V at tt
XM123 rail_ok vdd rail_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, 0.33 uA at 1 V
XM124 rail_mid vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, 0.33 uA at 1 V
XM125 rail_mid por vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis, holds rail_ok low on a fast ramp
XM126 por rail_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM127 por rail_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four gates
* The wide pMOS drain couples rail_ok to vdd, and this cap keeps rail_ok low
* on a fast ramp.
XC1 rail_ok vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF

.ends pfm_selector

* Presets for a run that starts at 36 MHz with the count at zero
* Start with clk low, before its first rising edge, and the rail above 0.9 V.
* Every master latch of the divider is closed there, so it is set too.
*   .ic v(xpfm.c0)=0 v(xpfm.c1)=0 v(xpfm.c2)=0 v(xpfm.c3)=0
*   .ic v(xpfm.c4)=0 v(xpfm.c5)=0 v(xpfm.c6)=0
*   .ic v(xpfm.xc0.m1)=0 v(xpfm.xc1.m1)=0 v(xpfm.xc2.m1)=0 v(xpfm.xc3.m1)=0
*   .ic v(xpfm.xc4.m1)=0 v(xpfm.xc5.m1)=0 v(xpfm.xc6.m1)=0
*   .ic v(r144)=0 v(xpfm.n36)=0 v(xpfm.n18)={vdd}
*   .ic v(xpfm.seen)={vdd} v(wake)=0
* seen at vdd counts a long pulse as already seen, so the first check (cycle
* 126) cannot step down before the loop has produced pulses. The first enabled
* cycle is cycle 3.
