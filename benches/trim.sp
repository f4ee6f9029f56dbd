Sense divider over every trim code
.include ../spice/ota.spice
.include ../spice/sense_divider.spice

* supply swept; each trim bit follows it as a CMOS level or sits at 0
vsup vdd 0 {vdd}
e0 t0 0 vdd 0 0
e1 t1 0 vdd 0 0
e2 t2 0 vdd 0 0
e3 t3 0 vdd 0 0
e4 t4 0 vdd 0 0
xdiv vdd sen t0 t1 t2 t3 t4 0 sense_divider

* OTA input as the load on sen
vref vref 0 0.6
xota sen vref vcon vdd vdd 0 ota

.control
let setting = vector(32)
let code = 0
while code < 32
  alter @e0[gain] = code % 2
  alter @e1[gain] = floor(code/2) % 2
  alter @e2[gain] = floor(code/4) % 2
  alter @e3[gain] = floor(code/8) % 2
  alter @e4[gain] = floor(code/16) % 2
  dc vsup 0.8 1.2 0.5m
  meas dc vset when v(sen)=0.6
  wrdata trim_code_{$&code}.txt v(sen)
  let setting[code] = vset
  let code = code + 1
end

* figures from the settings V(k)
let steps = setting[1,31] - setting[0,30]
let step_mv = 1000*vecmax(abs(steps))
let corrects_high_pct = 100*(setting[16]/vecmin(setting) - 1)
let corrects_low_pct = 100*(1 - setting[16]/vecmax(setting))
let setting_16_v = setting[16]
let setting_0_v = setting[0]
let setting_31_v = setting[31]
print setting_0_v setting_16_v setting_31_v
print step_mv corrects_high_pct corrects_low_pct
.endc
.end
