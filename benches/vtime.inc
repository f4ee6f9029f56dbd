* Locked window timer at each corner

* vtime where the calibration ramp fires at half the RF period
* The corner is found from vdd, as in settled.inc, because numparam does not
* know the temperature.
.param vtime_tt = 0.9 vtime_slow = 0.9 vtime_fast = 0.9
.param preset_vtime = {vdd < 0.985 ? vtime_slow : vdd > 1.015 ? vtime_fast : vtime_tt}
