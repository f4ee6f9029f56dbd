* PFM selector testbench

.include ../spice/pfm_selector.spice

.param tper = {1/144e6}
.param tedge = 1.05n

* run settings, changed with alterparam between runs
.param n0 = 0 s144 = 0 s36 = 1 s18 = 0 seen0 = 0 wake0 = 0
.param v0 = {vdd} tramp = 1n
.param tf1 = 1 tf2 = 2 tl1 = 1 tl2 = 2

* counter bits of n0
.param b0 = {n0 - 2*floor(n0/2)}
.param b1 = {floor(n0/2) - 2*floor(n0/4)}
.param b2 = {floor(n0/4) - 2*floor(n0/8)}
.param b3 = {floor(n0/8) - 2*floor(n0/16)}
.param b4 = {floor(n0/16) - 2*floor(n0/32)}
.param b5 = {floor(n0/32) - 2*floor(n0/64)}
.param b6 = {floor(n0/64) - 2*floor(n0/128)}

* supply
vsup vdd 0 pwl(0 {v0} {tramp} {vdd})

* clock, rising edges at tedge + k*tper
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tper/2 - 100p} {tper})
rclk clk_src clk 1k

* pulse flags from the up latch
vfull full_src 0 pwl(0 0 {tf1} 0 {tf1 + 100p} {vdd} {tf2} {vdd} {tf2 + 100p} 0)
rfull full_src full 10k
vlong long_src 0 pwl(0 0 {tl1} 0 {tl1 + 100p} {vdd} {tl2} {vdd} {tl2 + 100p} 0)
rlong long_src long 10k

xpfm clk full long wake r144 r36 r18 vdd 0 pfm_selector

* loads: comparator inputs on wake, wiring on the rate bits
cwake wake 0 10f
c144 r144 0 5f
c36 r36 0 5f
c18 r18 0 5f

* Start with clk low, just before the rising edge of a cycle with count n0.
* A master that is open follows its input, so only the closed latches are set.
.ic v(xpfm.c0)={v0*b0} v(xpfm.xc0.m1)={v0*b0}
.ic v(xpfm.c1)={v0*b1} v(xpfm.xc1.m1)={v0*(b1 + b0 - 2*b1*b0)}
.ic v(xpfm.c2)={v0*b2} v(xpfm.xc2.m1)={v0*(b2 + b1 - 2*b2*b1)}
.ic v(xpfm.c3)={v0*b3} v(xpfm.xc3.m1)={v0*(b3 + b2 - 2*b3*b2)}
.ic v(xpfm.c4)={v0*b4} v(xpfm.xc4.m1)={v0*(b4 + b3 - 2*b4*b3)}
.ic v(xpfm.c5)={v0*b5} v(xpfm.xc5.m1)={v0*(b5 + b4 - 2*b5*b4)}
.ic v(xpfm.c6)={v0*b6} v(xpfm.xc6.m1)={v0*(b6 + b5 - 2*b6*b5)}
.ic v(r144)={v0*s144} v(xpfm.n36)={v0*(1 - s36)} v(xpfm.n18)={v0*(1 - s18)}
.ic v(xpfm.seen)={v0*seen0} v(wake)={v0*wake0}

.csparam tper = {tper}
.csparam tedge = {tedge}
.csparam vnom = {vdd}

.control
set noaskquit
setplot const
let failures = 0
let wake_delay_ps = 0
let power_uw = 0

* Write every sampled bit for the comparison with the RTL vectors. A line holds
* the case, the cycle k, wake at 2 ns and 6 ns, then r144, r36 and r18 at 3.2 ns.
* '-' marks a bit that the run does not check.
echo "# pfm_logic samples: case cycle wake_2ns wake_6ns r144 r36 r18" > pfm_logic_samples.txt

* Each run checks wake in every cycle 2 ns after the clk rising edge and 6 ns
* after it (held through the low phase), and the rate code r144*4 + r36*2 + r18
* 3.2 ns after it, just before the count moves. The rate bits settle during
* the count-7 cycle after a step, which is enabled at every rate, so a 9 in the
* expected rate marks that cycle as free. Expected values come from the selector's rules: the count moves
* on falling edges, the rate register acts when the count goes from 6 to 7
* (mod 8), a check is the edge from 126 to 127.

* 144 to 36 after a check with no long
echo "run 1: 144 to 36 MHz at a check with no long"
alterparam n0 = 120
alterparam s144 = 1
alterparam s36 = 0
alterparam wake0 = 1
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 1 1 1 1 1 1 1 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1
compose erate values 4 4 4 4 4 4 4 9 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run1 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 1 mismatches: $&f"
let const.failures = const.failures + f

* 36 to 18 after a check with no long
echo "run 2: 36 to 18 MHz at a check with no long"
alterparam s144 = 0
alterparam s36 = 1
alterparam wake0 = 0
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1
compose erate values 2 2 2 2 2 2 2 9 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run2 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 2 mismatches: $&f"
let const.failures = const.failures + f

* long seen in the period blocks the step
echo "run 3: 36 MHz held, long seen before the check"
alterparam tl1 = 23.5n
alterparam tl2 = 50n
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1
compose erate values 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run3 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 3 mismatches: $&f"
let const.failures = const.failures + f

* full steps 18 to 36, then 36 to 144
echo "run 4: 18 to 36 to 144 MHz on full"
alterparam n0 = 0
alterparam s36 = 0
alterparam s18 = 1
alterparam tl1 = 1
alterparam tl2 = 2
alterparam tf1 = 9.5n
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 1 1 1 1 1 1 1 1
compose erate values 1 1 1 1 1 1 1 9 2 2 2 2 2 2 2 9 4 4 4 4 4 4 4 4
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run4 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 4 mismatches: $&f"
let const.failures = const.failures + f

* no rate bit
echo "run 5: no rate bit, 144 MHz at the check"
alterparam n0 = 120
alterparam s18 = 0
alterparam tf1 = 1
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose erate values 0 0 0 0 0 0 0 9 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run5 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 5 mismatches: $&f"
let const.failures = const.failures + f

* two rate bits
echo "run 6: r36 and r18 both set, 144 MHz at the check"
alterparam s36 = 1
alterparam s18 = 1
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 0 0 0 1 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose erate values 3 3 3 3 3 3 3 9 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run6 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 6 mismatches: $&f"
let const.failures = const.failures + f

* three rate bits
echo "run 7: all rate bits set, 144 MHz at the check"
alterparam s144 = 1
alterparam wake0 = 1
reset
tran 100p 170n
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
compose ewake values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose erate values 7 7 7 7 7 7 7 9 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4
let k = 0
let f = 0
while k < length(ewake)
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne ewake[k]) + ((v(wake)[j] gt h) ne ewake[k]) + (code ne erate[k])*(erate[k] lt 8)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run7 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 7 mismatches: $&f"
let const.failures = const.failures + f

* Rail ramps start from a preset state at 0.3 V, because no state can be set at
* 0 V, and reach the corner's vdd after 2 us. wake must stay high from 0.7 V
* on, and the selector must end at 144 MHz. Below 0.7 V at ss, 0 C the pMOS
* devices pass only nanoamperes and no node follows the ramp. full and long are held high, as every pulse of a start-up reaches
* the cap.
echo "run 8: rail ramp from the no-bit state"
alterparam s144 = 0
alterparam s36 = 0
alterparam s18 = 0
alterparam wake0 = 0
alterparam v0 = 0.3
alterparam tramp = 2u
alterparam tf1 = 0.5n
alterparam tl1 = 0.5n
reset
tran 100p 2.1u
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
let k = 0
let f = 0
while k < 300
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let f = f + (v(vdd)[i] ge 0.7)*(v(wake)[i] lt v(vdd)[i]/2) + (v(vdd)[j] ge 0.7)*(v(wake)[j] lt v(vdd)[j]/2)
  let wa = v(wake)[i] ge v(vdd)[i]/2
  let wb = v(wake)[j] ge v(vdd)[j]/2
  set wake_2ns = "-"
  set wake_6ns = "-"
  if v(vdd)[i] ge 0.7
    set wake_2ns = "$&wa"
  end
  if v(vdd)[j] ge 0.7
    set wake_6ns = "$&wb"
  end
  echo "run8 $&k $wake_2ns $wake_6ns - - -" >> pfm_logic_samples.txt
  let k = k + 1
end
let i = length(v(vdd)) - 1
let h = v(vdd)[i]/2
let code = 4*(v(r144)[i] gt h) + 2*(v(r36)[i] gt h) + (v(r18)[i] gt h)
let f = f + (code ne 4)
let ba = v(r144)[i] gt h
let bb = v(r36)[i] gt h
let bc = v(r18)[i] gt h
echo "run8 end - - $&ba $&bb $&bc" >> pfm_logic_samples.txt
echo "run 8 mismatches: $&f"
let const.failures = const.failures + f

echo "run 9: rail ramp from a skipped cycle at 18 MHz"
alterparam n0 = 0
alterparam s18 = 1
reset
tran 100p 2.1u
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
let k = 0
let f = 0
while k < 300
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let f = f + (v(vdd)[i] ge 0.7)*(v(wake)[i] lt v(vdd)[i]/2) + (v(vdd)[j] ge 0.7)*(v(wake)[j] lt v(vdd)[j]/2)
  let wa = v(wake)[i] ge v(vdd)[i]/2
  let wb = v(wake)[j] ge v(vdd)[j]/2
  set wake_2ns = "-"
  set wake_6ns = "-"
  if v(vdd)[i] ge 0.7
    set wake_2ns = "$&wa"
  end
  if v(vdd)[j] ge 0.7
    set wake_6ns = "$&wb"
  end
  echo "run9 $&k $wake_2ns $wake_6ns - - -" >> pfm_logic_samples.txt
  let k = k + 1
end
let i = length(v(vdd)) - 1
let h = v(vdd)[i]/2
let code = 4*(v(r144)[i] gt h) + 2*(v(r36)[i] gt h) + (v(r18)[i] gt h)
let f = f + (code ne 4)
let ba = v(r144)[i] gt h
let bb = v(r36)[i] gt h
let bc = v(r18)[i] gt h
echo "run9 end - - $&ba $&bb $&bc" >> pfm_logic_samples.txt
echo "run 9 mismatches: $&f"
let const.failures = const.failures + f

* 36 MHz with long held, as at 100 uA: power over 64 cycles, wake delay
echo "run 10: 36 MHz, power and wake delay"
alterparam s18 = 0
alterparam s36 = 1
alterparam v0 = $&vnom
alterparam tramp = 1n
alterparam tf1 = 1
reset
tran 100p 505n
let tfrom = tedge + 8*tper
let tto = tedge + 72*tper
let tlate = tedge + 2.5*tper
let hv = vnom/2
meas tran iavg avg i(vsup) from=$&tfrom to=$&tto
meas tran tclk when v(clk)=$&hv rise=4
meas tran twake when v(wake)=$&hv rise=1 td=$&tlate
let const.power_uw = -iavg*vnom*1e6
let const.wake_delay_ps = (twake - tclk)*1e12
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
let k = 0
let f = 0
while k < 72
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let on = (k - 4*floor(k/4)) eq 3
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne on) + ((v(wake)[j] gt h) ne on) + (code ne 2)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run10 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 10 mismatches: $&f"
let const.failures = const.failures + f

* seen set from the last period and long low: the period's end clears seen, so
* the next check steps down. The clear is the only path from a period with long
* to a step down.
echo "run 11: 144 to 36 MHz at the check after a period with long"
alterparam n0 = 120
alterparam s144 = 1
alterparam s36 = 0
alterparam seen0 = 1
alterparam wake0 = 1
alterparam tl1 = 1
alterparam tl2 = 2
reset
tran 100p 1.125u
linearize v(wake) v(r144) v(r36) v(r18) v(vdd)
* Count 127 is cycle 7, and the next check steps the rate at the falling edge
* of cycle 134, so cycle 135 is free and 36 MHz runs from cycle 136.
let k = 0
let f = 0
while k < 160
  let i = floor((tedge + k*tper + 2n)/100p + 0.5)
  let j = floor((tedge + k*tper + 6n)/100p + 0.5)
  let m = floor((tedge + k*tper + 3.2n)/100p + 0.5)
  let h = v(vdd)[i]/2
  let on = (k le 135) + (k gt 135)*((k - 4*floor(k/4)) eq 3)
  let want = 4*(k le 134) + 2*(k ge 136)
  let code = 4*(v(r144)[m] gt h) + 2*(v(r36)[m] gt h) + (v(r18)[m] gt h)
  let f = f + ((v(wake)[i] gt h) ne on) + ((v(wake)[j] gt h) ne on) + (code ne want)*(k ne 135)
  let wa = v(wake)[i] gt h
  let wb = v(wake)[j] gt h
  let ba = v(r144)[m] gt h
  let bb = v(r36)[m] gt h
  let bc = v(r18)[m] gt h
  echo "run11 $&k $&wa $&wb $&ba $&bb $&bc" >> pfm_logic_samples.txt
  let k = k + 1
end
echo "run 11 mismatches: $&f"
let const.failures = const.failures + f

setplot const
print failures
print wake_delay_ps
print power_uw
.endc

.end
