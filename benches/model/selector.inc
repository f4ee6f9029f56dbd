* PFM selector's rail current with the clock running

.include {root}/spice/pfm_selector.spice

.param rf_period = {1/144e6}
.csparam rf_period = {rf_period}

vrail rail 0 {rail_v}
vclk clk_src 0 pulse(0 {rail_v} 0 100p 100p {rf_period/2 - 100p} {rf_period})
rclk clk_src clk 1k
xpfm clk 0 0 wake r144 r36 r18 rail 0 pfm_selector
cwake wake 0 10f

.control
set num_threads=1
let stop = 24*rf_period
let start = 8*rf_period
tran 20p $&stop 0 20p
meas tran rail_current avg i(vrail) from=$&start to=$&stop
.endc
