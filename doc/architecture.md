# Dinrex architecture

Dinrex rectifies the 144 MHz tank voltage straight onto its 1.0 V rail. Each tank node has a pMOS power switch to the rail, which conducts only while that node is above the rail, for a pulse whose width the error amplifier sets (PWM). A selector of static flip-flops sets how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). Every block runs from the regulated rail, and a 1 nF cap_mim_m3_1 holds it.

This page describes the third pulse path. The second one (comparator trip through one nMOS stack to the switch gate, latch ended by a VCON ramp or a poly RC) regulated at tt and at ff and 70 C, but its latch armed too slowly at ss and 0 C, its ramps fought their precharge devices, its RC end did not follow the window, and its shortest pulse was too long at ss, 0 C and 1.6 V. The third path keeps the comparator's sense device, the one-stack turn-on and the power stage, and changes how the pulse is armed, ended and skipped.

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
| comparator | pMOS common-gate sense device (16 um), source on the tank node, gate on a replica bias vb; nMOS reset from trip to the tank node, gated by the opposite node; a series pMOS gated by the inverse of armed | trip is pulled up by the tank node once the node passes about the rail, so its rising edge needs no bias current. The series device keeps trip low in a cycle that is not armed, so idle cycles charge nothing from the sense pins. |
| gate_driver | nMOS pull-down (trip in series with armed); pMOS pull-ups from vmax gated by trip and by armed; an nMOS hold from the rail gated by the inverse of armed | As before: the switch gate falls as soon as trip rises in an armed cycle, through one nMOS stack, and returns to vmax when armed falls. |
| delay_latch | armed node with its arming and sampling devices; VCON ramp and its detector; skip comparator; end devices | Arms in the low half-cycle, ends the pulse at the first of the VCON end and the window end, and withholds arming where VCON is above the skip level. |
| window_timer (new, one for both halves) | calibration ramp, bang-bang phase detector on the clock, switched-capacitor pump onto vtime; an end ramp and a mark ramp for each half | Makes the pulse's last moment a fixed fraction of the RF half-period at every corner, locked to the clock. |
| pulse_flags (new, up half only) | full and long flags | Tells the selector whether the pulse reached the window end (full) or passed the mark (long). The down half has no flags, because nothing reads them. |
| power_switch | pfet_01v8 switch with its drain on a port of its own; nfet_01v8_lvt clamp of the opposite node; vmax selector with a boost pMOS; start-up switch | As before, with the rail port's draw in operation cut to at most 10 uA at tt, and the switch widened if 36 MHz needs it at tt (see Rates). |

### Arming

armed is sampled from a local wake buffer while the node is low, through an nMOS gated by the opposite node, and completed by one wide pfet_01v8 gated by trip, with its source on the local buffer's output rather than on the rail through a second pMOS. The buffer's pull-up is wide, because it switches only when wake or skip changes. No end device is on while armed is charged: the end devices' gates are reset in the high half-cycle of the opposite node before trip is reset. The flag stacks sit in pulse_flags and do not load armed. armed must reach at least 0.9 of the rail by the trip at ss, 0 C and 1.3 V, which leaves about 3.8 ns from trip's reset to the next trip.

### PWM end

The VCON ramp is precharged while trip is low and discharged under VCON from the trip, through an nMOS gated by trip in series with the starving nfet_01v8. Its precharge and discharge are therefore never on together, apart from trip's own edge. The ramp's detector has no static path: it is a node reset low in the low half-cycle and pulled up by a pMOS gated by the ramp, which then discharges armed through an nMOS. A small positive feedback device completes the ramp's fall once the detector has switched, so the detector's pMOS passes through its mid-rail region once, quickly. The delay falls with VCON from the window end (VCON 0.5 V) to the latch's own shortest pulse.

### Window end

A poly RC does not track the devices, and the charge a pulse can carry depends on the window, which is fixed in time by the amplitude. The window timer therefore takes its time from the clock. A calibration ramp is precharged while clk is low and discharged while clk is high by an nfet_01v8 under vtime. At the clock's falling edge a flip-flop samples the calibration ramp's detector. If the detector has fired, the ramp is too fast and a switched capacitor (about 1/100 of vtime's hold capacitor) takes a step of charge from vtime, and otherwise it adds one. vtime then dithers where the calibration ramp's detector fires at exactly half the RF period, 3.47 ns, at every corner.

Each half's end ramp is a matched copy of the calibration ramp with a smaller capacitor, started by that half's trip and discharged under vtime, so its detector fires a fixed fraction of 3.47 ns after the trip. The detector's output drives the latch's end nMOS on armed. The fraction is chosen so that the switch opens at least 100 ps before the node falls back through the rail at ss, 0 C and 1.3 V, where the latch's end device, the driver's turn-off and the switch's own turn-off take longest (about 0.6 ns). The trip comes about 0.8 ns after the zero crossing at 1.3 V, so the end ramp fires about 1.0 ns after the trip, a fraction near 0.29. At ff and 70 C the turn-off takes about 0.25 ns, so the switch opens about 0.35 ns before the window ends. A second copy, the mark ramp, fires at a fraction near 0.12, for the long flag. The detectors' own delays appear in the calibration loop as well, so they cancel except for the difference in the ramps' slopes.

At start-up vtime starts at the rail, where the ramps are fastest and the pulses shortest, and the loop settles in about 70 clock cycles a step of 1 % (about 0.5 us to its operating point from the rail).

### Pulse skipping

VCON ends the pulse after the latch's own shortest delay at the earliest, so the shortest pulse carries charge (about 0.3 ns, 0.6 pC at tt). Where VCON asks for less, the pulse is skipped: a skip comparator, an nfet_01v8 under VCON matched to the starving device against a pMOS current of about 0.2 uA, drives skip, and skip holds the local wake buffer low, so the half is not armed in that cycle. The decision is static, so it is made before the window. The rail then regulates by skipping pulses at the shortest width, with VCON near the skip level, and the selector steps down because no pulse passes the mark in a check period.

## Flags and rates

| Flag | Set | Cleared |
|---|---|---|
| full | when the window timer's end, not VCON, ended the pulse | at the next trip of an armed cycle |
| long | when the switch gate is still low at the mark | at the next trip of an armed cycle |

The selector steps up while full is set at its rate clock and steps down after a whole check period without long, as before. Let Qmax be the charge of a pulse that fills the window. The mark is placed so that a pulse that passes it carries more than about Qmax / 6. After a step up from full (Qmax at the slower rate) the pulse at the faster rate needs Qmax / 4 or Qmax / 2, which passes the mark, and after a step down from a pulse under Qmax / 6 the slower rate needs under 2 Qmax / 3, which is not full. So the selector does not hunt.

At 100 uA, 36 MHz needs about (100 + 35) uA / 72 MHz = 1.9 pC a pulse, counting the rail-fed control. The pulse that fills the window at tt and 1.45 V must carry at least that, so that tt settles at 36 MHz at 1.45 and 1.6 V. Where 56 um does not reach it, the switch is widened; the gate's charge comes from vmax, and at 36 MHz it is paid a quarter as often. At ss, 0 C and 1.3 V, 144 MHz needs about 0.55 pC a pulse, which the window-limited pulse must carry there.

## Budgets

Each block meets its budget on its block bench, on its extracted netlist once it is drawn, at tt, at ss and 0 C, and at ff and 70 C, with the rail at the corner's vdd.

| Item | Budget |
|---|---|
| Arming | armed at least 0.9 of the rail at the trip, ss, 0 C, 1.3 V |
| Latch power, both latches with the window timer and flags, 144 MHz, tt, 1.45 V | at most 20 uW from the rail |
| Comparators, from the sense pins, 144 MHz, tt | at most 12 uW; nothing in a cycle that is not armed |
| Window end | switch open 100 to 450 ps before the node falls back through the rail at 1.3 V, at the five corners and the four crossings; window_reverse at most 5 % |
| vtime | calibration ramp fires within 3 % of 3.47 ns at every corner; dither at most 2 % of the end ramp's delay |
| Shortest pulse | VCON above the skip level arms no pulse, at every corner |
| Switches' rail port, in operation, tt | at most 10 uA |
| Pulse that fills the window, tt, 1.45 V | at least 1.9 pC |
| Control power at 36 MHz, tt | comparators 3, latches, timer and flags 8, selector 9, OTA 2, divider 2, clock 2: about 26 uW |

## Start-up

With the rail discharged, armed is low and the switch gates sit at vmax, so the main switches are off. Each power_switch therefore carries a start-up switch, a pfet_01v8 of 60 um from its node to the rail. While `enable` is high an nMOS ties its gate to the opposite node, so the two halves rectify like a cross-coupled pair with no help from the rail, and a pMOS gated by the node itself holds the gate at vmax in the low half-cycle. enable is charged from the node in its high half-cycle only.

| Signal | Source | Level |
|---|---|---|
| enable | the node, through a pMOS gated by the opposite node | near the node's peak while the rail is low |
| started (port) | a 4/0.3 um pMOS from the rail against an nfet_01v8_lvt of 0.7/20 um | rises at about 0.9 V of rail at tt, 0.74 V at ff and 70 C and 0.99 V at ss and 0 C |

started discharges enable, which opens the start-up switches and also cuts the detector's long nMOS, so the path latches off and the detector then draws no current. The path starts again only if the rail falls to about 0.5 V.

While started is low, two pMOS devices in the OTA hold VCON and its compensation node at the rail. The OTA would otherwise sit at its low rail through the whole start-up, because the divider reads below the reference, and it slews up at about 1 V/us, which let the main switches run at full width after the hand-over and carry the rail to 1.13 V at ss, 0 C and 1.6 V. With VCON held high the main pulses end before they begin until the hand-over, and the loop then brings VCON down to its operating point.
