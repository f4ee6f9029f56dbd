# Design notes

These notes record each design failure met while Dinrex was built, with its cause and the fix. Figures name the bench and corner that gave them, and all come from schematic netlists run with `signoff sim`.

## Device speed at a 1.0 V rail

The plan assumed the pulse path (comparator 100 ps, latch 60 ps, driver 150 ps at ss and 0 C) would fit inside the 1.53 ns window at 1.3 V. At a 1.0 V rail the PDK's devices are far slower than that. A fan-out-of-3 inverter (pfet_01v8 2 um, nfet_01v8_lvt 1 um, L 0.15 um) takes about 230 ps rising and 180 ps falling at tt, 590 ps rising at ss and 0 C, and 120 ps at ff and 70 C (scratch inverter chain). pfet_01v8 has |Vt| near 0.62 V at minimum length and narrow width, rising to 0.8 V at L 0.5 um, so every rising edge is slow. The blocks were therefore sized with nfet_01v8_lvt pull-downs on every timed falling edge and with the timed rising edges kept to as few stages as possible. The comparator, latch and driver still need about 1.1 ns from the comparator trip to the switch gate at tt, which is the main limit on the design (see the pulse path below).

## OTA gain

A five-transistor OTA with an nfet_01v8_lvt pair at 0.6 V common mode and a pfet_01v8 mirror reaches only 27 to 28 dB (ota bench, all corners), short of the 34 dB planned. A mirror longer than 0.2 um has too high a threshold to keep the pair saturated at 0.97 V (the pair's drain falls below its tail at ss and 0 C), and a 0.15 um mirror loses output resistance (20 dB). Eight narrow fingers of 1/0.2 um were used, which gives the most gain that keeps the pair saturated at every corner. The loop's DC error is set by this gain over the VCON range, so it appears in the regulation rows.

## OTA systematic offset

The OTA's output sits near 0.7 V in regulation while its mirror node sits near 0.36 V, so the pair needs about 12 mV of input difference (ota bench, tt). With an ideal 0.6 ratio the rail settled 25 mV high at code 16 in a whole-circuit trial at tt. The lower leg of the divider was raised from 300 to 320 kOhm to cancel this at the typical VCON.

## Trim switches

With 4 um pMOS segment shorts, the on resistance added up to 6.6 kOhm a switch at ss and 0 C, where the drive is only about 0.2 V over threshold. The largest step was 15 mV at ff and the range fell to 7.1 % at ss (trim bench). The shorts were widened to 80 um (eight 10 um fingers), which gives 7.3 to 7.7 mV steps and at least 9.3 % of range at every corner.

## Power stage

- The off gate first sat at vdd while rf peaked 0.6 V higher. A vmax selector gated from vdd left vmax a threshold below rf, so the off stage pushed 15.5 uA into vdd at ff, 70 C and 1.6 V. The rf-side selector is now gated from a diode one threshold below vdd, which lets vmax follow rf once rf passes vdd.
- A selector gated by the opposite rf node pulled vmax below vdd for part of every cycle, and a reservoir capacitor on vmax dumped its charge into vdd in every low half-cycle. Both were dropped.
- A single nfet_01v8 of W 0.42 um and L 20 um as the bias sink stopped ss runs with a BSIM error (negative Pclm). Four L 8 um devices in series replace it.
- At turn-off the driver's last stage drew its charge from vmax, which collapsed to 0.8 V while rf was still 1.13 V, so the gate stalled near 0.5 V and the switch never opened fully (toff 802 ps, power_stage at tt). A boost pMOS from rf to vmax, gated by the switch gate itself, now holds vmax at rf while the switch conducts and turns off with it. The driver's first inverter was widened, which brought toff to 411 ps.
- The plan's 40 um switch gave 0.48 ns pulses at 144 MHz and 100 uA, under the 0.5 ns threshold at which the selector steps down, so the selector would hunt between 144 and 36 MHz. The switch was cut to 20 um. The pulse at 100 uA is then about 0.7 ns for the same conduction loss, and the gate energy halves.

## Pulse path

- The first comparator fired 434 ps after rf crossed vdd at tt (pulse_gen). A pMOS common-gate stage with its gate at 0 V or above cannot trip below about 0.85 V at a 1.0 V rail. The comparator was rebuilt around an nfet_01v8_lvt common-gate device with its source on rf and its gate on wake. Its drain follows rf up to about a threshold below vdd and a skewed inverter trips at about 0.6 V, so the trip leads the crossing by the delay of the latch and driver.
- In the latch, hold devices fed back from the detectors fought the precharge (16 uA static), a three-high pMOS NOR could not pull the pulse above 0.45 V, and the long detector was wired with its threshold below the cap detector's. The holds act only while set is high, the output is a NAND of set and both detector outputs, and the detector sizes were swapped.
- The full flag raced the cap ramp, which keeps falling for a gate delay after a VCON-ended pulse, and pulses of 0.35 ns or less could not clear it. Full is now set only while the VCON detector has not fired, and cleared by set.
- A 4 um starving device gave runt pulses at VCON 0.85 V. It is 3 um. The shortest full-swing pulse is about 0.35 ns, set by the latch's own four-gate loop.
- The width is not linear in VCON. The starved current goes as the square of the overdrive or, below threshold, exponentially, so the width is flat at the cap from 0.5 to 0.6 V and falls steeply above 0.7 V.

## Whole circuit at 36 MHz

In a whole-circuit trial at tt with wake held at the 36 MHz pattern, the rail fell from 1.0 to 0.83 V within 1 us. The capped pulse, which starts about 0.7 ns after the trip, conducts for well under 1 ns and cannot carry the 1.4 pC a pulse that 100 uA needs at 36 MHz. Once the rail sagged, every gate slowed, the pulses moved into the reverse half of the cycle and the rail collapsed further. At 144 MHz the same circuit regulated, with 0.72 ns pulses at VCON 0.71 V. The selector therefore holds 144 MHz at 100 uA at tt, and the whole-circuit benches start there.

## PFM selector

- With always-on weak keepers the flip-flop's transmission gate could not overdrive the keeper nMOS, even at L 4 um at tt. The keeper's pull-down is now switched off by the clock while its latch is open.
- A fan-out-of-1 inverter takes about 300 ps at ss and 0 C, so the ripple counter and the rate update finished after the next clk edge. The rate register is clocked at the count from 6 to 7, count 7 is enabled at every rate, and the first counter bit feeds the wake gate directly.
- The first wake stage put two wide pMOS in series and took 632 ps at tt. It is now one gate driving a single 16 um pMOS, with wider restoring devices on that gate against charge sharing in skipped cycles.
- A rail detector built on a pMOS of L 0.25 um or less leaked enough at ff and 70 C to drop its threshold to 0.25 V. It uses a 14/0.3 um pMOS against two nfet_01v8_lvt of L 20 um in series, with hysteresis across one of them. The regular nfet_01v8 at 0.42/20 um stops ngspice at ss with a failed model check.
- The detector pMOS's drain coupled rail_ok up with a fast rail ramp. A 50 fF MIM and a stronger hysteresis device hold rail_ok low. Below about 0.7 V the clocked pull-down and keeper of the wake stage beat the forcing pMOS, so both are now cut by a device gated on rail_ok.
- The flip-flop's clock-to-output is 1.0 to 1.9 ns at ss and 0 C (0.49 to 0.79 ns at tt), against 200 ps planned, and wake rises 551 ps after clk at ss (245 ps at tt), against 400 ps planned. The selector therefore counts falling clk edges and samples full and long mid-cycle, where they are stable.

## Cap and mismatch

With the 1.17 ns cap the whole circuit regulated at tt without mismatch, but all three mismatch samples at tt (dc_trim, seeds 1 to 3) fell to about 0.8 V. In the traces the rail sagged, VCON fell, and the pulses grew until the switch gate stayed low for about 2.9 ns, long after rf had fallen below the rail, so the stage conducted in reverse. The cap sits near the peak of the charge against width at 1.45 V, so a transient that pushes VCON to its floor can reverse the loop's sign (design review C2).

A shorter cap (ramp resistor 1 um instead of 4 um, ramp MIM 1 um instead of 1.5 um, 0.98 ns at tt in pulse_gen) was tried. It starved the loop at tt and 1.45 V: the rail fell from 0.99 to 0.96 V over the second microsecond of the regulate run, so no figure was printed. The 1.17 ns cap was restored, and the mismatch collapse stays open until the pulse path is rebuilt (design review C1 and C2).

## Second pulse path

The first cut's path from the comparator's trip to the switch gate took 1.1 ns at tt and 2.8 ns at ss and 0 C, so it was rebuilt around the measured device speeds (doc/architecture.md). The failures met on the way, all on the window and pulse_gen fixtures unless a run is named, were these.

- A pfet_01v8 of 4 um with 1.0 V across it carries only 76 uA at tt, and about 8 uA a micron at ss and 0 C. Every step that waited for a pMOS on the rail to pull a node up (the ramp detector, the arming pair, the gate pull-up) took 0.3 to 0.6 ns at ss. The trip node is therefore pulled up by the tank node itself through a common-gate pMOS, the switch gate falls through one nMOS stack, and the ends of the pulse discharge armed through nMOS devices.
- With the boost device gated by the switch gate, a pulse that ended after the node had fallen below the rail locked up. vmax followed the falling node through the boost, the vmax pull-up could not raise the gate, and the switch conducted back from the rail for 1.5 ns at about 1 mA. The vmax-to-rail device was widened to 32 um, and an nMOS from the rail, gated by the inverse of armed, now lifts the gate to within a threshold of the rail.
- A cap ramp that discharged from the rail under a fixed current, detected by a pMOS inverter, varied about two to one between ss and ff. Sized for ss, it left 0.27 to 0.33 pC a pulse at ff, 70 C and 1.3 V, below the 0.42 pC that 144 MHz needs. The cap is now an RC charged from trip and detected by an nMOS threshold.
- With the VCON ramp started by trip, the shortest pulse was the latch's own delay, about 0.3 ns at tt, which still carried 0.6 pC. At 144 MHz that is more than 100 uA needs, and at 36 MHz the cap carries less, so no rate could regulate. The VCON ramp now starts when the node passes an nMOS threshold, ahead of the trip, so a high VCON ends the pulse before it begins. The charge then runs from the cap down to zero at tt and ff (pulse_gen). At ss and 0 C the ramp's detector is still too slow to go below about 0.3 pC at 1.3 V.
- Arming through two pMOS devices gated by wake and trip took more than 3 ns at ss and 0 C. wake is now sampled onto armed by an nMOS gated by the opposite tank node, which is high while this node is low.
- Gating the arming pair by the tank node instead of trip let it switch on while the end devices still held armed low, a crowbar of about 12 uW at tt. It is gated by trip.
- With the sampling nMOS fed straight from the selector's wake node, armed's charge pulled wake down by about 30 % in every half-cycle (regulate at tt printed a wake average of 0.71 of the rail at 144 MHz), and at ss and 0 C the sampled armed level fell so low that the rail collapsed. A local buffer of wake in each latch now feeds the sampling device.
- To stop a late wake from arming the up half (design review E4), the trip-gated pair was replaced by a keeper that completes armed once it passes its own inverter's threshold. At ss and 0 C the sampled level (about 0.55 V) sits at the lvt threshold, so either the keeper never fired and no pulse followed, or, with a skewed inverter, armed_b could not return high and the keeper armed idle cycles. The trip-gated pair was kept, and the late-wake case stays open (pending rates_36_18).
- The long and full flags first kept their state when VCON ended the pulse before the trip, because they were cleared only by an armed trip. They are also cleared when done is already high at the trip.

## Power at 144 MHz

At 144 MHz the comparators take about 20 uW from the sense pins (the trip nodes, charged from the tank in every cycle) and the latches 23 to 50 uW from the rail, depending on how often the VCON ramp fires (power fixture at tt, 1.3 to 1.6 V). With the selector, OTA, divider and clock, control power is above the 50 uW limit. The largest single term was the armed node, about 100 fF toggled twice a cycle, which was cut to about 60 fF. The held-off power stage draws 15.6 uA from the rail at tt (switch_off), 12.6 uA of it in the vmax selectors, whose vmax dips below the rail while the node falls.

## Simulation time

The whole circuit has about 460 transistors, 297 of them in the selector. A 2 us whole-circuit run at a 40 ps maximum step takes about 26,000 time points a microsecond and about 8 CPU-minutes on one thread of this machine (regulate at tt, run by hand), against the 5 budgeted in design review R11. A 100 ps maximum step cut the time points by 40 % but added rejected steps, and saved only about 5 % of the time. Without `set num_threads=1` ngspice spread one run over about four threads and took several times the CPU for little gain, so the configuration sets it.

## Loop settling and run length

In a whole-circuit run at tt with VCON preset 60 mV above its settled value, the rail dipped to 0.972 V at 0.2 us and recovered with a tail of about 0.3 us, reaching its settled level near 0.95 us (scratch run of the regulate fixture, 50 ps step). dc_trim's reading and trimmed runs therefore wait 0.9 us, three such time constants, and measure the next 64 RF cycles, which brought each sample from 4.84 us of simulation to 2.69 us. In the CI run of commit 81b943f (started on this 8-core machine with two other single-threaded jobs beside it, so wall time is about 1.25 times CPU time) the benches took:

| Bench | Runs | Wall time a run |
|---|---|---|
| regulate (2 us) | 7 | 15 to 17 minutes |
| dc_trim (reading and trimmed run, 1.34 us each) | 15 | 22 minutes |
| startup (6 us) | 5 | not reached before this record was written |
| window, switch_off, trim, ota, pulse_gen | 5 each | under 1 minute |

That puts CI near 570 CPU-minutes, about 75 minutes on 8 free cores, against the aim of 60 minutes and 240 CPU-minutes.

## Start-up

From a discharged rail with 10 kOhm the rail stops between 0.20 V (ss, 0 C, 1.3 V) and 0.58 V (ss, 0 C, 1.6 V), and at 0.47 V at tt (startup bench, CI run of a56fb11). That is below the rail detector's release (0.73 V at tt), so the selector is still forced to 144 MHz with wake high, and the switches are held by their gate resistors. The cause is not traced yet. The passive path through the held-on switches and the drivers' and comparators' draw at 0.5 V both need checking. The first start-up deck printed the peak of this unsettled rail as its peak figure, which passed startup_peak by mistake. The deck now prints the peak only for a rail that has settled.
