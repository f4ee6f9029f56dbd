* RF drive for Dinrex benches

* coil and source
.param rf_freq = 144e6
.param coil_l = 23.7n
.param coil_r = {2*3.14159265*rf_freq*coil_l/10}
.param rf_rs = 50

* Open tank at this corner: the rectifier's tank MIM (30 x 30 um, m = 28) and
* about 65 fF of switch and pin capacitance across the pins. The source is
* scaled so that the open pin amplitude equals amp at every corner.
.param tank_c = {28*sw_cap_mim_ca*(30+sw_cap_mim_dw*1e6)*(30+sw_cap_mim_dw*1e6) + 65e-15}
.param rf_w = {2*3.14159265*rf_freq}
.param rf_g = {coil_r/(coil_r*coil_r + rf_w*rf_w*coil_l*coil_l)}
.param rf_b = {rf_w*tank_c - rf_w*coil_l/(coil_r*coil_r + rf_w*rf_w*coil_l*coil_l)}
.param rf_vs = {amp*sqrt((1 + rf_rs*rf_g)*(1 + rf_rs*rf_g) + (rf_rs*rf_b)*(rf_rs*rf_b))}

* The open pins lag the source by the tank's phase, 0.25 ns at ss and 0.23 ns
* ahead at ff, so benches time the clock from this lag, not from the source.
.param rf_lag = {atan(rf_rs*rf_b/(1 + rf_rs*rf_g))/rf_w}

* Differential sine behind 25 ohm in each lead, rising through zero at t = 0,
* with the coil across the pins. Bias resistors give the source a DC level.
.subckt rf_source rfp rfn
vsrc srcp srcn sin(0 {rf_vs} {rf_freq})
rleadp srcp rfp {rf_rs/2}
rleadn srcn rfn {rf_rs/2}
rbiasp srcp 0 10meg
rbiasn srcn 0 10meg
lcoil rfp coilm {coil_l}
rcoil coilm rfn {coil_r}
.ends rf_source

* Open-tank replica: the same source into the same coil and tank MIM, with
* the estimated pin capacitance and no rectifier. Its peak is rf_open_v.
.subckt rf_open_replica rfp rfn
xsource rfp rfn rf_source
xtank rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
cpins rfp rfn 65f
rclampp rfp 0 100meg
rclampn rfn 0 100meg
.ends rf_open_replica
