* Dinrex regulating rectifier

.subckt rectifier rfp rfn rfp_sense rfn_sense vdd vdd_ctl vss vref clk trim0 trim1 trim2 trim3 trim4

* Tank capacitor, 50.9 pF, resonating with the 23.7 nH coil at 144 MHz with
* about 65 fF of switch and pin capacitance
XCTANK rfp rfn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28

* Decoupling, 1.0 nF
XCDEC vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550 mult=550

* Power stage
xsw_up rfp rfn gate_up vmax_up vdd started vdd vss power_switch
xsw_dn rfn rfp gate_dn vmax_dn vdd started_dn vdd vss power_switch
xdrv_up trip_up armed_up gate_up vmax_up vdd vss gate_driver
xdrv_dn trip_dn armed_dn gate_dn vmax_dn vdd vss gate_driver

* Pulse generation
xcmp_up rfp_sense rfn_sense vmax_up trip_up vdd_ctl vss comparator
xcmp_dn rfn_sense rfp_sense vmax_dn trip_dn vdd_ctl vss comparator
xlat_up rfp_sense rfn_sense trip_up wake vcon wend_up armed_up vend_up vdd_ctl vss delay_latch
xlat_dn rfn_sense rfp_sense trip_dn wake vcon wend_dn armed_dn vend_dn vdd_ctl vss delay_latch
xtimer clk started wend_up wend_dn mark_up vdd_ctl vss window_timer
xflags trip_up armed_up gate_up vend_up wend_up mark_up full long vdd_ctl vss pulse_flags

* Regulation loop
xdiv vdd_ctl sen trim0 trim1 trim2 trim3 trim4 vss sense_divider
xota sen vref vcon started vdd_ctl vss ota
xpfm clk full long wake r144 r36 r18 vdd_ctl vss pfm_selector

* Wiring across the core
CW_GATE_UP gate_up vss 10f
CW_GATE_DN gate_dn vss 10f
CW_TRIP_UP trip_up vss 5f
CW_TRIP_DN trip_dn vss 5f
CW_ARMED_UP armed_up vss 5f
CW_ARMED_DN armed_dn vss 5f
CW_WAKE wake vss 15f
CW_VCON vcon vss 10f
CW_SEN sen vss 5f
CW_FULL full vss 5f
CW_LONG long vss 5f
CW_WEND_UP wend_up vss 10f
CW_WEND_DN wend_dn vss 10f
CW_MARK_UP mark_up vss 5f
CW_VEND_UP vend_up vss 5f

.ends rectifier
