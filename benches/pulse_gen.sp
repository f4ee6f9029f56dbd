Pulse generator testbench

.include rf_source.inc

.param vcon_set = 0.7
.param rf_period = {1/144e6}
.csparam rf_period = {rf_period}
.csparam vdd_level = {vdd}

* supplies
vsupply vdd 0 {vdd}
vcontrol vdd vdd_ctl 0

* tank
* The tank nodes swing about ground only through the clamps, so the two
* cross-coupled nMOS clamps are kept along with the 50 kOhm stand-ins.
xsrc rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
rstandp rfp 0 50k
rstandn rfn 0 50k
XMclampp rfp rfn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMclampn rfn rfp 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense rfp rfp_sense 0

* wake in every fourth RF cycle
vwake wake_src 0 pulse(0 {vdd} {4*rf_period-50p} 100p 100p {rf_period-100p} {4*rf_period})
rwake wake_src wake 1k

* VCON
vvcon vcon_src 0 {vcon_set}
rvcon vcon_src vcon 10k

* blocks under test
xcmp rfp_sense wake set vdd_ctl 0 comparator
xlat set vcon pulse full long vdd_ctl 0 delay_latch

* next stages
xdrv pulse gate vmax vdd 0 gate_driver
xsw rfp rfn gate vmax vdd 0 power_switch
cfull full 0 2f
clong long 0 2f
cset set 0 2f

.control
* measure the enabled cycle that starts at the 16th RF period
let half = vdd_level/2
let t0 = 16*rf_period
let t1 = 20*rf_period
let tstop = 21*rf_period

* VCON 0.50
alterparam vcon_set = 0.50
reset
echo "pulse_gen: tran at vcon 0.50"
tran 10p $&tstop 0 10p
meas tran trise when v(pulse)=$&half rise=1 from=$&t0 > /dev/null
meas tran tfall when v(pulse)=$&half fall=1 from=$&t0 > /dev/null
meas tran fullv find v(full) at=$&t1 > /dev/null
meas tran longv find v(long) at=$&t1 > /dev/null
let width_050_ns = (tfall - trise)*1e9
let full_050 = fullv/vdd_level
let long_050 = longv/vdd_level
print width_050_ns full_050 long_050

* VCON 0.60
alterparam vcon_set = 0.60
reset
echo "pulse_gen: tran at vcon 0.60"
tran 10p $&tstop 0 10p
meas tran trise when v(pulse)=$&half rise=1 from=$&t0 > /dev/null
meas tran tfall when v(pulse)=$&half fall=1 from=$&t0 > /dev/null
meas tran fullv find v(full) at=$&t1 > /dev/null
meas tran longv find v(long) at=$&t1 > /dev/null
let width_060_ns = (tfall - trise)*1e9
let full_060 = fullv/vdd_level
let long_060 = longv/vdd_level
print width_060_ns full_060 long_060

* VCON 0.70
alterparam vcon_set = 0.70
reset
echo "pulse_gen: tran at vcon 0.70"
tran 10p $&tstop 0 10p
meas tran trise when v(pulse)=$&half rise=1 from=$&t0 > /dev/null
meas tran tfall when v(pulse)=$&half fall=1 from=$&t0 > /dev/null
meas tran fullv find v(full) at=$&t1 > /dev/null
meas tran longv find v(long) at=$&t1 > /dev/null
let width_070_ns = (tfall - trise)*1e9
let full_070 = fullv/vdd_level
let long_070 = longv/vdd_level
print width_070_ns full_070 long_070
meas tran tset when v(set)=$&half rise=1 from=$&t0 > /dev/null
meas tran tcross when v(rfp)=$&vdd_level rise=1 from=$&t0 > /dev/null
meas tran ivdd avg i(vcontrol) from=$&t0 to=$&t1 > /dev/null
let prf = v(rfp)*i(vsense)
meas tran prfavg avg prf from=$&t0 to=$&t1 > /dev/null
meas tran rf_peak_v max v(rfp) from=$&t0 to=$&t1 > /dev/null
let lead_ps = (tcross - tset)*1e12
let power_vdd_uw = ivdd*vdd_level*1e6
let power_rf_uw = prfavg*1e6
let power_uw = power_vdd_uw + power_rf_uw
print lead_ps power_uw power_vdd_uw power_rf_uw rf_peak_v

* VCON 0.85
alterparam vcon_set = 0.85
reset
echo "pulse_gen: tran at vcon 0.85"
tran 10p $&tstop 0 10p
meas tran trise when v(pulse)=$&half rise=1 from=$&t0 > /dev/null
meas tran tfall when v(pulse)=$&half fall=1 from=$&t0 > /dev/null
meas tran fullv find v(full) at=$&t1 > /dev/null
meas tran longv find v(long) at=$&t1 > /dev/null
let width_085_ns = (tfall - trise)*1e9
let full_085 = fullv/vdd_level
let long_085 = longv/vdd_level
print width_085_ns full_085 long_085

* VCON at ground, so the cap ends the pulse
alterparam vcon_set = 0
reset
echo "pulse_gen: tran at vcon 0"
tran 10p $&tstop 0 10p
meas tran trise when v(pulse)=$&half rise=1 from=$&t0 > /dev/null
meas tran tfall when v(pulse)=$&half fall=1 from=$&t0 > /dev/null
let cap_ns = (tfall - trise)*1e9
print cap_ns

* lead at the ends of the amplitude range
alterparam vcon_set = 0.70
alterparam amp = 1.3
reset
echo "pulse_gen: tran at amp 1.3"
tran 10p $&tstop 0 10p
meas tran tset when v(set)=$&half rise=1 from=$&t0 > /dev/null
meas tran tcross when v(rfp)=$&vdd_level rise=1 from=$&t0 > /dev/null
let lead_130_ps = (tcross - tset)*1e12
print lead_130_ps

alterparam amp = 1.6
reset
echo "pulse_gen: tran at amp 1.6"
tran 10p $&tstop 0 10p
meas tran tset when v(set)=$&half rise=1 from=$&t0 > /dev/null
meas tran tcross when v(rfp)=$&vdd_level rise=1 from=$&t0 > /dev/null
let lead_160_ps = (tcross - tset)*1e12
print lead_160_ps
.endc

.end
