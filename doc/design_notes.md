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
- The flip-flop's clock-to-output is 1.0 to 1.9 ns at ss and 0 C (0.49 to 0.79 ns at tt), against 200 ps planned, and wake rises 559 ps after clk at ss (246 ps at tt; pfm_logic, signoff sim of 94dc605), against 400 ps planned. The selector therefore counts falling clk edges and samples full and long mid-cycle, where they are stable.
- After a period with long, with long low through the next period's end, the selector never left 144 MHz at ss, 0 C and 0.97 V (pfm_logic run 11 on c54630f, signoff sim: 60 failures, and 84 of 2496 bits differed from the RTL). seen_b could rise only through four pfet_01v8 of 0.84 um in series, gated by long, check_b, rate_ckb and clkb, so the clear began only once rate_ck had settled, 1.4 ns after the clk rising edge of count 127, and seen_b reached 0.53 V before clk fell. No earlier run cleared seen from high. The clear is now clr, a NAND of clk, c0 and counts 126 to 127, inverted, which pulls seen low through an nfet_01v8_lvt, and seen_b then completes the latch through two 3.36 um pMOS. c0 settles before the clk edge at ss. In scratch runs of the selector alone from count 120 (the pfm_logic fixture, netlist of 94dc605), seen falls to half the rail 0.77 ns after the clk edge at ss, 0 C and 0.97 V, and seen_b, which holds the state once clr ends, reaches 80 % of the rail at 1.59 ns (2.18 ns at 0.95 V, 1.52 ns with a 40 % clk duty, 0.59 ns at tt, 0.32 ns at ff, 70 C and 1.03 V). The rate register's input moves 3.6 to 4.5 ns after rate_ck, and clr stays off in the next cycle. Two first tries, both with a pMOS clear, were slower in the same runs: a NAND with rate_ck and two 1.68 um pMOS brought seen to half the rail at 3.23 ns and failed at 0.95 V, and a five-high NAND from c0 with two 3.36 um pMOS at 1.82 ns and failed at 0.93 V. A longer flag sequence from count 100 (long, then none, then full, then long again, 300 cycles) differed from the RTL in 56 of 1497 bits with the earlier selector at ss, 0 C at 0.97 and 0.98 V, and in none with the mended one there and at tt (scratch runs).

The pfm_logic deck also writes every bit that it samples to its run folder, and the bench's post script compares them with tests/cases/pfm_logic_vectors.txt, which `make vectors` generates by driving rtl/pfm_selector.sv with each run's preset state and its full, long and rail timing in clk cycles. The rate bits of the cycle in which the register settles after a step are not compared, and neither is wake while a ramped rail is below 0.7 V. Run 11 starts at count 120 with seen set and long low, so only the period's end clearing seen lets the next check step down. The figures of rtl_match are in Dinrex datasheet, section Pulse path.

## Cap and mismatch

With the 1.17 ns cap the whole circuit regulated at tt without mismatch, but all three mismatch samples at tt (dc_trim, seeds 1 to 3) fell to about 0.8 V. In the traces the rail sagged, VCON fell, and the pulses grew until the switch gate stayed low for about 2.9 ns, long after rf had fallen below the rail, so the stage conducted in reverse. The cap sits near the peak of the charge against width at 1.45 V, so a transient that pushes VCON to its floor can reverse the loop's sign (design review C2).

A shorter cap (ramp resistor 1 um instead of 4 um, ramp MIM 1 um instead of 1.5 um, 0.98 ns at tt in pulse_gen) was tried. It starved the loop at tt and 1.45 V: the rail fell from 0.99 to 0.96 V over the second microsecond of the regulate run, so no figure was printed. The 1.17 ns cap was restored, and the mismatch collapse stays open until the pulse path is rebuilt (design review C1 and C2).

## Second pulse path

The first cut's path from the comparator's trip to the switch gate took 1.1 ns at tt and 2.8 ns at ss and 0 C, so it was rebuilt around the measured device speeds (Dinrex architecture). The failures met on the way, all on the window and pulse_gen fixtures unless a run is named, were these.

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

## Loop settling and run length

In a whole-circuit run at tt with VCON preset 60 mV above its settled value, the rail dipped to 0.972 V at 0.2 us and recovered with a tail of about 0.3 us, reaching its settled level near 0.95 us (scratch run of the regulate fixture, 50 ps step). dc_trim's reading and trimmed runs therefore wait 0.9 us, three such time constants, before they measure. In the CI run of commit 81b943f, with the earlier options and 64 measured RF cycles (started on this 8-core machine with two other single-threaded jobs beside it, so wall time is about 1.25 times CPU time), the benches took:

| Bench | Runs | Wall time a run |
|---|---|---|
| regulate (2 us) | 7 | 15 to 17 minutes |
| dc_trim (reading and trimmed run, 1.34 us each) | 15 | 22 minutes |
| startup (6 us) | 5 | not reached before this record was written |
| window, switch_off, trim, ota, pulse_gen | 5 each | under 1 minute |

That put CI near 570 CPU-minutes, about 75 minutes on 8 free cores, against the aim of 60 minutes and 240 CPU-minutes. The official CI run of ba8fd26 took 6320 s.

## Simulation time

The whole circuit has about 470 transistors, 310 of them in the selector. With reltol 1e-3 and gear alone, a 2 us whole-circuit run at a 50 ps maximum step took 13 to 17 minutes of one thread (CI run of 81b943f), and CI needed about 570 CPU-minutes. Two changes brought this down.

- The configuration now sets `klu abstol=1e-10 vntol=1e-5` beside reltol 1e-3 and gear. On a 0.4 us slice of the regulate deck at tt the CPU time fell from 84 s to 66 s with KLU alone and to 47 s with the looser absolute tolerances, with the rail's mean and minimum within 10 uV of the first run and VCON within 20 uV (scratch runs on this machine, lightly loaded; under a load of 11 on its 8 cores the same pair took 176 s and 140 s). abstol 1e-9 with vntol 1e-4, or chgtol 1e-15 added, was slower.
- regulate starts from each corner's settled state, so it now runs 1.56 us and measures 96 RF cycles after 128 (about three loop time constants), which hold whole selector periods at every rate. It was lengthened from a first cut of 1.39 us, measured after 104 cycles, to give a rail seeded at the corner's vdd more time to settle; no CI run used the first cut. dc_trim measures 32 RF cycles after its three loop time constants.

The CI run of 05d4abb, on the extracted core and on this 8-core machine with a few hand runs beside it, took 40 minutes and 253 CPU-minutes (user time of .ci/run). The run of 5e0cd21 took 39 minutes and 245 CPU-minutes, and the run of c4ef57c, which adds the RTL bench and its fault, took 36 minutes and 234 CPU-minutes with no other job beside it, inside the aim of 60 minutes and about 240 CPU-minutes. A 2-core machine would need about two hours for the same CPU time. The wall time of each run, from its deck's and its log's time stamps, was:

| Bench | Runs | Wall time, total | Longest run |
|---|---|---|---|
| regulate (1.56 us) | 8 | 45.6 minutes | 6.3 minutes |
| dc_trim (reading and trimmed run, 1.12 us each) | 15 | 106.1 minutes | 9.8 minutes |
| startup (6 us) | 5 | 94.5 minutes | 20.2 minutes |
| pfm_logic | 5 | 16.0 minutes | 3.4 minutes |
| trim, window, switch_off | 15 | 8.3 minutes | 0.9 minutes |
| four block configurations (DRC, LVS, extraction, one row at three corners) | 4 | under 2 minutes each | |

The CI run of 0902065, which adds the model and model_dc benches, the logic flow, the RTL comparison and the model fault, took 43 minutes and 282 CPU-minutes (user time of .ci/run) on this 8-core machine with nothing else running. That is inside the 60 minutes on 8 cores but above the aim of about 240 CPU-minutes, so a 2-core machine would need about 140 minutes, over CI's 120. The run of b6a92b8, which printed the same figures, took 54 minutes and 372 CPU-minutes. Its first two minutes overlapped the jobs of a stopped run, which does not account for the difference, and its cause was not traced. The pfm_logic and window rows were cut to one amplitude corner a process corner, because the two amplitude corners of a process corner were the same run. The wall time of each bench's runs, from their folders' time stamps, was:

| Bench | Runs | Wall time, total | Longest run |
|---|---|---|---|
| startup (6 us) | 5 | 96.4 minutes | 20.7 minutes |
| dc_trim | 15 | 93.5 minutes | 8.4 minutes |
| regulate | 8 | 46.3 minutes | 6.6 minutes |
| model_dc (block runs and a whole-circuit run of 96 RF cycles) | 5 | 19.0 minutes | 5.6 minutes |
| model (block runs) | 5 | 9.7 minutes | 2.0 minutes |
| pfm_logic | 3 | 7.0 minutes | 2.5 minutes |
| trim, window, switch_off | 13 | 5.2 minutes | 0.7 minutes |
| logic_flow, logic_bench | 2 | 1.2 minutes | 1.1 minutes |

Two of the eight regulate runs are the same run, because regulation_typical runs at tt and efficiency at tt and 1.45 V, which is tt's own amplitude. The model benches repeat their block runs, because model and model_dc are separate benches.

regulate at tt and 1.45 V, on the schematic before the core was drawn, took 157 s of CPU (signoff sim, timed with /usr/bin/time) and gave 5.58 mV against 5.3 mV from the 2 us window of the earlier options, with 1.30 mV of ripple against 0.88 mV, because the shorter window still holds some of the loop's settling. `make pfm` (pfm_down for 3 us and pfm_step for 3.5 us at tt) took 674 s. Without `set num_threads=1` ngspice spreads one run over about four threads and takes several times the CPU for little gain, so the configuration sets it.

The start-up bench now stops 3 us after the rail first reaches 0.97 V, and runs the whole 6 us only where the rail never gets there. At tt on the extracted core of d78d425 it stopped at 3.98 us and took 360 s of CPU (signoff sim, timed with /usr/bin/time), with a settling time of 2.04 us and a peak of 1.0657 V against 2.10 us and 1.066 V from the 6 us run. The settling time moved because the final level is now read over the last 0.5 us before the stop.

The first version of that stop let a rail that was still drifting read as settled. In the clean-clone CI run of 9ad67f8 the rail at ss, 0 C and 1.6 V was stopped at 3.83 us while still falling by 6.1 mV in its last 0.25 us, and the bench printed a settling time of 3.03 us, against 5.05 us from the 6 us run. The bench now runs on to 6 us whenever the rail moves by more than 2 mV over its last 0.25 us. At the corners that stopped early in that run the drift was 0.66 to 0.92 mV. Run on to 6 us, the start-up at ss, 0 C and 1.6 V ends at 0.949 V, more than 50 mV from 1.0 V, so it prints no figure. With the clock at the source's phase, as before, the same run ends at 0.961 V and prints 5.05 us and 1.120 V (start-up bench at that corner on the tree of 74ba3ea, and on the same tree with the clock of whole.inc before 204cac8), so that corner's rail is still falling at 6 us either way, and the clock's 0.25 ns decides only which side of the 50 mV line it ends on.

The clean-clone CI run of dd0c7c0 (.ci/run with an empty HOME on this 8-core machine, with one scratch start-up run beside it for its first 15 minutes) took 23.2 minutes and 147 CPU-minutes (8766.4 s user, 60.2 s system) and ended SIGNOFF OPEN with exit 0. The run of 9ad67f8, with the first version of the stop, took 24.8 minutes and 154 CPU-minutes. Their figures are those of the runs of 0902065 and b6a92b8 to the digits recorded, except the start-up at ss, 0 C, so the clock timed from the pins moved none of the others. The wall time of each bench's runs in dd0c7c0, from their folders' time stamps, was:

| Bench | Runs | Wall time, total | Longest run |
|---|---|---|---|
| dc_trim | 15 | 56.0 minutes | 4.9 minutes |
| startup | 5 | 42.4 minutes | 10.2 minutes |
| regulate | 8 | 23.9 minutes | 3.1 minutes |
| model_dc | 5 | 10.8 minutes | 2.7 minutes |
| model | 5 | 7.2 minutes | 1.6 minutes |
| pfm_logic | 3 | 6.2 minutes | 2.1 minutes |
| trim, window, switch_off | 13 | 4.7 minutes | 0.6 minutes |
| logic_flow, logic_bench | 2 | 1.0 minutes | 1.0 minutes |

The faults took 86 s and the four block configurations under 1 minute each. The regulate decks did not change, yet a regulate run took 3.0 to 3.6 minutes against 5.8 in the run of 0902065, so this machine runs the same decks about 1.6 times faster. The early stop of the start-up bench saved about a third of its runs at tt and ff, and the rest of the fall from 282 CPU-minutes comes from the machine. On the earlier machine the same CI would take about 235 CPU-minutes.

The clean-clone CI run of 0c33347 (.ci/run with an empty HOME on this 8-core machine, with nothing else running) took 30.7 minutes and 208 CPU-minutes (12416.2 s user, 84.5 s system) and ended SIGNOFF OPEN with exit 0; on 2 cores the same CPU time would need about 104 minutes, inside CI's 120. The four block configurations passed and the three whole-circuit faults and the gate driver's fault were caught. Against the run of dd0c7c0 the whole-circuit benches took 19 % (model) to 40 % (startup) longer, and pfm_logic 55 % longer; the cause of the general rise, whether the selector's added clear path or the machine, was not traced. The wall time of each bench's runs, from their folders' time stamps, was:

| Bench | Runs | Wall time, total | Longest run |
|---|---|---|---|
| dc_trim | 15 | 72.5 minutes | 6.2 minutes |
| startup | 5 | 59.3 minutes | 14.2 minutes |
| regulate | 8 | 31.9 minutes | 4.6 minutes |
| model_dc | 5 | 14.5 minutes | 3.8 minutes |
| pfm_logic | 3 | 9.6 minutes | 3.3 minutes |
| model | 5 | 8.6 minutes | 2.1 minutes |
| trim, window, switch_off | 13 | 5.6 minutes | 0.7 minutes |
| logic_flow, logic_bench | 2 | 1.2 minutes | 1.2 minutes |

`signoff sim signoff/rectifier.toml regulate --corner tt` runs regulate four times: at tt, and at tt with amp 1.3, 1.45 and 1.6 V for the efficiency and control_power rows. The runs at tt and at tt with amp 1.45 V printed identical figures, so one of them is spent twice in every CI run. The locked rows ask for both, and the command does not merge them.

`make regulate` from a fresh clone of 0c73c74, with an empty HOME, set up the Python environment, drew the core and ran the four regulate runs in 160 s of wall time and 602 s of CPU. It printed regulation_typical at 2.67 mV and exits with status 1, because the efficiency and control_power rows miss.

## Power by block

The power bench (scripts/power_table.py, `make power`) copies the top level from spice/rectifier.spice with a 0 V source in the vdd port of each block, runs it as regulate does at 100 uA, and reads each source's mean current over regulate's window. The copy is made at run time from the netlists that the run simulates, so it cannot drift from the top level. On the extracted core of d78d425 at tt (`signoff sim signoff/rectifier.toml power --corner tt` and `--at amp=1.3`), at 144 MHz:

| Block, from the rail | 1.45 V | 1.3 V |
|---|---|---|
| Delay latches, both | 113.7 uA | 60.0 uA |
| Switches' rail port, both | 31.8 uA | 44.1 uA |
| PFM selector | 8.9 uA | 9.5 uA |
| Gate drivers, both | 3.7 uA | 12.7 uA |
| Comparators, both | 2.9 uA | 2.8 uA |
| Divider | 1.9 uA | 1.9 uA |
| OTA | 1.4 uA | 1.4 uA |
| Sense pins | 31.1 uW | 31.6 uW |
| Clock input | 2.0 uW | 2.0 uW |
| Control power | 161.7 uW | 108.6 uW |

These agree with the figures of the review of the drawn core. The latches are 88 % of the rail-fed control at 1.45 V.

## Switch width

With the 40 um switch the rail collapsed at ss, 0 C and 1.3 V (about 0.85 V, regulate) because the cap-limited pulse carried 0.53 to 0.62 pC against the 0.56 pC that 100 uA and the rail-fed control need at 144 MHz. At 56 um the same pulse carries 0.71 pC there, 0.82 pC at tt and 0.52 pC at ff, 70 C (window bench at 1.3 V, schematic). In a 4 us schematic run from presets the rail then settled at 1.0055 V at ss, 0 C and 1.3 V and at 0.9815 V at ff, 70 C and 1.3 V, and regulate at tt and 1.45 V gave 4.2 mV, 27.7 % and 105.6 uW against 5.6 mV, 28.0 % and 105.9 uW at 40 um. window_reverse stayed between 0.76 and 1.67 % and switch_off_leak at or below 0.23 uA. At ff the cap's RC, not the width, limits the charge (design review F3).

## Drawn core

The four core blocks are drawn by layout/draw_core.py, and each passes its own configuration (DRC in KLayout and Magic, LVS, and one row on the block alone). The whole-circuit configuration simulates their extracted netlists. The first drawing of the delay latch was one long row under horizontal tracks, 108.5 by 24.8 um, with 212 fF of wiring. Its switching nets (armed 23.7 fF, trip 20.5 fF, rfo 19.1 fF, done 18.3 fF) raised control power at tt and 1.45 V from 106 to 174 uW and cut efficiency from 28 to 22 % in the whole circuit, and the rail collapsed at ss, 0 C and 1.3 V again (3.5 us regulate runs on the extracted core). Its own row, the pulse end at VCON 0.7 V, read 1636 ps at ss against 1400 ps. Redrawn in two rows around one routing channel, 62.3 by 31.2 um, the latch has 185 fF of wiring and the row reads 1337 ps at ss. At ss the end is set by the cap ramp, where each fF on cramp adds about 90 ps, so the cap's resistor now stands folded beside its MIM and end device. armed, trip and done still carry 17 to 23 fF each, because every terminal of the present device style costs about 1 fF in contacts and poly.

In the whole circuit the drawn latch fails at ss and 0 C. In the window bench at ss, 0 C and 1.3 V, armed completes only to about 0.8 V before the trip, against 0.93 V with the schematic latch, and the switch gate then falls from 1.33 V to 0.32 V over 0.6 ns, against 0.4 ns to 0.08 V. The gate is low near the node's peak only, so the pulse carries 0.018 pC (window_reverse 21 %) where the schematic carried 0.73 pC. With every other block extracted and the latch alone back on its schematic, the same bench gives 0.49 pC and 0.23 %. In this bench wake falls at the zero crossing that starts the enabled cycle, which cuts the completion pair, so the sampled level alone sets armed. regulate at ss, 0 C and 1.3 V then collapses to 0.82 V and start-up there falls back to 0.71 V after the hand-over (CI run of 05d4abb). In the whole circuit at ss, 0 C and 1.3 V the same happens at 144 MHz, where wake stays high: armed reaches only 0.7 to 0.8 V before the trip, the gate falls after the node's peak, and after the pulse it stays between 0.1 and 0.5 V through the low half-cycle, so the switch conducts back from the rail (regulate trace at 0.4 us). Four changes were tried on the window and regulate benches at ss, 0 C and 1.3 V, none of them landed:

| Change | Result |
|---|---|
| gate pull-up from vmax doubled to 24 um, and the nMOS hold from the rail to 16 um | regulate still falls to 0.82 V |
| arming pMOS pair doubled to 12 um each (extracted netlist scaled, because the drawing had no room) | the pulse carries 0.595 pC but lasts 2.5 ns, and 74 % of it flows back |
| both of the above | 105 % reverse charge |
| cap resistor shortened from 60 to 48 um in schematic and layout | 0.045 pC at ss, 0.50 % at tt and -0.95 % at ff |

At ss the pulse both starts late (armed low) and ends late (the extracted cap is slower than the schematic's), so arming, the gate's return and the cap's length have to be redesigned together.

A fifth attempt, with the loop model's charge bench at hand, edited the extracted netlists (window and charge benches, scratch runs, not landed). With both devices of the arming pair made pfet_01v8_lvt of L 0.35 um, armed completed to the rail before the trip at ss, 0 C and the pulse carried 0.65 pC, but 71 % of it flowed back, because the gate returned late. Widening the armed_b inverter's pMOS in the driver from 4 to 12 um, so that the gate's hold device lifts the gate before the node falls through the rail, brought that to 36 %, and cutting the cap resistor from 60 to 48 um brought it to about zero. At ff, 70 C, however, the lvt trip-gated device turned on again while the end devices held armed low and cut the pulse to 0.35 pC. With the lvt device on wake_b only, the wider armed_b pMOS and the 48 um cap, window_reverse read 1.8 % at ss, 0 C, -0.2 % at tt and -1.1 % at ff, 70 C, with 0.57, 0.83 and 0.82 pC a pulse. But the charge bench at ss, 0 C and 1.3 V then gave at most 0.41 pC of net charge a cycle against the 0.79 pC that 100 uA and the control need, because an armed cycle's control draw (about 0.7 pC at ss, and 0.8 pC at tt) takes most of the forward charge, and at ss, 0 C and 1.6 V VCON could not bring the charge below 2.05 pC, because the VCON ramp is too slow there. The ss corners therefore need a lighter pulse path (the control draw) and a stronger VCON ramp as well as the arming, which is more than a change of device sizes.

Magic extracts the cap and on-time resistors as res_high_po_0p35, whose model gives about 67 kOhm for l = 60 um where the schematic's generic res_high_po gives 55 kOhm, so the extracted cap ramp is about 20 % slower than the schematic's.

## Start-up

From a discharged rail with 10 kOhm, the first cut's rail stopped between 0.20 V (ss, 0 C, 1.3 V) and 0.58 V (ss, 0 C, 1.6 V), and at 0.47 V at tt (startup bench, CI run of a56fb11), because the main switches are off while armed is low. Three failures followed on the way to the start-up path in Dinrex architecture, section Start-up, all in schematic startup runs.

- A start-up switch of 20 um started the rail at tt (settled in 4.61 us, peak 1.049 V), but at ss, 0 C and 1.3 V it brought the rail only to 0.81 V in 6 us. The control does not work below about 0.8 V at that corner, so the start-up switch carries the rail alone until the hand-over, which the detector sets at 0.99 V there. At 60 um the rail passes 0.98 V at 3 us and settles by 3.1 us.
- At ss, 0 C and 1.6 V the rail overshot to 1.135 V. The OTA sits at its floor during the whole start-up, because the divider reads below vref, and slews up at about 1 V/us, so the main switches ran at full width for about half a microsecond after the hand-over. An nMOS that pulled VCON towards the rail from enable reached only 0.43 V at ss and 0 C and left a 1.113 V peak. A 1 um pMOS on VCON alone, gated by started, was too weak at that corner, and the compensation node, 0.73 us behind VCON through its resistor, pulled VCON back down after the release (1.133 V peak).
- Holding both the OTA's output and its compensation node at the rail with pMOS devices of 2 and 4 um, gated by started, gave a 1.0995 V peak at ss, 0 C and 1.6 V and 0.999 V at ss, 0 C and 1.3 V. That margin of 0.5 mV is the third recorded attempt at this corner's peak.

## PFM stepping

`make pfm` ran pfm_down (100 uA from 144 MHz, 3 us) and pfm_step (8 to 80 uA at 1.5 us from the 18 MHz state, 3.5 us) on schematic netlists with the 40 um switch. Both decks ran to the end at both corners.

| Run | Corner | Result |
|---|---|---|
| pfm_down | tt | Stays at 144 MHz. The rail holds 0.9948 V with a 4.8 mV excursion, so the selector never steps down to 36 MHz at 100 uA. |
| pfm_down | ss, 0 C, 1.3 V | The rail falls to 0.77 V (200 mV excursion) at 144 MHz, as regulate showed for that switch. |
| pfm_step | tt | The 8 uA state leaves 18 MHz before the step (r18 low at 1.4 us), with the rail 11.7 mV low at 0.9883 V. After the step the rail dips 5.4 mV and ends at 0.9945 V at 144 MHz. |
| pfm_step | ss, 0 C, 1.3 V | The 8 uA state also leaves 18 MHz before the step, with the rail at 0.9979 V. After the step the rail dips 14.5 mV and ends at 0.9841 V at 144 MHz. |

At 36 MHz a pulse must carry about 1.7 pC, which the cap-limited pulse reaches at no corner, so the selector's full flag keeps it at 144 MHz at 100 uA. That the 8 uA state leaves 18 MHz at both corners means that the full flag fires at 8 uA too. The flag's threshold against the pulse at 18 MHz is still open (signoff/pending, rates_36_18).

## Planted faults

A fault must fail a row that a short bench measures, because each fault reruns its row at every corner. Four slips were tried first on the window and switch_off benches, and none was caught:

| Slip | Figure with the slip (tt unless named) |
|---|---|
| comparator reset gated by its own node instead of the opposite node | window_reverse 1.71 %, forward charge halved to 0.29 pC |
| comparator sense gate on vss instead of the replica bias | window_reverse 1.34 % |
| gate driver's end pull-up gated by trip instead of armed | window_reverse 1.23 %, pulse 0.85 ns |
| rf-side vmax selector gated from the rail instead of its bias | switch_off_leak 0.14 uA at ff, 70 C, 1.6 V |

The hold device from the rail and the trip node's own reset keep the reverse charge small in all three pulse-path slips, so these benches can't tell them apart from the design. The fault that is kept, trim_bits_crossed, crosses trim bits 3 and 4 at the divider's segment shorts. trim_step then reads 93.7 to 97.4 mV at the five corners against its 10 mV limit (signoff run --only faults on the working tree).

The fault that moves a figure of the model, rail_cap_half, instances the rail MIM with 275 units instead of 550. The model reads the MIM from the top level, and its load step at tt grows from 20.6 to 33.7 mV against the 30 mV of the project row load_step_typical (the model run by hand on the tt block readings of the model bench on 4ad83ec with half the rail capacitance). A compensation cap of a tenth of its area was tried first. It took the margin from 22.1 to 6.6 degrees, but both fail the 45 degrees of loop_stability, and the load step grew only to 24.5 mV, so no row that passes could catch it.

## Corner crossings

`make crossings` runs each block's shortest bench once at four crossings that the specification's ranges allow, on the extracted core: ss at 70 C, ff at 0 C with the low rail (0.97 V), ss at 0 C with the resistors and capacitors at their low corner, and ff at 70 C with them at their high corner. It reads signoff/crossings/crossings.toml, which CI does not run. The run here took 1189 s of CPU.

| Row | Limit | Crossings | Result |
|---|---|---|---|
| trip_delay (comparator) | 20 to 260 ps | 84.9 to 195.5 ps | met |
| gate_fall (gate driver) | at most 700 ps | 299.8 to 603.0 ps | met |
| pulse_end (delay latch) | 50 to 1400 ps | 304.0 to 921.2 ps | met |
| off_leak (power switch) | at most 400 nA | 1.3 to 254.6 nA | met |
| window_reverse | at most 5 % | 24.8 % at ss, 70 C; 38.8 % at ff, 70 C with high resistors and capacitors; -3.1 % at ss, 0 C with low ones, where the pulse carries only 0.047 pC; -0.64 % at ff, 0 C | missed |
| switch_off_leak | at most 1 uA | at most 0.27 uA | met |
| trim rows | as in CI | 10.9 % and 8.9 % of range, steps up to 7.45 mV | met |
| pfm_logic | 0 failures | 0 | met |

The cap ends the pulse after an RC of a poly resistor and a MIM, whose corner is independent of the transistors'. A long RC with fast devices, or with devices slowed by heat at ss, holds the switch on after the node has fallen below the rail, and a short RC with slow devices ends the pulse almost before it starts. The cap must track the devices' speed, for example with its charging current taken from a device of the driver's own kind, before these crossings can be met (signoff/pending, corner_crossings). The OTA gives 26.6 to 28.6 dB at the crossings.

## Logic flow

`make logic-flow` takes rtl/pfm_selector.sv through the stock OpenROAD flow on sky130hd, from synthesis to detailed routing, with two threads and the router's seed fixed at 1. Its configuration and constraints are in flow/pfm_selector. The script then extracts the routed design with OpenRCX and times it in OpenROAD at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners of sky130_fd_sc_hd, one corner in each session, with a 5 % derate early and late. It prints the worst setup and hold slack over both corners and the router's DRC and antenna violations. Under `signoff sim` or `signoff run` the work goes to the bench's own folder, and otherwise to build/logic_flow.

The figures below come from `signoff sim signoff/rectifier.toml logic_flow` on commit f748125.

| Figure | Value |
|---|---|
| Die, core | 60 x 60 um, 49.2 x 49.0 um |
| Cells after synthesis | 45 (562 um2, 12 flip-flops) |
| Cells after routing, without taps and fill | 60 (design area 743 um2, 31 % of the core) |
| Worst setup slack | 0.1775 ns, slow corner, wake output |
| Worst hold slack | 0.1603 ns, fast corner, count[0] to itself |
| DRC and antenna violations | 0 |
| CPU time of the script | 115 s |

The core is larger than the cells need because it must span the platform's met4 and met5 straps (27.2 um pitch).

The port budgets count from the clk pin, because the latches use clk as it enters the block. The clock tree's 0.51 to 0.55 ns at the slow corner is therefore charged to the selector.

| Port | Budget | Reason |
|---|---|---|
| full, long | settled 2.0 ns after the clk rising edge, captured at the falling edge | the latches set them during or just after the pulse |
| rail_ok | recovery as full and long, no removal check | it rises at any phase of clk, and only count[0] leaves its reset state at the first edge |
| wake | valid 2.5 ns after the clk rising edge | the rfn latch samples it onto armed while rfn is low, in the first half-cycle |
| r144, r36, r18 | valid within the half cycle after the clk falling edge | only the benches read them |

With wake at 2.0 ns, as the RTL testbench samples it, the slow corner missed by 0.11 ns. The path is 0.55 ns of clock tree, 1.16 ns of a dfstp_1 and 0.20 ns of output buffer, and repair could not shorten it. A larger flip-flop made it worse (dfstp_2 -0.15 ns, dfstp_4 -0.29 ns). Budgets counted from the mean clock arrival at the registers moved the miss to the flags at the falling edge (-0.29 ns).

Note that the Liberty corners are at 1.60 and 1.95 V, while the selector runs from the 1.0 V rail. The PDK has no sky130_fd_sc_hd view below 1.28 V. The flow therefore shows that the RTL maps, routes and meets its port budgets in standard cells, but not that a cell version would work in the rectifier. wake leaves the routed block 2.12 ns after clk at the slow corner, against 551 ps for the transistor selector's wake stage at ss (section PFM selector).

## Loop model

dinrex/model.py describes the loop from block readings that the `model` and `model_dc` benches make at each corner (scripts/model_bench.py with the decks in benches/model). The charge bench steps VCON through 25 levels, one RF cycle each, with both halves armed and the rail held at 1.0 V, and reads the net charge into the rail in each cycle, the up switch's reverse charge, its on-time and the full and long flags. The OTA bench reads the divider and OTA from the rail to VCON, loaded by both latches, as a DC sweep, an .ac run at the 100 uA operating point and a .noise run. The selector and rail MIM benches give the selector's rail current and the rail capacitance.

- The first charge bench held each level for two cycles and measured the second. One cycle a level, set a quarter cycle ahead while the up node is low, gave the same charge within 0.2 pC at tt and let 25 levels run in the time of 13.
- A two-pole, one-zero fit of the OTA's response, weighted by 1/|H|, followed the feedthrough above 25 MHz and missed the DC gain by three times. The margins now use the measured points directly, and the transient model uses a one-zero, three-pole fit up to 5 MHz (within 1.3 % at tt), read as the input pole, the transconductor and the output network.
- The first transient model ran the fitted response as a linear state space. When a load step clipped VCON, its states wound up and the rail ran away in a limit cycle. The network's two nodes are now clipped at the rails, and the transconductor's current saturates at the tail current (about 2 n kT/q of input, with n = 1.5).
- KLU does not run .noise in ngspice 45, so the OTA deck switches to the sparse solver for it.

At ss, 0 C and 1.3 V the drawn latch's pulse carries less than the control draws at every VCON, and at ss, 0 C and 1.6 V VCON cannot end the pulse before 2.27 pC (charge bench), so no VCON carries 100 uA at 144 MHz and the model prints no figure at either ss corner. This agrees with regulate there.

model_dc starts its whole-circuit run from the model's own operating point (rail and VCON) and reads 32 RF cycles after 64, so the run is short. Started there, it reads the model's DC output only if the circuit holds it, and a rail that moves by more than 1 mV inside the window gives no figure.

## Compensation

With the OTA's compensation as built (Rc 800 um of res_high_po, Cc 22.2 um square, zero at 197 kHz) the model gives 22.1 degrees of phase margin at tt and 28.3 and 17.4 degrees at ff, 70 C, 1.3 and 1.6 V (model bench on commit 4ad83ec). The loop crosses over at about 1.5 MHz at 144 MHz, above the output pole that Rc makes with the 134 fF of the latches' starving gates on VCON (1.3 MHz), because the charge a cycle falls by about 30 pC/V around the operating point. At 18 MHz the same loop crosses over about six times lower. The whole circuit still regulates with it, with 0.8 mV of ripple at tt. Three attempts at the 45 degrees of loop_stability were made, and none was kept.

| Attempt | Model, least margin (tt, ff 1.3 V, ff 1.6 V) | Whole circuit |
|---|---|---|
| Rc halved, Cc four times the area | 46, 49 and 44 degrees (OTA .ac with each corner's charge table, scratch) | not run |
| Rc 300 um, Cc 62.8 um square (about 7.9 pF, zero at 67 kHz) | 56.6, 52.3 and 52.7 degrees (model bench on bcc672f) | regulate unchanged within 0.4 mV at tt and ff, 70 C, 1.6 V, and settled at ff, 70 C, 1.3 V (17.6 mV). Start-up at tt peaked at 1.178 V and had not settled after 6 us, and at ss, 0 C, 1.6 V it peaked at 1.316 V. pfm_step at tt fell to 0.930 V after the step to 80 uA, against a 5.4 mV dip before |
| the same, with the compensation node's start-up hold widened from 4 to 32 um | as above | start-up at tt peaked at 1.144 V and still had not settled after 6 us |

The start-up runs show the cause (a 3 us run at tt with VCON and the compensation node saved). The hold devices cannot hold the compensation node at the rail below about 0.7 V of rail, where their gate drive is under threshold, and the OTA pulls it towards ground while the divider reads below the reference. At the hand-over, 0.8 us in, the 7.9 pF node was at 0.29 V. The OTA's 1 uA tail then slews it at about 0.13 V/us, and VCON can sit only I Rc, about 0.3 V, above it, so the pulses stayed long for more than a microsecond and carried the rail to 1.14 V. With 1 pF the node follows the rail within the hand-over. More margin therefore needs a start-up path that sets the compensation node at the hand-over (design review F2, F4), or an OTA whose output can slew faster than its tail current allows. The compensation was returned to its first values.

## PFM hunting

The model steps the selector as the RTL does. At tt with 80 uA the selector should hold 144 MHz, but the operating VCON (0.702 V) sits just above the VCON below which the long flag is set (about 0.70 V, between charge levels 0.68 and 0.72 V). The selector then steps down to 36 MHz after two check periods, which cannot carry 80 uA, the rail falls by about 25 mV, full steps it back up, and the cycle repeats every 2 us or so. The model's load step at tt reads 20.6 mV with the compensation as built and 35.1 mV with the slower compensation of the second attempt above. The long flag's threshold must sit at a pulse that 36 MHz could carry four times over, which is a change to the latch's on-time ramp (design review E3, C3).

## Model records

`make model-records` runs the model bench at tt at 0, 27 and 70 C and holds the trim code that the 27 C reading picks. On the tree of commit 579ace3 (extracted core, the OTA's first compensation) the 27 C reading was 0.9972 V, which keeps code 16, and the rail then read 1.0037, 0.9972 and 0.9887 V at 0, 27 and 70 C, an error of +3.7, -2.8 and -11.3 mV. The least phase margin was 37.5, 22.1 and 18.6 degrees, and the load step 7.6 to 20.6 mV. The model bench also prints the load regulation at each corner. Between 8 and 100 uA the rail at tt stayed between 0.9962 and 0.9996 V, with the selector at 36 MHz at 8 and 20 uA and at 144 MHz above, and at 0 and 70 C it fell by 2.4 and 1.1 mV from 8 to 100 uA at 144 MHz.

## Third pulse path

The blocks of the third pulse path (Dinrex architecture) were built and measured on block benches from their schematics, each at tt, at ss and 0 C, and at ff and 70 C, before any whole-circuit run. They are kept in the history, not in the tree: the power stage at 7ead19b, the delay latch at 147b335, their wiring into the top level and the whole-circuit benches at 5c2a1f7, and the three window timer attempts at 49b7a2b, 02065f7 and 6b7baa3 (`git show COMMIT:spice/window_timer.spice`). The top level still runs the second pulse path, because the window timer does not work yet.

### Power stage

The stage_window bench holds the tank, both switches, drivers and comparators, with armed from a source that falls 1.80 ns after the tank's zero crossing and every fourth cycle armed. With the end fixed in time, the switch opened well before the window's end at every corner, so an end placed a fixed time after the zero crossing suits the whole corner range. The charge grows slowly with width, because the switch gate falls only about 0.4 ns after the window opens.

A first cut widened the switch to 224 um with a 0.8 pF MIM on vmax, because without it the wide gate stalled near 0.34 V at ss, 0 C (the pull-up takes the gate's charge from vmax, and vmax sagged). That MIM made the stage pump charge into the rail at 1.6 V (25.6 uA a port at ss, 0 C), which the loop cannot stop at light load. The rail drew the rest back through the vmax selector, whose tank-side device, biased a threshold below the rail, drained vmax into the node in every cycle. The kept stage (commit 7ead19b) gates that device from the rail, drops its bias string and the MIM, and drives the boost device's gate from the switch gate through about 5 kOhm of res_high_po, so the boost stays on until the gate is up and the tank supplies the turn-off charge. The switch is 140 um at L 0.16 um, because L 0.15 um leaked 498 nA at ff, 70 C (off_leak, limit 400 nA).

| Width (L 0.16 um) | tt, 1.45 V | tt, 1.3 V | ss, 0 C, 1.3 V | Opening before the window's end, ss, 0 C, 1.3 V | Driver energy a pulse, tt |
|---|---|---|---|---|---|
| 112 um | 2.31 pC | 0.954 pC | 0.699 pC | 441 ps | 378 fJ |
| 126 um | 2.52 pC | 1.06 pC | 0.793 pC | 415 ps | 401 fJ |
| 140 um, kept | 2.73 pC | 1.15 pC | 0.886 pC | 363 ps | 435 fJ |
| 168 um | 3.07 pC | 1.30 pC | 1.03 pC | 272 ps | 486 fJ |

With 140 um the switch opened 441 to 765 ps before the window's end at the other corners and 374 to 748 ps at the four crossings. The rail port drew 5.8 and 6.1 uA at tt, 1.45 V with every fourth cycle armed, and 23.4 uA a port with every cycle armed. With no cycle armed, or one in eight, the stage drew 0.1 to 2.9 uA from the rail at 1.6 V at every corner, so it no longer pumps. off_leak read at most 227 nA, switch_off_leak at most 0.213 uA, gate_fall 229 to 439 ps into 370 fF and trip_delay 89 to 199 ps.

### Delay latch

The kept latch (commit 147b335, latch_window and delay_latch_block) arms through one 4 um pMOS from a local wake buffer, gated by an inverter of the opposite node that the node itself supplies. Its VCON ramp starts when the node passes an nMOS threshold, and its detector's pull-up is a pMOS from the node, so vend's rising edge costs the rail nothing. Two small devices gated by trip and the opposite node hold armed low while trip is still high, so the switch gate cannot fall in the low half-cycle.

| Figure (latch_window) | tt | ss, 0 C, 1.3 V | ss, 0 C, 1.6 V | ff, 70 C, 1.3 V | ff, 70 C, 1.6 V |
|---|---|---|---|---|---|
| Window-limited charge, VCON 0.5 V (56 um switch) | 1.630 pC | 0.583 pC | 2.161 pC | 0.955 pC | 2.913 pC |
| Charge at VCON 0.85 V | 0.0025 pC | 0.0040 pC | 0.0128 pC | 0 | 0.0013 pC |
| armed at the trip | 100 % | 95.2 to 96.6 % | 96.2 to 97.8 % | | |
| Least time from trip's reset to arming | 158 ps | 248 ps | 193 ps | 87 ps | 96 ps |
| Latch power at 144 MHz, VCON 0.7 V | 7.48 uW | 6.38 uW | 6.84 uW | 8.41 uW | 8.83 uW |
| Latch power at 36 MHz, VCON 0.7 V | 3.29 uW | 2.72 uW | 2.88 uW | 3.82 uW | 3.89 uW |

The drawn second-path latch draws 57 uW at tt and 1.45 V (power bench). The first cut of the new latch let 0.50 pC through at ss, 0 C, 1.3 V and 1.71 pC at 1.6 V with VCON at 0.85 V, because its detector's pull-up was a rail pMOS. The charge falls steeply, from the window-limited value at 0.65 V to almost nothing at 0.8 V, which raises the loop's gain.

### Window timer and flags

Three attempts at a timer locked to the clock were made, none of which works at ss, 0 C:

| Attempt | Result (window_timer_block) |
|---|---|
| Bang-bang loop: calibration ramp, capture latch, switched-capacitor pump on vtime, matched end ramps | No lock at ss, 0 C. At tt the loop stopped stepping once its capture latch sat at mid-rail, and the line fired at 3.03 ns. 43.5 uW at tt. |
| Eight starved inverters locked to T/2 by a linear phase detector, end at the middle tap | Locked at tt (3.39 ns) and ff, 70 C, but not at ss, 0 C, where even the fastest line needs about 5.2 ns, because every plain pfet_01v8 rise is slow (three small stages took 1.94 ns). The buffers after the taps put wend_up at 2.41 ns at tt against 1.736 ns. 11.3 uW at tt. |
| One calibration ramp, precharged by a pulse at clk's rising edge and locked to clk's falling edge by a linear phase detector with series-stack pumps, and three matched copies with smaller MIMs | Did not lock at tt or ss, 0 C. The fixed delay from clk's edge to a ramp's firing (precharge pulse and detector) was about 1.9 ns at tt and over 4 ns at ss, so no capacitor ratio brings the end near 1.75 ns. 39.8 uW at tt. |

A pfet_01v8 gives 7.9 uA a micron at ss, 0 C, and a 4 um device took 422 ps to raise 10 fF, so every rising edge in the timed path costs about as much as the margin. Every attempt put a pfet_01v8 rising edge from the rail into the timed path (a precharge, a detector's second stage, a line's pull-up or an output buffer) outside the loop, or made the loop's fastest setting too slow at ss. A fourth design should keep every rising edge inside the loop and every edge outside it an nMOS one: for example ramps that are reset to ground by an nfet_01v8_lvt and charged through the calibrated device, detected by an nMOS-input inverter near 0.45 V, or a line of four stages of T/8 each whose middle tap drives the load itself, with every stage loaded alike. The flags of both attempts never set full at ss, 0 C, 1.3 V (pulse_flags_block, 9 failures), and drew 2.8 to 5.4 uW at tt.

### Whole circuit with an ideal end

To check the latch and the stage together before the timer exists, one scratch run replaced the window timer with ideal sources (window end at T/4, mark at 1.55 ns after each zero crossing) and ran regulate at tt and 1.45 V on the schematics. This is not a design figure, because an ideal source stands between the blocks. The rail regulated at 0.9995 V with 2.0 mV of ripple, but at 144 MHz, with 67.9 uW of control power (18.0 uW from the sense pins) and 26.6 % efficiency, although the run started at 36 MHz. From the presets' VCON the first pulses at 36 MHz were too small, the window end set full, and the selector stepped up. At 144 MHz and 100 uA a pulse carries about 0.52 pC, which passes the mark, so the selector never steps down. Stepping down needs a mark above 150 uA / 288 MHz = 0.52 pC and below Qmax / 4 = 0.68 pC (140 um, tt, 1.45 V), a window too narrow to hold over the corners. The switch must carry about four times the 144 MHz pulse in the window before the rate ladder can work at tt. A second scratch run with the mark at 1.63 ns, where a pulse carries about Qmax / 4, and VCON preset to 0.670 V gave the same outcome (0.749 mV, 144 MHz, 26.8 %, 68.0 uW). The first rate clock, 50 ns in, stepped the selector up, because at that VCON the 36 MHz pulses were still window-limited (the rail rose to 1.015 V), and the first-cut flags read the switch gate, which returns about 0.25 ns after the end.
