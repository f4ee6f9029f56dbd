* Whole-circuit fixture: Dinrex between its RF drive, clock, reference and load

* RF drive, sense taps and the open-tank replica
xsrc tankp tankn rf_source
vpin_p tankp rfp 0
vpin_n tankn rfn 0
vsense_p tankp rfp_sense 0
vsense_n tankn rfn_sense 0
xopen openp openn rf_open_replica

* Control supply tap
vctl vdd vdd_ctl 0

* Reference through 10 kOhm
vrefsrc vrefin 0 0.6
rref vrefin vref 10k

* Clock through 1 kOhm, rising at the open pins' upward zero crossing
* The tanh of the RF phase gives 100 ps edges and lets the edge sit before
* t = 0 where the pins lead the source.
bclk clkgen 0 v = {vdd}*(0.5 + 0.5*tanh(24*sin(rf_w*(time - rf_lag))))
vclk clkin clkgen 0
rclk clkin clk 1k

* Trim pins as static CMOS levels
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
vtrim0 trimin0 0 {trim_bit0*vdd}
vtrim1 trimin1 0 {trim_bit1*vdd}
vtrim2 trimin2 0 {trim_bit2*vdd}
vtrim3 trimin3 0 {trim_bit3*vdd}
vtrim4 trimin4 0 {trim_bit4*vdd}
rtrim0 trimin0 trim0 1k
rtrim1 trimin1 trim1 1k
rtrim2 trimin2 trim2 1k
rtrim3 trimin3 trim3 1k
rtrim4 trimin4 trim4 1k

xdut rfp rfn rfp_sense rfn_sense vdd vdd_ctl 0 vref clk trim0 trim1 trim2 trim3 trim4 rectifier
