Dinrex pulse flags block: full and long through each kind of cycle

.param rf_freq = 144e6
.param gate_hi = {max(amp, vdd)}
.csparam rf_period = {1/rf_freq}
.csparam vdd_level = {vdd}

* rail
vsupply vdd 0 {vdd}

* inputs through 1 kOhm with 100 ps edges, one up half-cycle in each RF cycle
* The cycles, after two quiet ones: window end, idle, VCON end between the
* mark and wend, VCON end before the mark, window end, VCON end before the
* trip, idle, window end. The switch gate rests at the higher of amp and the
* rail, as vmax holds it.
varmed armed_src 0 pwl(0.000n 0 11.388n 0 11.488n {vdd} 15.788n {vdd} 15.888n 0 25.276n 0 25.376n {vdd} 29.426n {vdd} 29.526n 0 32.220n 0 32.320n {vdd} 35.840n {vdd} 35.940n 0 39.164n 0 39.264n {vdd} 43.564n {vdd} 43.664n 0 46.108n 0 46.208n {vdd} 49.458n {vdd} 49.558n 0 59.996n 0 60.096n {vdd} 64.396n {vdd} 64.496n 0)
rarmed armed_src armed 1k
vtrip trip_src 0 pwl(0.000n 0 14.838n 0 14.938n {vdd} 17.488n {vdd} 17.588n 0 21.782n 0 21.882n {vdd} 24.432n {vdd} 24.532n 0 28.726n 0 28.826n {vdd} 31.376n {vdd} 31.476n 0 35.670n 0 35.770n {vdd} 38.320n {vdd} 38.420n 0 42.614n 0 42.714n {vdd} 45.264n {vdd} 45.364n 0 49.558n 0 49.658n {vdd} 52.208n {vdd} 52.308n 0 56.502n 0 56.602n {vdd} 59.152n {vdd} 59.252n 0 63.446n 0 63.546n {vdd} 66.096n {vdd} 66.196n 0)
rtrip trip_src trip 1k
vgate gate_src 0 pwl(0.000n {gate_hi} 15.088n {gate_hi} 15.188n 0 15.988n 0 16.088n {gate_hi} 28.976n {gate_hi} 29.076n 0 29.626n 0 29.726n {gate_hi} 35.870n {gate_hi} 35.970n 0 35.970n 0 36.070n {gate_hi} 42.864n {gate_hi} 42.964n 0 43.764n 0 43.864n {gate_hi} 63.696n {gate_hi} 63.796n 0 64.596n 0 64.696n {gate_hi})
rgate gate_src gate 1k
vvend vend_src 0 pwl(0.000n 0 29.376n 0 29.476n {vdd} 31.776n {vdd} 31.876n 0 35.820n 0 35.920n {vdd} 38.720n {vdd} 38.820n 0 49.408n 0 49.508n {vdd} 52.608n {vdd} 52.708n 0)
rvend vend_src vend 1k
vwend wend_src 0 pwl(0.000n 0 15.638n 0 15.738n {vdd} 17.438n {vdd} 17.538n 0 22.582n 0 22.682n {vdd} 24.382n {vdd} 24.482n 0 29.526n 0 29.626n {vdd} 31.326n {vdd} 31.426n 0 36.470n 0 36.570n {vdd} 38.270n {vdd} 38.370n 0 43.414n 0 43.514n {vdd} 45.214n {vdd} 45.314n 0 50.358n 0 50.458n {vdd} 52.158n {vdd} 52.258n 0 57.302n 0 57.402n {vdd} 59.102n {vdd} 59.202n 0 64.246n 0 64.346n {vdd} 66.046n {vdd} 66.146n 0)
rwend wend_src wend 1k
vmark mark_src 0 pwl(0.000n 0 15.138n 0 15.238n {vdd} 17.438n {vdd} 17.538n 0 22.082n 0 22.182n {vdd} 24.382n {vdd} 24.482n 0 29.026n 0 29.126n {vdd} 31.326n {vdd} 31.426n 0 35.970n 0 36.070n {vdd} 38.270n {vdd} 38.370n 0 42.914n 0 43.014n {vdd} 45.214n {vdd} 45.314n 0 49.858n 0 49.958n {vdd} 52.158n {vdd} 52.258n 0 56.802n 0 56.902n {vdd} 59.102n {vdd} 59.202n 0 63.746n 0 63.846n {vdd} 66.046n {vdd} 66.146n 0)
rmark mark_src mark 1k

xdut trip armed gate vend wend mark full long vdd 0 pulse_flags

* the selector's inputs
cfull full 0 5f
clong long 0 5f

* start with both flags clear
.ic v(xdut.full_q)=0 v(xdut.long_q)=0 v(xdut.full_q_b)={vdd} v(xdut.long_q_b)={vdd} v(xdut.long_node)={vdd} v(xdut.full_node)={vdd}

.control
let half = vdd_level/2
let cycles = 8
let tstop = (cycles + 2)*rf_period
echo "pulse_flags_block: tran over ten RF cycles"
tran 5p $&tstop 0 5p

* expected flags at the selector's sample, half a cycle after clk rises,
* and again just before the next cycle
compose full_expected values 1 1 0 0 1 0 0 1
compose long_expected values 1 1 1 0 1 0 0 1
let failures = 0
let n = 0
while n < cycles
  let t_sample = (n + 2)*rf_period + rf_period/2
  let t_hold = (n + 3)*rf_period - 0.1n
  let full_s = -1
  let long_s = -1
  let full_h = -1
  let long_h = -1
  meas tran full_s find v(full) at=$&t_sample
  meas tran long_s find v(long) at=$&t_sample
  meas tran full_h find v(full) at=$&t_hold
  meas tran long_h find v(long) at=$&t_hold
  let full_want = full_expected[n]*vdd_level
  let long_want = long_expected[n]*vdd_level
  if (abs(full_s - full_want) > 0.1*vdd_level) | (abs(full_h - full_want) > 0.1*vdd_level)
    let failures = failures + 1
    echo "pulse_flags_block: full wrong in cycle $&n"
  end
  if (abs(long_s - long_want) > 0.1*vdd_level) | (abs(long_h - long_want) > 0.1*vdd_level)
    let failures = failures + 1
    echo "pulse_flags_block: long wrong in cycle $&n"
  end
  let n = n + 1
end

* power from the rail over the eight cycles
let t_from = 2*rf_period
meas tran i_rail avg i(vsupply) from=$&t_from to=$&tstop
let flags_uw = -i_rail*vdd_level*1e6
print failures flags_uw
.endc

.end
