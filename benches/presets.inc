* Settled state at 100 uA, preset for whole-circuit DC runs

* rail, VCON and the compensation node
.param preset_vcon = 0.694
.ic v(vdd)={vdd} v(xdut.vcon)={preset_vcon} v(xdut.xota.comp)={preset_vcon}

* Selector at 144 MHz with its counter at zero, just before a clk rising edge,
* and a long pulse already seen in this check period. Only the closed
* latches of the divider are set, because an open master follows its input.
.ic v(xdut.xpfm.c0)=0 v(xdut.xpfm.xc0.m1)=0
.ic v(xdut.xpfm.c1)=0 v(xdut.xpfm.xc1.m1)=0
.ic v(xdut.xpfm.c2)=0 v(xdut.xpfm.xc2.m1)=0
.ic v(xdut.xpfm.c3)=0 v(xdut.xpfm.xc3.m1)=0
.ic v(xdut.xpfm.c4)=0 v(xdut.xpfm.xc4.m1)=0
.ic v(xdut.xpfm.c5)=0 v(xdut.xpfm.xc5.m1)=0
.ic v(xdut.xpfm.c6)=0 v(xdut.xpfm.xc6.m1)=0
.ic v(xdut.r144)={vdd} v(xdut.xpfm.n36)={vdd} v(xdut.xpfm.n18)={vdd}
.ic v(xdut.xpfm.seen)={vdd} v(xdut.wake)={vdd}
