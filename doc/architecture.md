# Dinrex architecture

Dinrex rectifies the 144 MHz tank voltage straight onto its 1.0 V rail. Each tank node has a pMOS power switch to the rail, which conducts only while that node is above the rail, for a pulse whose width the error amplifier sets (PWM). A selector of static flip-flops sets how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). Every block runs from the regulated rail, and a 1 nF cap_mim_m3_1 holds it.

This page describes the second pulse path, which replaced the first cut's comparator, latch and driver. The first cut needed 1.1 ns at tt and 2.8 ns at ss and 0 C from the comparator's trip to the switch gate, through three pfet_01v8 rising edges, while the window at 1.3 V lasts 1.53 ns.

## Device speed that sets the design

At ss, 0 C and a 0.97 V rail a pfet_01v8 of 4 um with its gate at 0 V carries about 8 uA a micron (76 uA for 4 um at tt), so every rising edge driven from the rail is slow. An nfet_01v8_lvt is five to ten times stronger. The pulse path therefore uses the tank node itself, the opposite tank node and the vmax node (the higher of the tank node and the rail) wherever a node must rise in time, and nMOS devices for every timed falling edge.

## Pulse path of one half

| Block | Devices | What it does |
|---|---|---|
| comparator | pMOS common-gate sense device (16 um), source on the tank node, gate on a replica bias vb; nMOS reset from trip to the tank node, gated by the opposite node | trip is pulled up by the tank node itself once the node passes about the rail, so the rising edge needs no bias current. It follows the node down to about the rail, and the reset clears it while the opposite node is high. The replica draws about 1.5 uA. |
| gate_driver | nMOS pull-down (trip in series with armed, 8 um each); pMOS pull-ups from vmax gated by trip (2 um) and by armed (12 um); an nMOS from the rail gated by the inverse of armed | The switch gate falls as soon as trip rises in an armed cycle, through one nMOS stack. It returns to vmax when armed falls. |
| delay_latch | VCON ramp; cap ramp; armed node; on-time ramp; full and long flags | See below. |
| power_switch | pfet_01v8 switch, 56 um, with its drain on a port of its own; nfet_01v8_lvt clamp of the opposite node, 40 um; vmax selector with a boost pMOS from the node gated by the switch gate | The boost ties vmax to the node while the switch conducts, so the charge that turns the switch off comes from the tank. |

In the latch:

- armed is sampled from wake while the node is low, through an nMOS gated by the opposite node, and finished by a pMOS pair gated by the inverse of wake and by trip.
- The pulse ends at the first of two nMOS discharges of armed. The VCON ramp is precharged in the low half-cycle and discharged under VCON from the moment the node passes an nMOS threshold, ahead of the trip, so a high VCON ends the pulse before it begins and the charge a pulse runs down to zero. The cap ramp is charged from trip through about 55 kOhm and detected by an nMOS threshold.
- The VCON ramp runs only while armed, so its detector tells afterwards whether VCON or the cap ended the pulse.
- The on-time ramp is charged from trip only while the switch gate is low, so it measures how long the switch conducted.

The cap is sized so that the switch opens before the node falls back through the rail at ss, 0 C and 1.3 V. At tt and ff the cap ends the pulse well inside the window, so the charge at the cap is smaller than the window allows: 0.62 pC at tt, 0.54 pC at ff, 70 C and 0.53 to 0.62 pC at ss, 0 C, all at 1.3 V (window bench, VCON at its floor).

## Flags

| Flag | Set | Cleared |
|---|---|---|
| full | after a pulse whose on-time ramp passed its threshold while the VCON ramp had not fired | at the next trip of an armed cycle, or at a trip where VCON already ended the pulse |
| long | when the on-time ramp passes its threshold, at about 40 % of the cap | as full |

The selector steps up while full is set at its rate clock and steps down after a whole check period without long.

## Rates

At 100 uA a pulse at 144 MHz must carry the load and the rail-fed control, about (100 + 60) uA / 288 MHz = 0.56 pC with the schematic's control power. With VCON at its floor, the cap-limited pulse of the 56 um switch carries 0.82 pC at tt, 0.71 pC at ss and 0 C and 0.52 pC at ff and 70 C, all at 1.3 V (window bench, schematic). The 40 um switch carried 0.53 to 0.62 pC, and the rail collapsed at ss, 0 C and 1.3 V. At ff and 70 C the cap's RC is shortest, so that corner still sags at 1.3 V. 36 MHz would need about 1.7 pC a pulse, which no corner reaches with a 56 um switch.

## Budgets at 144 MHz, 100 uA, tt

| Item | Measured (power fixture and regulate, schematic) |
|---|---|
| Comparators, from the sense pins and the rail | about 20 uW |
| Latches, from the rail | 23 to 50 uW, depending on how often the VCON ramp fires |
| Selector, OTA, divider, clock input | about 25 uW |
| Held-off power stage, from the rail | 15.6 uW (switch_off) |

Control power therefore stays above its 50 uW limit at 144 MHz. The levers are a larger switch, so that tt can run at 36 MHz, and lighter trip and armed nodes.

## Start-up

With the rail discharged, armed is low and the switch gates sit at vmax, so the main switches are off. Each power_switch therefore carries a start-up switch, a pfet_01v8 of 60 um from its node to the rail. While `enable` is high an nMOS ties its gate to the opposite node, so the two halves rectify like a cross-coupled pair with no help from the rail, and a pMOS gated by the node itself holds the gate at vmax in the low half-cycle. enable is charged from the node in its high half-cycle only.

| Signal | Source | Level |
|---|---|---|
| enable | the node, through a pMOS gated by the opposite node | near the node's peak while the rail is low |
| started (port) | a 4/0.3 um pMOS from the rail against an nfet_01v8_lvt of 0.7/20 um | rises at about 0.9 V of rail at tt, 0.74 V at ff and 70 C and 0.99 V at ss and 0 C |

started discharges enable, which opens the start-up switches and also cuts the detector's long nMOS, so the path latches off and the detector then draws no current. The path starts again only if the rail falls to about 0.5 V.

While started is low, two pMOS devices in the OTA hold VCON and its compensation node at the rail. The OTA would otherwise sit at its low rail through the whole start-up, because the divider reads below the reference, and it slews up at about 1 V/us, which let the main switches run at full width after the hand-over and carry the rail to 1.13 V at ss, 0 C and 1.6 V. With VCON held high the main pulses end before they begin until the hand-over, and the loop then brings VCON down to its operating point.
