# Dinrex architecture

Dinrex rectifies the 144 MHz tank voltage straight onto its 1.0 V rail. Each tank node has a pMOS power switch to the rail, which conducts only while that node is above the rail, for a pulse whose width the error amplifier sets (PWM). A selector of static flip-flops sets how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). Every block runs from the regulated rail, and a 1 nF cap_mim_m3_1 holds it.

This page describes the third pulse path. The second one (comparator trip through one nMOS stack to the switch gate, latch ended by a VCON ramp or a poly RC) regulated at tt and at ff and 70 C, but its latch armed too slowly at ss and 0 C, its ramps fought their precharge devices, its RC end did not follow the window, and its shortest pulse was too long at ss, 0 C and 1.6 V. The third path keeps the comparator's sense device, the one-stack turn-on and the power stage, and changes how the pulse is armed and ended.

## Device speed that sets the design

At ss, 0 C and a 0.97 V rail a pfet_01v8 of 4 um with its gate at 0 V carries 19.6 uA (4.9 uA a micron), and two 6 um devices in series carry 3.4 to 5.4 uA near the rail. An nfet_01v8_lvt is five to ten times stronger. The pulse path therefore uses the tank node itself, the opposite tank node and the vmax node (the higher of the tank node and the rail) wherever a node must rise in time, and nMOS devices for every timed falling edge. A node that must rise from the rail in time is charged through one pMOS, never two in series.

## Timing of one half-cycle

The clock rises at the upward zero crossing of rfp - rfn, so the up node's half-cycle runs from 0 to 3.47 ns and the down node's from 3.47 to 6.94 ns. The window in which the node is above the rail is set by the amplitude alone.

| amp | Window at a 1.0 V rail | Length |
|---|---|---|
| 1.3 V | 0.97 to 2.50 ns | 1.53 ns |
| 1.45 V | 0.84 to 2.63 ns | 1.79 ns |
| 1.6 V | 0.75 to 2.73 ns | 1.98 ns |

The switch must be open before the node falls back through the rail, at every corner and amplitude, and the pulse should fill the window where VCON asks for it.

## Pulse path of one half

| Block (file) | Devices | What it does |
|---|---|---|
| comparator | pMOS common-gate sense device (16 um), source on the tank node, gate on a replica bias vb; nMOS reset from trip to the tank node, gated by the opposite node | As before: trip is pulled up by the tank node once the node passes about the rail, so its rising edge needs no bias current. It may gain a series device that keeps trip low in cycles that are not armed, if that device's gate is driven from vmax and costs no charge at ss. |
| gate_driver | nMOS pull-down (trip in series with armed); pMOS pull-ups from vmax gated by trip and by armed; an nMOS hold from the rail gated by the inverse of armed | As before, sized for the switch it drives. |
| delay_latch | armed node with its arming and sampling devices; VCON ramp with a dynamic detector; end devices | Arms in the low half-cycle, and ends the pulse at the first of the VCON end and the window end. |
| window_timer (new, one for both halves) | calibration ramp, phase detector on the clock, switched-capacitor pump onto vtime; an end ramp for each half and a mark ramp for the up half | Places the pulse's latest end and the long mark at fixed times after each zero crossing, locked to the clock at every corner. |
| pulse_flags (new, up half only) | full and long flags | Tells the selector whether the window end, not VCON, ended the pulse (full), and whether the switch was still on at the mark (long). The down half has no flags, because nothing reads them. |
| power_switch | pfet_01v8 switch of 140 um at L 0.16 um with its drain on a port of its own; nfet_01v8_lvt clamp of the opposite node; vmax selector, its tank-side device gated from the rail; a boost pMOS whose gate follows the switch gate through about 5 kOhm; start-up switch | The boost holds vmax on the node until the gate is up, so the tank supplies the gate's turn-off charge, and no bias string or MIM on vmax is needed. |

### Arming

armed is charged from a local wake buffer in the low half-cycle by one wide pfet_01v8 gated by the inverse of the opposite node, so it conducts only while the opposite node is high, and its source is the local buffer's output rather than the rail through a second pMOS. The buffer's pull-up is wide, because it switches only when wake changes. An nMOS sampler gated by the opposite node may help the first part of the rise. Each end device on armed has an nMOS gated by the node itself in series, so the ends can act only once the node has passed an nMOS threshold, after the zero crossing, when the arming device is already off. The two never overlap, and a VCON end can still discharge armed before the trip. The arming device must not turn on before trip has been reset, or the switch gate would fall in the low half-cycle, so the inverse of the opposite node switches late (a high threshold). The flag stacks sit in pulse_flags and do not load armed. armed must reach at least 0.9 of the rail by the trip at ss, 0 C and 1.3 V, and the switch gate must never fall in the low half-cycle.

### PWM end

The VCON ramp is precharged through a pMOS gated by the node itself, which conducts only while the node is below about the rail less a pMOS threshold, and discharged under VCON through the starving nfet_01v8 (6/0.25 um, on top of the stack so that the stack's inner nodes cannot share charge with the ramp), an nMOS gated by the local wake buffer and an nMOS gated by the node, from the moment the node passes an nMOS threshold. The ramp therefore starts ahead of the trip, a high VCON ends the pulse before the switch gate falls, and the charge of a pulse runs down to zero with no skip decision. The precharge and the discharge overlap only while the node is between the two thresholds, limited by the starving current. The ramp's detector has no path from the rail: vend is pulled up by a pMOS from the node itself, gated by the ramp, and pulled down by an nMOS gated by the ramp, so its rising edge grows stronger as the node rises and costs the rail nothing. vend drives the VCON end device on armed. Two small nMOS devices gated by trip and by the opposite node hold armed low while trip is still high in the low half-cycle, so the switch gate cannot fall there whatever the race between trip's reset and arming. The charge falls with VCON from the window-limited value at 0.65 V to almost nothing at 0.8 V at every corner (latch_window).

### Window end

A poly RC does not track the devices, and the charge a pulse can carry depends on the window, which is fixed in time by the amplitude. The window timer therefore takes its time from the clock. A calibration ramp is precharged while clk is low and discharged while clk is high by an nfet_01v8 under vtime. Shortly after the clock's falling edge a latch that closed at the edge is read: if the calibration ramp's detector had fired, the ramp is too fast and a switched capacitor takes a step of charge from vtime, and otherwise it adds one. The ramp is precharged on a delayed clock, so the detector's reset can never beat the capture. vtime then dithers where the calibration ramp's detector fires at exactly half the RF period, 3.47 ns, at every corner. The ramp device runs at a low gm/Id (long and in strong inversion), and the step is small enough that the end's dither stays within 2 % of its delay.

Each half's end ramp is a matched copy of the calibration ramp with a smaller capacitor, started at that half's zero crossing (the clock's rising edge for the up half and its falling edge for the down half), so its detector fires a fixed fraction of 3.47 ns after the zero crossing whatever the comparator's delay. The fraction is set so that the switch opens at least 100 ps before the node falls back through the rail at ss, 0 C and 1.3 V, where the end device, the driver's turn-off and the switch's own turn-off take longest (about 0.6 ns), and the window end is 2.54 ns after the zero crossing. That puts the end ramp's detector about 1.8 ns after the zero crossing. At ff and 70 C the switch then opens about 0.4 ns before the window ends, and the pulse still carries the charge that the Rates section asks for. The detectors' own delays are in the calibration loop too, and t_end = k T/2 + (1 - k) t_detector, so the detector's spread over the corners is part of the end's budget. A second copy, the mark ramp, fires earlier, for the long flag.

While started is low, vtime is held at the rail, where the ramps are fastest and the pulses end earliest, and the loop then steps it down to its operating point within about 1 us, before the loop takes over.

## Flags and rates

| Flag | Set | Cleared |
|---|---|---|
| full | when the window timer's end, not VCON, ended the pulse | at the next trip of an armed cycle |
| long | when the switch gate is still low at the mark | at the next trip of an armed cycle |

The selector steps up while full is set at its rate clock and steps down after a whole check period without long, as before. Let Qmax be the charge of the pulse that the window end limits. The mark is placed, from the measured charge against the pulse's end, so that a pulse that passes it carries more than about Qmax / 6 at every corner. After a step up from full (Qmax at the slower rate) the pulse at the faster rate needs Qmax / 4 or Qmax / 2, which passes the mark, and after a step down from a pulse under Qmax / 6 the slower rate needs under 2 Qmax / 3, which is not full. Because the VCON end can cut a pulse down to zero, no pulse is forced above the mark, and the selector does not hunt.

At 100 uA, 36 MHz needs about (100 + 35) uA / 72 MHz = 1.9 pC a pulse, counting the rail-fed control. Qmax at tt must be at least 2.4 pC at 1.3 V, so that tt settles at 36 MHz at every amplitude with a quarter in hand and never pays the 144 MHz control and gate costs. Where the 56 um switch does not reach it, the switch is widened; the gate's charge comes from vmax, and at 36 MHz it is paid a quarter as often. At ss, 0 C and 1.3 V, 144 MHz needs about 0.55 pC a pulse, which the window-limited pulse must carry there.

## Budgets

Each block meets its budget on its block bench, on its extracted netlist once it is drawn, at tt, at ss and 0 C, and at ff and 70 C, with the rail at the corner's vdd.

| Item | Budget |
|---|---|
| Arming | armed at least 0.9 of the rail at the trip, ss, 0 C, 1.3 V |
| Latches with the window timer and flags, from the rail, tt, 1.45 V | at most 20 uW at 144 MHz, at most 8 uW at 36 MHz |
| Comparators, from the sense pins, tt, 36 MHz | at most 10 uW |
| Window end | switch open at least 100 ps before the node falls back through the rail at 1.3 V, at the five corners and the four crossings; window_reverse at most 5 % |
| Window-limited charge | Qmax at least 2.4 pC at tt, 1.3 V, and at least 0.6 pC at ss, 0 C, 1.3 V |
| vtime | calibration ramp fires within 3 % of 3.47 ns at every corner; end dither at most 2 % of its delay; locked within 1 us of started |
| Shortest pulse | no charge at VCON 0.85 V, at every corner and amplitude |
| Switches' rail port, in operation, tt | at most 10 uA |
| Control power at 36 MHz, tt | comparators 10, latches, timer and flags 8, selector 9, OTA 2, divider 2, clock 2: about 33 uW |

## Start-up

With the rail discharged, armed is low and the switch gates sit at vmax, so the main switches are off. Each power_switch therefore carries a start-up switch, a pfet_01v8 of 60 um from its node to the rail. While `enable` is high an nMOS ties its gate to the opposite node, so the two halves rectify like a cross-coupled pair with no help from the rail, and a pMOS gated by the node itself holds the gate at vmax in the low half-cycle. enable is charged from the node in its high half-cycle only.

| Signal | Source | Level |
|---|---|---|
| enable | the node, through a pMOS gated by the opposite node | near the node's peak while the rail is low |
| started (port) | a 4/0.3 um pMOS from the rail against an nfet_01v8_lvt of 0.7/20 um | rises at about 0.9 V of rail at tt, 0.74 V at ff and 70 C and 0.99 V at ss and 0 C |

started discharges enable, which opens the start-up switches and also cuts the detector's long nMOS, so the path latches off and the detector then draws no current. The path starts again only if the rail falls to about 0.5 V.

While started is low, two pMOS devices in the OTA hold VCON and its compensation node at the rail. The OTA would otherwise sit at its low rail through the whole start-up, because the divider reads below the reference, and it slews up at about 1 V/us, which let the main switches run at full width after the hand-over and carry the rail to 1.13 V at ss, 0 C and 1.6 V. With VCON held high the main pulses end before they begin until the hand-over, and the loop then brings VCON down to its operating point.
