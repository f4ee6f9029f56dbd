Dinrex gate driver block: switch gate fall time

.csparam vdd_level = {vdd}
.param vmax_level = {vdd + 0.3}
.csparam vmax_level = {vmax_level}

* rail, vmax as the node holds it during the pulse, armed held high
vsupply vdd 0 {vdd}
vvmax vmax 0 {vmax_level}
varmed armed 0 {vdd}

* trip rises at 1 ns with a 50 ps edge
vtrip trip 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)

xdut trip armed gate vmax vdd 0 gate_driver

* gates of the 140 um power switch and the 40 um boost device
cgate gate 0 370f

.control
echo "gate_driver_block: tran over 3 ns"
tran 2p 3n 0 2p

* fall from 90 to 10 % of vmax
let high = 0.9*vmax_level
let low = 0.1*vmax_level
meas tran t_high when v(gate)=$&high fall=1
meas tran t_low when v(gate)=$&low fall=1
let fall_ps = (t_low - t_high)*1e12
print fall_ps
.endc

.end
