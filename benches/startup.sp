Dinrex start-up from a discharged rail
.param trim_code = 16
.include rf_source.inc
.include ../spice/pfm_selector.spice
.include ../spice/rectifier.spice
.include whole.inc

* Load, 10 kOhm
rload vdd 0 10k

.control
save vdd xdut.wake xdut.vcon xdut.r144 xdut.r36 xdut.r18
tran 50p 6u 0 50p uic

* Final level and the last excursion outside 20 mV of it
meas tran final_v avg v(vdd) from=5.5u to=6u
meas tran rail_peak max v(vdd)
let outside = abs(v(vdd) - final_v) gt 0.02
let settle_us = 1e6*vecmax(time*outside)
echo "start-up: final rail $&final_v V, last excursion at $&settle_us us"
if settle_us gt 5.5
  echo "startup: the rail has not settled within 6 us, so no figure is printed"
else
  if abs(final_v - 1.0) gt 0.05
    echo "startup: the rail settled away from its setting, so no figure is printed"
  else
    let peak_v = rail_peak
    print settle_us peak_v
  end
end
.endc
.end
