Design review
=============

The plan of Dinrex was reviewed before any block was designed. Reviewers who had no part in the plan were given only the specification and the plan, and worked concrete cases through it by hand. Each fault they could show is listed below with its fix and the run that covers it. A second reading of the plan, against the specification alone, added the cases S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up from 0 V at ss, 0 C, 1.3 V. A tie device with its gate on the dead rail holds the switch gate at rf, so only the p+/n-well diode conducts and the rail stops near 0.57 V, below the 0.6 V at which the control wakes.
     - serious
     - A res_high_po of at least 1 MOhm from each switch gate to vss holds the switch on with no supply. The off level comes from the driver's last stage on vmax.
     - startup bench, rows startup_time and startup_peak at every corner
   * - R2
     - ff, 70 C, 1.6 V, 8 uA. A driver on vdd holds the off gate at vdd while rf peaks 0.6 V higher, so the off switches pass 18 to 47 uA and the loop loses control.
     - serious
     - The driver's last stage and its n-well sit on vmax, the higher of rf and vdd.
     - switch_off bench, row switch_off_leak (at most 1 uA) at every corner
   * - R3
     - ss, 0 C, 1.3 V, full pulse. An anticipating release opens the switch 0.5 ns late, reverse charge grows with the pulse, and the loop's sign reverses at the top of the PWM range.
     - serious
     - The latch caps the pulse so that the switch opens at least 100 ps before rf falls back to vdd at 1.3 V. The comparator anticipates on the rising edge only. Full means the pulse reached its cap.
     - window bench, row window_reverse (at most 5 % of the forward charge) at every corner with amp 1.3 V
   * - R4
     - Divider at DC. Trim segments in the grounded leg make the step grow as the square of the code, 11.1 mV at the top code.
     - serious
     - Segments at the vdd end of the upper leg, shorted by pMOS switches, so the rail is linear in code (7.0 mV steps).
     - trim bench, rows trim_corrects_high, trim_corrects_low and trim_step
   * - R5
     - Every corner, 100 uA. A selector left unset changes rate inside the measuring window and dips the rail by about 23 mV.
     - serious
     - Whole-circuit DC runs preset the rail, VCON, the compensation node, the selector (36 MHz) and its counter. A run whose rate changes, or whose mean moves by more than 1 mV between the halves of its window, prints no figure.
     - regulate and dc_trim benches
   * - R6
     - From start-up the selector ends at 144 MHz, where the pulse is 0.41 ns and an empty flag at the PWM floor never fires. Control power reaches 51 uW.
     - serious
     - Empty is a pulse width: every pulse of a check period shorter than 0.5 ns. Up-steps act at the next divide-by-eight edge while the pulse is full.
     - pfm_logic bench (row pfm_logic); whole-circuit stepping in ``make pfm``, outside CI; row control_power
   * - R7
     - A current-starved delay makes the power stage's gain follow the load current (3.4 times lower at 8 uA), and the pulse train's delay at 18 MHz costs 40 degrees at 4 MHz.
     - serious
     - A latch delay that falls linearly with VCON keeps the gain near the square root of the current. Compensation is set at the highest gain.
     - model rows loop_stability and load_step (pending until the model exists)
   * - R8
     - ff, 70 C, 1.3 V, 100 uA. The OTA's tail sits near 0.37 V, so VCON below 0.47 V puts the input pair in triode and the rail drops 14 to 31 mV.
     - serious
     - VCON works between 0.5 and 0.85 V at every corner. The latch's starving device is nfet_01v8.
     - ota bench prints the output range at every corner; pulse_gen prints the width over VCON; rows regulation and dc_trimmed at ff, 70 C
   * - R9
     - The RF source scaled at tt only. The MIM corners detune the tank and cut the pin amplitude by 2 %.
     - moderate
     - The RF source is scaled at every corner from the corner's MIM capacitance, so that the open pin amplitude equals amp. An open-tank replica in the same run measures it.
     - regulate prints rf_open_v, row rf_scaling (within 0.5 %)
   * - R10
     - The comparators draw their bias from rf, so control power read on vdd_ctl leaves out up to 4 uW.
     - moderate
     - The comparator inputs are separate pins, tied to rfp and rfn through 0 V sources. Control power includes their power, and efficiency counts it as drawn from the tank.
     - regulate, row control_power
   * - R11
     - CPU. At 66 points an RF cycle the 100 ps edges and 0.15 ns pulses are not resolved; at 180 points CI would take 63 minutes on 8 cores.
     - serious
     - The transient step is at most 40 ps (174 points a cycle). DC runs measure 1 us after 1 us from presets, and start-up runs 6 us.
     - CPU time recorded in the design notes
   * - S1
     - Start-up, 10 kOhm. Near 0.6 V the flip-flops can wake with no rate bit set, or at 18 MHz in a skipped cycle. Wake stays low, both switches are held off, and no pulse exists to flag full, so the rail can hover near 0.6 V.
     - serious
     - A rail detector in the selector forces the 144 MHz state and wake while the rail is below the level at which the flip-flops clock.
     - pfm_logic bench ramps the rail from the no-bit and the 18 MHz skipped-cycle states (met). The whole-circuit start-up still stops near 0.47 V at tt, below the detector's release, for a cause not traced yet (rows startup_time and startup_peak, pending)
   * - S2
     - No CI row shows that the transistor selector steps between 36 and 18 MHz. Every whole-circuit run is preset to 36 MHz, so a wiring slip that never shifts from 18 to 36 MHz passes every row, and a slow part at 1.3 V then falls out of regulation on a step from 8 to 100 uA.
     - serious
     - A bench drives the transistor selector alone with full and long through every transition and illegal state, with the counter preset, against the expected sequence.
     - pfm_logic bench, row pfm_logic; comparison with the RTL is pending until the RTL exists

Review of the changed plan
--------------------------

The first transistor cut changed the plan: a common-gate nMOS comparator, a 20 um switch with a boost device on vmax, 144 MHz at 100 uA, a 320 kOhm lower divider leg and a rail detector. A reviewer who had no part in the design was given only the specification and the changed plan, and worked cases through it by hand. The findings stand below. Cases marked open are not fixed in this cut, and the rows that show them are in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - C1
     - The pulse path is too slow for the window. At tt and 1.3 V the gate falls 1.77 to 2.04 ns after the zero crossing, which leaves at most 30 to 66 uA at 144 MHz. At ss and 0 C the path takes about 2.8 ns and the gate falls after the window has closed, so the switch conducts only in reverse.
     - serious
     - Open. Launch the pulse ahead of the crossing (for example from the opposite half's trip, through a delay locked to this half's comparator), and budget the path at ss, 0 C and 1.3 V.
     - regulate at 1.3 V and at the slow corners, row window_reverse (all pending)
   * - C2
     - The fixed 1.17 ns cap runs past the window at 1.3 V, so net charge falls as VCON falls below the value that ends the pulse at the crossing. Any demand above the in-window maximum pins VCON at its floor and the rail collapses.
     - serious
     - Open. End the pulse on a reverse-current detector or at the falling crossing, and keep the RC cap inside the window as a backup. Seen in regulate at tt and 1.3 V, where the rail fell to 0.75 V.
     - row window_reverse; regulate at tt and 1.3 V (pending)
   * - C3
     - The rate ladder hunts. With the pulse starting after the peak, charge grows at most linearly with width, so every load from about 25 to 85 uA at tt and 1.45 V is empty at 144 MHz and full at 36 MHz. At ff, 70 C and 1.6 V the 100 uA pulse is about 0.38 ns, so the selector steps down within one check period.
     - serious
     - Open. Make empty depend on the rate and on charge, or use a window comparator on VCON with hysteresis, and preset the rate for each corner.
     - ``make pfm`` (not yet run); regulate at the fast corners prints no figure when the rate changes
   * - C4
     - The loop gain is about 7.5 times lower than the plan's estimate, because the pulse ends near the falling crossing with little overdrive. Crossover falls near 0.13 MHz, and the gain varies by more than 3 times over load and amplitude.
     - serious
     - Open. Redo the compensation once the pulse timing is fixed.
     - model rows loop_stability and load_step (pending until the model exists)
   * - C5
     - A load step between 8 and 80 uA misses 30 mV both ways. Full needs VCON to move 0.25 V, by which time the rail is 42 mV down, and two up-steps can each wait 55.6 ns. On the way down the shortest pulse carries 63 uA at 144 MHz for a whole check period.
     - serious
     - Open. Step up on a fast undervoltage or VCON threshold, and step down on VCON at its top.
     - model row load_step (pending)
   * - C6
     - The power budgets were kept at 36 MHz. At 144 MHz control power is about 51 uW and the drivers draw about 40 uW, so efficiency falls near 41 to 47 %.
     - serious
     - Open. Measured at tt: control power 53 uW and efficiency 34 % at 1.45 V, 31 % at 1.6 V. Cutting the comparator's load current at its trip and the selector's clocking are the first steps.
     - rows control_power and efficiency (pending)
   * - C7
     - VCON and the compensation node are preset to the tt value at every corner and amplitude. About 0.1 V off, the 0.8 us compensation tail moves the mean by 1.4 mV between the window's halves, so the bench prints no figure.
     - moderate
     - Open for corners other than tt. Presets for each corner come after the pulse timing is fixed.
     - regulate and dc_trim at the other corners (pending)
   * - C8
     - A master-slave flip-flop cannot meet 200 ps clock-to-output at ss and 0 C, where one inverter takes 590 ps, so wake and the divide-by-eight edge land late, and a flag may be cleared by the next set before it is sampled.
     - minor
     - The selector counts falling clk edges and samples full and long half a cycle from the clk rising edge.
     - row pfm_logic at every corner
   * - C9
     - The OTA term of the DC error budget is understated. Each volt of VCON moves the output by 73 mV, and VCON moves about 0.13 V between 1.45 and 1.3 V.
     - minor
     - Open. Steepen the latch's width against VCON, or raise the OTA's gain.
     - row dc_trimmed (pending)
   * - C10
     - The divider's figures were stale after the lower leg changed to 320 kOhm. The step is 3.5/520 of the rail (0.67 %), not 0.7 %.
     - minor
     - Fixed. The trim routine and its tests use 3.5 kOhm over the 520 kOhm string at code 16.
     - tests/test_trim.py, trim bench

Review of the first cut
-----------------------

The first whole circuit was read as at a design review, its netlists and decks by a reviewer who had no part in it and its waveforms by rerunning the project's own decks. The findings and what became of them stand below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - D1
     - Start-up from 0 V at tt, 1.45 V, 10 kOhm. The 1.2 MOhm from the switch gate to vss cannot hold the gate (RC near 60 ns against a 6.9 ns cycle), the switch conducts back in the low half-cycle once the rail nears the pMOS threshold, and the rail flattens at 0.43 V.
     - serious
     - Fixed. The gate resistors are removed. A start-up switch of 60 um in each half is gated from the opposite node until the rail detector fires, and the OTA holds VCON at the rail until then (see F1 to F10). The rail settles in 2.4 to 3.1 us with a peak of 0.999 to 1.0995 V at ss, 0 C (1.3 and 1.6 V) in schematic startup runs.
     - startup at every corner, rows startup_time and startup_peak
   * - D2
     - The long flag fires on every pulse of 0.34 ns or more, because the cap ramp's RC was 70 to 90 ps, so the selector can never step down.
     - serious
     - Fixed. The cap is an RC of about 55 kOhm and 15 fF charged from trip, and long comes from its own on-time ramp, charged only while the switch gate is low. pulse_gen prints long 0 where VCON ends the pulse early (tt, ff).
     - pulse_gen at every corner
   * - D3
     - m=8 without mult=8 gives eight fingers a single finger's mismatch sigma.
     - serious
     - Fixed. Every m=N has mult=N beside it.
     - dc_trim samples
   * - D4
     - dc_trim's trimmed run restarts from the tt presets and is judged inside the loop's settling tail.
     - serious
     - Fixed. The trimmed run starts from the rail that its code implies, the reading from the tt row's VCON, and both wait three loop time constants (0.9 us, from a 0.3 us tail measured on the second pulse path) before 64 RF cycles are measured.
     - dc_trim, tests/test_dc_trim.py
   * - D5
     - Window at 1.3 V: 0.97 to 2.50 ns after the zero crossing. The first cut's turn-on path had three pfet_01v8 rising edges and took 2.8 ns at ss and 0 C.
     - serious
     - Fixed by the second pulse path (Dinrex architecture). trip is pulled up by the tank node itself and the switch gate falls through one nMOS stack. The switch is 40 um.
     - window at 1.3 V (window_reverse), pulse_gen
   * - D6
     - At 144 MHz the drivers and the control draw about 90 uW, and the comparator's load passes about 8 uA while its node is low.
     - moderate
     - Partly fixed. The comparator draws no bias from the tank outside its own half-cycle. The cap charge at tt still forces 144 MHz at 100 uA, so control power and efficiency stay unmet (see E1).
     - rows control_power and efficiency (pending)
   * - D7
     - control_uw leaves out the clock input (3.0 to 3.6 uW).
     - moderate
     - Fixed. regulate counts the charge that the clock pin draws, at the rail voltage, and prints it as clock_uw (about 2 uW at tt).
     - regulate
   * - D8
     - switch_off floors the net rail current at zero, so the held-off stage's own draw hides forward leakage.
     - moderate
     - Fixed. The switch drain is a port of its own (out). switch_off prints the channel current alone (leak_ua, its size) and the stage's draw beside it (stage_draw_ua).
     - switch_off, row switch_off_leak

Review of the second pulse path
-------------------------------

The changed plan of the pulse path (Dinrex architecture, first version) was given with the specification to a reviewer who had no part in it. The reviewer worked cases by hand and with single-device ngspice runs. Its findings are E1 to E8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - E1
     - tt, 100 uA, 144 MHz. The plan's own figures give 58 uW of control power against 50 uW, and about 69 uW at 1.6 V, because trip, the cap ramp and the armed nodes are charged in every cycle. 36 MHz at tt cannot be reached with the cap's 0.95 pC.
     - serious
     - Open. The cap and on-time ramps were shrunk and the arming pair moved to trip, which removed a crowbar current (latch 50 to about 23 uW at tt, VCON at its floor, power fixture). Control power is still above 50 uW at 144 MHz. A larger switch, so that tt runs at 36 MHz, is the remaining lever.
     - rows control_power and efficiency (pending)
   * - E2
     - Start-up from 0 V. With the switches off, the rail charges only through the vmax selector, about 3 uA, so it never reaches the control's working range.
     - serious
     - Fixed as D1.
     - startup at every corner, rows startup_time and startup_peak
   * - E3
     - ss, 0 C, 1.3 V, 24 to 79 uA. A long flag at half the cap time means a third to two fifths of the cap charge, so the selector steps down and back up.
     - serious
     - Partly fixed. long is now measured as the switch's own on-time through a res_high_po and MIM like the cap's, at about 40 % of the cap. The hunting range is not yet checked with a load sweep.
     - make pfm (not run); model load_step (pending)
   * - E4
     - full qualified by the live wake. A wake edge inside a window sets full with no pulse, or misses a real one, and a late wake gives a runt pulse.
     - moderate
     - Fixed in part. wake is sampled onto armed while the node is low, and full is set only after a pulse that conducted (on-time ramp) with the VCON ramp not fired. A wake that rises after the zero crossing can still arm the first up half of an enabled period through the trip-gated pair, which may give one short pulse.
     - window (wake every second cycle), pfm_logic
   * - E5
     - ff, 70 C, 1.3 V. The cap gives 0.52 pC where 0.47 pC is needed, 10 % margin.
     - moderate
     - Improved. The cap RC was lengthened, giving 0.54 pC at ff, 70 C and 1.3 V (window). The rail-fed control current is the larger problem (E1).
     - regulate at ff_70c_rf1v3
   * - E6
     - trip rises 0.34 to 0.52 ns after the crossing, not ahead of it.
     - minor
     - Accepted and documented. trip rises 0.36 ns after the crossing at tt and 0.47 ns at ss, 0 C (pulse_gen trip_lag_ps). The cap is timed from trip, so the lag shifts the window but does not open the switch late.
     - pulse_gen
   * - E7
     - ff, 70 C. The nMOS from the rail lifts the gate only to about 0.3 to 0.5 V, where the switch still conducts.
     - minor
     - Accepted. The comment now says that it stops the switch at tt and ss, and that the vmax pull-up must finish at ff.
     - window at ff_70c
   * - E8
     - ff, 70 C, 1.6 V. pMOS devices on vmax with their gates at the rail leak, and the vmax selector draws from the rail in the low half-cycle.
     - minor
     - Open. switch_off measures the held-off stage's draw from the rail, 15.6 uA at tt, 12.6 uA of it in the vmax selector.
     - switch_off stage_draw_ua

Review of the start-up path
---------------------------

The start-up path, the hold of VCON by started and the 56 um switch (Dinrex architecture, sections Pulse path of one half, Rates and Start-up) were given with the specification to a reviewer who had no part in them. The reviewer worked cases by hand and with a square-law model of the start-up pair fitted to the plan's device figures, and ran no circuit simulation. Its findings are F1 to F10. Where a simulation disagrees with the hand estimate, the run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ss, 0 C, 1.3 V, 10 kOhm. The cross-coupled start-up pair also conducts in reverse for about 0.95 ns on each side of the window, so by hand its rail stops near 0.93 V, below the detector's 0.99 V at that corner, and started never rises.
     - serious
     - Not seen in simulation. In the startup run at ss_0c_rf1v3 (schematic, 60 um start-up switch) the rail passes 0.98 V at 3 us, the path hands over at 3.01 us and the rail settles at 0.9985 V by 3.12 us. The detector's spread (0.74 to 0.99 V) is kept, and the margin at ss is small.
     - startup at ss_0c_rf1v3
   * - F2
     - Brown-out, or a rail already charged above 0.5 V when RF appears. started stays high, nothing holds VCON, the OTA winds down to its floor and the rail overshoots as in the first start-up (1.13 V).
     - serious
     - Open. A soft start of the reference that every hand-over and brown-out re-triggers is the proposed fix. No bench covers a brown-out or a pre-charged rail yet.
     - none yet (pending start_up_windup)
   * - F3
     - ff, 70 C, 1.3 V, 100 uA. The cap-limited pulse carries 0.52 pC against the 0.56 pC needed, so the rail settles about 20 mV low. The 56 um switch does not help at this corner.
     - serious
     - Open. The cap ramp's RC is shortest at ff, and stretching it there needs a bias that tracks the driver. regulate prints the corner's error.
     - regulate at ff_70c_rf1v3 (row regulation)
   * - F4
     - A brown-out leaves the rail at 0.55 to 0.7 V at ss, 0 C. The path is latched off until 0.5 V and the main path cannot run there, so the rail must leak down before start-up re-arms.
     - serious
     - Open, with F2. A re-arm point above the main path's lowest working rail is needed.
     - none yet (pending start_up_windup)
   * - F5
     - After the hand-over the charging pMOS of enable still conducts in every high half-cycle against the nMOS that started holds on, drawing from the tank and setting the re-arm point by a ratio.
     - moderate
     - Open. The held-off draw is part of switch_off's stage_draw_ua, and the efficiency row counts it.
     - switch_off, regulate pce_pct
   * - F6
     - tt, 144 MHz. Control power stays above 50 uW, and the wider switch does not make 36 MHz reachable (1.7 pC needed, 0.82 pC available).
     - serious
     - Open, as E1.
     - row control_power (pending)
   * - F7
     - The 56 um gate costs 12 to 15 uW more gate drive from the tank than 40 um, which the efficiency budget leaves out.
     - moderate
     - Accepted. regulate's pce_pct counts all power drawn from the tank pins, gate drive included. At tt and 1.45 V it read 27.7 % with 56 um against 28.0 % with 40 um (schematic).
     - row efficiency (pending)
   * - F8
     - 1.3 V, 8 uA. 36 MHz cannot carry the control current, yet long is set at 40 % of the cap, so the selector steps down, sags and steps back.
     - moderate
     - Open, as E3. pfm_step showed the 8 uA state leaving 18 MHz before the step at tt and at ss, 0 C, 1.3 V.
     - make pfm (design notes), pending rates_36_18
   * - F9
     - With a rail of 0.5 to 0.8 V the VCON ramp leads the trip by less, so holding VCON at the rail may not stop every pulse before the hand-over.
     - minor
     - Accepted. The startup runs show no overshoot from it. The peak is set after the hand-over.
     - startup at every corner
   * - F10
     - The turn-off of the 56 um switch was sized for 40 um, and the start-up switch's gate is held after the hand-over only by 0.42 um devices.
     - minor
     - Checked on the schematic with the 20 um start-up switch: window_reverse with 56 um reads 0.76 to 1.67 % at the five corners and switch_off_leak at most 0.23 uA. On the extracted core with the 60 um start-up switch, switch_off_leak is at most 0.32 uA, and window_reverse misses at ss, 0 C (21.0 %), because the drawn latch arms late there (design notes, Drawn core).
     - window and switch_off at every corner

Review of the drawn core
------------------------

The landed design with its drawn core was read as at a design review: the pulse-path netlists and notes by a reviewer who had no part in them, with hand arithmetic and single-device ngspice runs, and the whole circuit by rerunning regulate at tt with a zero-volt source in each block's supply. Its findings are G1 to G7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - G1
     - Control power at tt and 1.45 V is 161.7 uW, and the two latches draw 113.7 uA of it, mostly in fights: the VCON ramp discharges while its trip-gated precharge is still on, and the done inverter sits at mid-rail through the ramp. At 1.3 V they draw 60.0 uA.
     - serious
     - Third pulse path (Dinrex architecture): the VCON ramp runs from the trip with its precharge off, its detector has no static path, and the flags move out of the down half.
     - power bench at tt, 1.45 and 1.3 V (make power); row control_power
   * - G2
     - Arming at ss, 0 C, 1.3 V. Two 6 um pfet_01v8 in series carry 3.4 to 5.4 uA near the rail, so armed reaches only 0.7 to 0.8 V at the trip, the gate falls at the node's peak and the rail collapses to 0.82 V.
     - serious
     - Third pulse path: armed is completed by one wide pfet_01v8 gated by trip, sourced from a strong local wake buffer, with the flag stacks off armed.
     - window at every corner; regulate at ss_0c_rf1v3
   * - G3
     - The pulse ends at a poly RC sized for ss. At tt the gate is low for about 0.35 ns of a 1.8 ns window, 36 MHz cannot carry 100 uA, and the crossings give 24.8 and 38.8 % reverse charge.
     - serious
     - Third pulse path: the window timer ends the pulse a fixed fraction of the RF half-period after the trip, locked to the clock.
     - window_reverse at every corner and crossing; regulate at tt at 36 MHz
   * - G4
     - ss, 0 C, 1.6 V. The shortest pulse carries 2.05 pC against 0.79 pC needed, VCON sits at the rail and dc_trimmed reads 42 to 47 mV.
     - serious
     - Third pulse path: a skip comparator on VCON withholds arming before the window, and the selector steps down when no pulse passes the mark for a check period.
     - regulate and dc_trim at ss_0c_rf1v6
   * - G5
     - Efficiency at 144 MHz, tt, 1.45 V cannot reach 40 % with control at 50 uW, because of gate drive, the switches' rail port (31.8 uA) and conduction.
     - serious
     - Third pulse path: 36 MHz at 100 uA where the window allows, the comparators idle in cycles that are not armed, and the switches' rail port at most 10 uA.
     - row efficiency; power bench
   * - G6
     - ``make regulate`` on a fresh clone stops at once, because the layout has not been drawn.
     - serious
     - Fixed. regulate, power and pfm draw the core first.
     - ``make regulate`` from a fresh clone (design notes, Simulation time)
   * - G7
     - CI took 282 and 372 CPU-minutes, so a 2-core machine would need 140 minutes or more.
     - moderate
     - The start-up bench stops 3 us after the rail first reaches 0.97 V (3.98 us at tt instead of 6 us, 360 s of CPU).
     - CI's CPU time in the design notes

Review of the third pulse path
------------------------------

The plan of the third pulse path (Dinrex architecture, sections Timing of one half-cycle to Budgets, first wording) was given with the specification and the present netlists to a reviewer who had no part in it. The reviewer worked cases by hand and with small device and few-device ngspice runs from ideal sources (about 5 CPU-minutes), and ran no whole circuit. Its findings are P1 to P9. The plan was revised for each before any block was built. The block benches named below (latch_window, stage_window, window_timer_block, pulse_flags_block) belong to the block first cuts, which are not in the top level yet (Dinrex design notes, section Third pulse path).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - P1
     - tt, 1.45 V, 100 uA. With the VCON ramp started at the trip, the shortest pulse carries about 0.6 pC and the window-limited one about 1.9 pC. At 36 MHz a pulse needs 1.875 pC (99 % of the window), so ripple sets full and the selector steps up, and at 144 MHz a pulse needs 0.47 to 0.50 pC, under the shortest, so no pulse passes the mark and it steps down again. Every demand between 137 and 173 uA hunts.
     - serious
     - The VCON ramp starts when the node passes an nMOS threshold, ahead of the trip, so VCON can cut the charge to zero and no skip decision is needed. The window-limited pulse must carry at least 2.4 pC at tt, 1.3 V, a quarter above what 36 MHz needs.
     - latch_window bench (charge against VCON); stage_window bench (Qmax); regulate at tt at 36 MHz
   * - P2
     - ss, 0 C, 1.3 V. The kept comparator trips 1.14 to 1.21 ns after the zero crossing, not 0.8 ns, so an end ramp started at the trip with a fraction of 0.29 opens the switch at 2.98 ns, 0.44 ns after the window closes at 2.54 ns. A fraction that fits puts the mark 0.19 ns after the trip, which every pulse passes.
     - serious
     - The end and mark ramps start at the zero crossings (the clock's edges), so the comparator's delay does not enter the end.
     - window_timer_block; window at every corner
   * - P3
     - A band of 100 to 450 ps for the switch's opening before the window end cannot hold: placed for 100 ps at ss, the end gives 459 ps at ff, 70 C and 590 ps at the ff, 70 C crossing with a 0.97 V rail. The detector delay enters the end as (1 - k) t_detector.
     - moderate
     - The budget is at least 100 ps before the window end at every corner and crossing, with the charge that each corner needs, and the detector delay counted in the end.
     - window_reverse at every corner; make crossings
   * - P4
     - A 1/100 charge-sharing step on vtime moves the end by 12 to 13 % at vtime 0.5 V and 5 to 7 % at 0.9 V (gm/Id of nfet_01v8 2/0.5 is 21 to 27 /V at 0.5 V), 50 to 130 ps on a 1 ns end against a 100 ps margin.
     - moderate
     - A long ramp device in strong inversion and a smaller step, with the end's dither at most 2 % of its delay as a budget.
     - window_timer_block, dither over 200 locked cycles
   * - P5
     - A series pMOS in the comparator, gated from the rail to keep trip low in idle cycles, conducts there once its source (the tank node) passes the rail: 73 uA at 16 um at ff, 70 C, 1.6 V, and trip peaks at 0.81 V. It also delays trip by 0.16 ns at ss, 1.3 V.
     - moderate
     - The series device is optional, and only with its gate driven from vmax and no loss of charge at ss.
     - stage_window, sense-pin power at 144 and 36 MHz
   * - P6
     - trip carries about 38 fF and armed about 42 fF at tt, so the comparators draw 19 to 21.5 uW from the sense pins at 144 MHz, and armed alone costs 12 uW. At 144 MHz the plan's own lines exceed 50 uW at tt, 1.3 V. The stated reset order of the VCON detector did not exist.
     - moderate
     - tt runs at 36 MHz at every amplitude (Qmax at least 2.4 pC at 1.3 V). The end devices are enabled by the node, the arming device by the inverse of the opposite node, so they never overlap, and the ramp is precharged by the node's fall before done is reset.
     - power bench at tt, 1.3 and 1.45 V; row control_power
   * - P7
     - Each driver draws about 24 uW from vmax at 144 MHz at tt, 1.3 V, so efficiency there is near 40 % even before a wider switch.
     - moderate
     - As P6: 36 MHz at tt pays the gate charge a quarter as often. The stage bench reports the driver's energy a pulse.
     - stage_window; row efficiency
   * - P8
     - The calibration detector is sampled at the clock edge that also starts its reset, so a reset that wins leaves vtime at the rail and every pulse at its earliest end.
     - moderate
     - The ramp is precharged on a delayed clock, or the detector is captured in a latch that closes at the edge.
     - window_timer_block at ss and ff
   * - P9
     - A skip comparator with a 0.2 uA pull-up slews at 10 to 20 mV/ns, so near the skip level armed sits mid-rail at the trip.
     - moderate
     - No skip comparator (P1).
     - latch_window bench with VCON at 0.85 V

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ss, 0 C, 0.97 V: the period-end clear lifts seen_b through four pfet_01v8 in series, to 0.53 V, so the selector never leaves 144 MHz.
     - serious
     - An nMOS clears seen, decoded from c0.
     - pfm_logic run 11
