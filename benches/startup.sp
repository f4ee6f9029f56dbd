Dinrex start-up from a discharged rail
.param trim_code = 16
.include rf_source.inc
.include ../spice/pfm_selector.spice
.include ../spice/rectifier.spice
.include whole.inc

* Load, 10 kOhm
rload vdd 0 10k

.control
save vdd xdut.wake xdut.vcon xdut.r144 xdut.r36 xdut.r18 xdut.xsw_up.enable xdut.xsw_dn.enable

* Run to 3 us after the rail first reaches 0.97 V, 6 us at most
* A rail that never gets there runs the whole 6 us and prints no figure.
echo "startup: tran from 0 V, to 3 us after the rail reaches 0.97 V, at most 6 us"
stop when v(vdd) > 0.97
tran 50p 6u 0 50p uic
let t_rail = time[length(time) - 1]
delete all
if t_rail lt 3u
  let t_limit = t_rail + 3u
  stop when time > $&t_limit
end
if t_rail lt 5.999u
  resume
end
delete all

* Run on to 6 us while the rail still drifts
* A rail that moves by more than 2 mV over its last 0.25 us has not settled,
* however close to its level it looks.
let t_end = time[length(time) - 1]
let t_quarter = t_end - 0.25u
let t_half = t_end - 0.5u
meas tran drift_late avg v(vdd) from=$&t_quarter to=$&t_end
meas tran drift_early avg v(vdd) from=$&t_half to=$&t_quarter
let drift_mv = 1000*abs(drift_late - drift_early)
echo "startup: stopped at $&t_end s with $&drift_mv mV of drift over the last 0.25 us"
if drift_mv gt 2
  if t_end lt 5.999u
    echo "startup: the rail still drifts, so the run goes on to 6 us"
    resume
  end
end
let t_end = time[length(time) - 1]
let t_final = t_end - 0.5u
let end_us = 1e6*t_end
wrdata startup_wave.txt v(vdd) v(xdut.xsw_up.enable)

* Final level and peak
* A failed meas keeps the value it had, so each one starts from a value that
* no run can give.
let final_v = -1
let rail_peak = -1
meas tran final_v avg v(vdd) from=$&t_final to=$&t_end
meas tran rail_peak max v(vdd)

* Last excursion outside 20 mV of the final level
let outside = abs(v(vdd) - final_v) gt 0.02
let settle_us = 1e6*vecmax(time*outside)

* Last time either start-up path was enabled
let start_on = (v(xdut.xsw_up.enable) gt 0.3) + (v(xdut.xsw_dn.enable) gt 0.3)
let handover_us = 1e6*vecmax(time*(start_on gt 0))

* Report the rail each microsecond
let step = 1
while step le end_us
  let at_time = step*1e-6
  let window = (time ge at_time - 20n) & (time le at_time)
  let rail_now = vecmax(v(vdd)*window)
  let paths_now = vecmax(start_on*window)
  echo "startup: $&step us, rail $&rail_now V, $&paths_now start-up paths enabled"
  let step = step + 1
end
echo "startup: stopped at $&end_us us, final rail $&final_v V, peak $&rail_peak V, start-up path off after $&handover_us us, last excursion at $&settle_us us"

if final_v lt 0 | rail_peak lt 0
  echo "startup: no figure, the final level or the peak was not measured"
else
  if settle_us gt end_us - 0.5
    echo "startup: no figure, the rail has not settled within 20 mV by 0.5 us before the stop"
  else
    if abs(final_v - 1.0) gt 0.05
      echo "startup: no figure, the rail settled more than 50 mV away from 1.0 V"
    else
      let peak_v = rail_peak
      print settle_us peak_v
    end
  end
end
.endc
.end
