Dinrex regulation at 100 uA
.param trim_code = 16
.include settled.inc

* Load
iload vdd 0 100u
.csparam amp_set = {amp}

.control
save vdd vdd_ctl tankp tankn openp openn xdut.wake xdut.vcon xdut.r144 xdut.r36 xdut.r18
+ vpin_p#branch vpin_n#branch vsense_p#branch vsense_n#branch vctl#branch vclk#branch
tran 50p 1.56u 0 50p
wrdata regulate_wave.txt v(vdd) v(xdut.wake) v(xdut.vcon)

* Check the window is settled and at one rate
* The presets start the loop near its settled state, so about three loop time
* constants (128 RF cycles) are left before the window. The window and its
* halves hold whole selector periods at every rate.
meas tran vdd_first avg v(vdd) from=0.88889u to=1.22222u
meas tran vdd_second avg v(vdd) from=1.22222u to=1.55556u
let drift_mv = 1000*abs(vdd_second - vdd_first)
meas tran r144_min min v(xdut.r144) from=0.88889u to=1.55556u
meas tran r144_max max v(xdut.r144) from=0.88889u to=1.55556u
meas tran r36_min min v(xdut.r36) from=0.88889u to=1.55556u
meas tran r36_max max v(xdut.r36) from=0.88889u to=1.55556u
meas tran r18_min min v(xdut.r18) from=0.88889u to=1.55556u
meas tran r18_max max v(xdut.r18) from=0.88889u to=1.55556u
let swing = vecmax(r144_max - r144_min) + vecmax(r36_max - r36_min) + vecmax(r18_max - r18_min)
meas tran vrail avg v(vdd) from=0.88889u to=1.55556u
let rate_changed = swing gt 0.5*vrail
let unsettled = drift_mv gt 1

* Output
meas tran vdd_min min v(vdd) from=0.88889u to=1.55556u
meas tran vdd_max max v(vdd) from=0.88889u to=1.55556u
let error_mv = 1000*abs(vrail - 1.0)
let ripple_mv = 1000*(vdd_max - vdd_min)

* Power drawn from the tank, and control power including the clock input
let p_tank = v(tankp)*(i(vpin_p) + i(vsense_p)) + v(tankn)*(i(vpin_n) + i(vsense_n))
let p_sense = v(tankp)*i(vsense_p) + v(tankn)*i(vsense_n)
let p_ctl = v(vdd)*i(vctl)
* A clock buffer on the rail would draw the pin's charge at the rail voltage.
* The ideal source takes most of that energy back on its falling ramp, so only
* the charge it delivers is counted.
let i_clock = -i(vclk)
let p_clock = v(vdd)*i_clock*(i_clock gt 0)
meas tran p_tank_avg avg p_tank from=0.88889u to=1.55556u
meas tran p_sense_avg avg p_sense from=0.88889u to=1.55556u
meas tran p_ctl_avg avg p_ctl from=0.88889u to=1.55556u
meas tran p_clock_avg avg p_clock from=0.88889u to=1.55556u
let p_load = 100e-6*vrail
let pce_pct = 100*p_load/p_tank_avg
let clock_uw = 1e6*p_clock_avg
let control_uw = 1e6*(p_ctl_avg + p_sense_avg + p_clock_avg)

* RF levels and pulse rate
meas tran rf_peak_v max v(tankp) from=0.88889u to=1.55556u
let open_diff = v(openp) - v(openn)
meas tran rf_open_v max open_diff from=1.45556u to=1.55556u
let rf_open_error_pct = 100*abs(rf_open_v/amp_set - 1)
meas tran wake_avg avg v(xdut.wake) from=0.88889u to=1.55556u
meas tran vcon_v avg v(xdut.vcon) from=1.22222u to=1.55556u
let rate_mhz = 144*wake_avg/vrail

* The open amplitude does not depend on the rectifier, so it is always printed
print rf_open_v rf_open_error_pct vcon_v
echo "window drift $&drift_mv mV, rate bits swing $&swing V"
if rate_changed
  echo "regulate: the pulse rate changed inside the window, so no figure is printed"
else
  if unsettled
    echo "regulate: the rail moved between the window's halves, so no figure is printed"
  else
    print error_mv ripple_mv pce_pct control_uw clock_uw rf_peak_v rate_mhz
  end
end
.endc
.end
