Dinrex rate step-down from 144 MHz at 100 uA
.param trim_code = 16
.include settled.inc

* 144 MHz with no long pulse seen yet
.param preset_r144 = 1 preset_r36 = 0 preset_r18 = 0 preset_seen = 0

* Load
iload vdd 0 100u

.control
save vdd xdut.vcon xdut.r144 xdut.r36 xdut.r18
tran 50p 3u 0 50p

* Rate at the end, and the first change of rate
meas tran r144_end avg v(xdut.r144) from=2.9u to=3u
meas tran r36_end avg v(xdut.r36) from=2.9u to=3u
meas tran r18_end avg v(xdut.r18) from=2.9u to=3u
meas tran vrail avg v(vdd) from=2u to=3u
meas tran vdd_min min v(vdd) from=0.1u to=3u
meas tran vdd_max max v(vdd) from=0.1u to=3u
let final_rate_mhz = (144*r144_end + 36*r36_end + 18*r18_end)/vrail
let rail_v = vrail
let excursion_mv = 1000*(vdd_max - vdd_min)
print final_rate_mhz rail_v excursion_mv
.endc
.end
