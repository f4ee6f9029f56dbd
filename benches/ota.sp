PWM error amplifier, open loop
.include ../spice/ota.spice

* supply and inputs
vsup vdd 0 {vdd}
vref vrefin 0 0.6
rref vrefin inn 10k
vin inp 0 dc 0.6 ac 1
xota inp inn out vdd vdd 0 ota

* both latches' starving gates
cload out 0 6f

.control
* find the input that puts the output mid-range
dc vin 0.55 0.65 0.05m
meas dc vin_mid when v(out)=0.675
let slope = deriv(v(out))
meas dc gain_peak max slope
let half = gain_peak/2
meas dc out_low_in when slope=half rise=1
meas dc out_high_in when slope=half fall=1
meas dc out_low_v find v(out) at=out_low_in
meas dc out_high_v find v(out) at=out_high_in
let offset_mv = (vin_mid - 0.6)*1000
print out_low_v out_high_v offset_mv
alter vin dc = vin_mid

* small-signal gain and bandwidth
ac dec 20 10 1g
let gain = vdb(out)
meas ac gain_db max gain
meas ac ugf_hz when gain=0
let ugf_mhz = ugf_hz/1e6
print gain_db ugf_mhz
op
let tail_ua = @m.xota.xmt1.msky130_fd_pr__nfet_01v8[id]*2e6
let power_uw = -i(vsup)*1e6*v(vdd)
print tail_ua power_uw
.endc
.end
