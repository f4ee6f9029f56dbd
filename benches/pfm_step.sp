Dinrex load step from 8 to 80 uA at 18 MHz
.param trim_code = 16
.include settled.inc

* 18 MHz at 8 uA, VCON near the short end of its range
.param preset_vcon = 0.8
.param preset_r144 = 0 preset_r36 = 0 preset_r18 = 1 preset_seen = 1

* Load, 8 uA stepping to 80 uA at 1.5 us with a 10 ns edge
iload vdd 0 pwl(0 8u 1.5u 8u 1.51u 80u)

.control
save vdd xdut.vcon xdut.r144 xdut.r36 xdut.r18
tran 50p 3.5u 0 50p

* Rail before and after the step, and the rate reached
meas tran vdd_before avg v(vdd) from=1u to=1.5u
meas tran vdd_min min v(vdd) from=1.5u to=3.5u
meas tran vdd_after avg v(vdd) from=3u to=3.5u
meas tran r144_end avg v(xdut.r144) from=3.4u to=3.5u
meas tran r36_end avg v(xdut.r36) from=3.4u to=3.5u
meas tran r18_end avg v(xdut.r18) from=3.4u to=3.5u
meas tran r18_before avg v(xdut.r18) from=1.4u to=1.5u
let deviation_mv = 1000*(vdd_before - vdd_min)
let final_rate_mhz = (144*r144_end + 36*r36_end + 18*r18_end)/vdd_after
let rate_before_mhz = 18*r18_before/vdd_before
let rail_before_v = vdd_before
let rail_after_v = vdd_after
print rate_before_mhz final_rate_mhz deviation_mv rail_before_v rail_after_v
.endc
.end
