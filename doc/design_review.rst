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
     - pfm_logic bench ramps the rail from the no-bit and the 18 MHz skipped-cycle states
   * - S2
     - No CI row shows that the transistor selector steps between 36 and 18 MHz. Every whole-circuit run is preset to 36 MHz, so a wiring slip that never shifts from 18 to 36 MHz passes every row, and a slow part at 1.3 V then falls out of regulation on a step from 8 to 100 uA.
     - serious
     - A bench drives the transistor selector alone with full and long through every transition and illegal state, with the counter preset, against the expected sequence.
     - pfm_logic bench, row pfm_logic; comparison with the RTL is pending until the RTL exists
