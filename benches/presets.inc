* Presets for whole-circuit runs
* settled.inc defines preset_vdd, preset_vcon and the selector state
* (preset_r144, preset_r36, preset_r18 and preset_seen), then includes this file.

* rail, VCON and the compensation node
.ic v(vdd)={preset_vdd} v(xdut.vcon)={preset_vcon} v(xdut.xota.comp)={preset_vcon}

* start-up path latched off, as it is once the rail has started, and the
* window timer locked
.ic v(xdut.started)={preset_vdd} v(xdut.started_dn)={preset_vdd} v(xdut.xtimer.vtime)={preset_vtime}
.ic v(xdut.xsw_up.enable)=0 v(xdut.xsw_dn.enable)=0

* Selector with its counter at zero, just before a clk rising edge. Only the
* closed latches of the divider are set, because an open master follows its
* input. Wake is high at a rate whose cycle starts here.
.ic v(xdut.xpfm.c0)=0 v(xdut.xpfm.xc0.m1)=0
.ic v(xdut.xpfm.c1)=0 v(xdut.xpfm.xc1.m1)=0
.ic v(xdut.xpfm.c2)=0 v(xdut.xpfm.xc2.m1)=0
.ic v(xdut.xpfm.c3)=0 v(xdut.xpfm.xc3.m1)=0
.ic v(xdut.xpfm.c4)=0 v(xdut.xpfm.xc4.m1)=0
.ic v(xdut.xpfm.c5)=0 v(xdut.xpfm.xc5.m1)=0
.ic v(xdut.xpfm.c6)=0 v(xdut.xpfm.xc6.m1)=0
.ic v(xdut.r144)={preset_vdd*preset_r144} v(xdut.xpfm.n36)={preset_vdd*(1 - preset_r36)} v(xdut.xpfm.n18)={preset_vdd*(1 - preset_r18)}
.ic v(xdut.xpfm.seen)={preset_vdd*preset_seen} v(xdut.wake)={preset_vdd*preset_r144}
