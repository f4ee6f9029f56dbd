* Divider and OTA from the rail to VCON, loaded by both latches

* rail with a unit AC drive, reference through 10 kOhm
vrail rail 0 dc {rail_v} ac 1
vrefsrc vrefin 0 0.6
rref vrefin vref 10k

* trim code 16
vtrim4 t4 0 {rail_v}

xdiv rail sen 0 0 0 0 t4 0 sense_divider
xota sen vref vcon rail rail 0 ota
cvcon vcon 0 10f

* both latches idle on a supply of their own, with the up node high
vlatch latch_vdd 0 {rail_v}
xlat_up latch_vdd 0 trip_up latch_vdd vcon 0 armed_up vend_up latch_vdd 0 delay_latch
xlat_dn 0 latch_vdd trip_dn latch_vdd vcon 0 armed_dn vend_dn latch_vdd 0 delay_latch
rtrip_up trip_up 0 1meg
rtrip_dn trip_dn 0 1meg

.control
set num_threads=1
{runs}
.endc
