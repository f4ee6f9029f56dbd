* Whole circuit at 100 uA from the model's operating point

.param trim_code = 16
.include {root}/benches/settled.inc
.param preset_vdd = {rail}
.param preset_vcon = {vcon}
iload vdd 0 100u

.control
set num_threads=1
save vdd
tran 50p {stop} 0 50p
meas tran vdd_first avg v(vdd) from={start} to={middle}
meas tran vdd_second avg v(vdd) from={middle} to={stop}
meas tran rail_mean avg v(vdd) from={start} to={stop}
let drift_mv = 1000*abs(vdd_second - vdd_first)
echo "window drift $&drift_mv mV"
if drift_mv gt 1
  echo "rail unsettled"
else
  let vrail = rail_mean
  print vrail
end
.endc
