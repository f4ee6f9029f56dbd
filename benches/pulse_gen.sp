Dinrex pulse against VCON

.include rf_source.inc

.param rf_period = {1/rf_freq}
.param step = {4*rf_period}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* rail, with the up switch's channel on its own meter
vsupply vdd 0 {vdd}
vswitch out_up vdd 0

* tank and both halves, awake in every cycle
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28
xsw_up rfp rfn gate_up vmax_up out_up started_up vdd 0 power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd started_dn vdd 0 power_switch
xdrv_up trip_up armed_up gate_up vmax_up vdd 0 gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn vdd 0 gate_driver
xcmp_up rfp rfn vmax_up trip_up vdd 0 comparator
xcmp_dn rfn rfp vmax_dn trip_dn vdd 0 comparator
xlat_up rfp trip_up rfn gate_up wake vcon armed_up full long vdd 0 delay_latch
xlat_dn rfn trip_dn rfp gate_dn wake vcon armed_dn full_dn long_dn vdd 0 delay_latch
cflags full 0 5f
clong long 0 5f
vwake wake_src 0 {vdd}
rwake wake_src wake 1k

* VCON in steps of four RF cycles after two to settle: 0.50, 0.60, 0.70, 0.75, 0.80, 0.85 V
vvcon vcon_src 0 pwl(0 0.5 {2*rf_period + step} 0.5 {2*rf_period + step + 100p} 0.6
+ {2*rf_period + 2*step} 0.6 {2*rf_period + 2*step + 100p} 0.7
+ {2*rf_period + 3*step} 0.7 {2*rf_period + 3*step + 100p} 0.75
+ {2*rf_period + 4*step} 0.75 {2*rf_period + 4*step + 100p} 0.8
+ {2*rf_period + 5*step} 0.8 {2*rf_period + 5*step + 100p} 0.85)
rvcon vcon_src vcon 10k

* start-up path latched off, as it is once the rail has started
.ic v(started_up)={vdd} v(started_dn)={vdd} v(xsw_up.enable)=0 v(xsw_dn.enable)=0

.control
echo "pulse_gen: tran over six VCON steps"
let tstop = 2*rf_period + 24*rf_period
tran 10p $&tstop 0 10p
let on = v(gate_up) lt 0.3
let iswitch = i(vswitch)
let iforward = iswitch*(iswitch gt 0)

* last cycle of each step: switch-on time, charge and flags
let k = 0
let labels = vector(6)
foreach tag 050 060 070 075 080 085
  let t_a = (2 + 4*k + 3)*rf_period
  let t_b = t_a + rf_period
  meas tran on_$tag integ on from=$&t_a to=$&t_b
  meas tran q_$tag integ iforward from=$&t_a to=$&t_b
  meas tran full_$tag find v(full) at=$&t_b
  meas tran long_$tag find v(long) at=$&t_b
  let k = k + 1
end
let width_050_ns = on_050*1e9
let width_060_ns = on_060*1e9
let width_070_ns = on_070*1e9
let width_075_ns = on_075*1e9
let width_080_ns = on_080*1e9
let width_085_ns = on_085*1e9
let charge_050_pc = q_050*1e12
let charge_060_pc = q_060*1e12
let charge_070_pc = q_070*1e12
let charge_075_pc = q_075*1e12
let charge_080_pc = q_080*1e12
let charge_085_pc = q_085*1e12
let full_050_flag = full_050/vdd_level
let full_085_flag = full_085/vdd_level
let long_050_flag = long_050/vdd_level
let long_085_flag = long_085/vdd_level
print width_050_ns width_060_ns width_070_ns width_075_ns width_080_ns width_085_ns
print charge_050_pc charge_060_pc charge_070_pc charge_075_pc charge_080_pc charge_085_pc
print full_050_flag full_085_flag long_050_flag long_085_flag

* trip against the crossing in the first step
let t_c = 4*rf_period
meas tran t_cross when v(rfp)=$&vdd_level rise=1 from=$&t_c
meas tran t_trip when v(trip_up)=$&vdd_level rise=1 from=$&t_c
let trip_lag_ps = (t_trip - t_cross)*1e12
print trip_lag_ps
.endc

.end
