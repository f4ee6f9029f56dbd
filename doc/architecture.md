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
| power_switch | pfet_01v8 switch, 40 um, with its drain on a port of its own; nfet_01v8_lvt clamp of the opposite node, 40 um; vmax selector with a boost pMOS from the node gated by the switch gate | The boost ties vmax to the node while the switch conducts, so the charge that turns the switch off comes from the tank. |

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

At 100 uA a pulse at 144 MHz must carry the load and the rail-fed control, about (100 + 60) uA / 288 MHz = 0.56 pC with today's control power. The cap gives that at tt and 1.3 V with little margin and not at ss or ff at 1.3 V, so the rail sags there. 36 MHz would need about 1.7 pC a pulse, which no corner reaches with a 40 um switch.

## Budgets at 144 MHz, 100 uA, tt

| Item | Measured (power fixture and regulate, schematic) |
|---|---|
| Comparators, from the sense pins and the rail | about 20 uW |
| Latches, from the rail | 23 to 50 uW, depending on how often the VCON ramp fires |
| Selector, OTA, divider, clock input | about 25 uW |
| Held-off power stage, from the rail | 15.6 uW (switch_off) |

Control power therefore stays above its 50 uW limit at 144 MHz. The levers are a larger switch, so that tt can run at 36 MHz, and lighter trip and armed nodes.

## Start-up

With the rail discharged, armed is low, the switch gates sit at vmax and the switches are off. The rail then charges only through the vmax selectors. A start-up path in which each switch gate follows the opposite tank node while the rail is low is being designed.
