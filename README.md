# Dinrex

Dinrex is a 144 MHz resonant regulating rectifier for millimetre-sized neural implants, designed at transistor level on SKY130. It takes the RF voltage of an on-chip coil's tank and delivers a regulated 1.0 V at 100 uA into a 1 nF cap_mim_m3_1, with no LDO. The rectifier regulates by itself: each power pMOS conducts only while its tank node is above the rail, for a pulse whose width an error amplifier sets (PWM), and a selector of static flip-flops changes how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). A common-gate comparator lets the tank node pull its own trip node up as it crosses the rail, and the switch gate falls through one nMOS stack. The pulse ends at the first of a VCON-controlled ramp and an RC cap, both discharging the latch's armed node through nMOS devices. doc/architecture.md describes the pulse path.

```
 RF source, 50 ohm         coil 23.7 nH, Q 10 (testbench)
        |                          |
 rfp ---+------+-------------------+
        | tank |  power_switch up: pMOS rfp -> vdd (40 um), lvt clamp rfn -> vss, vmax
       === MIM |        ^ gate_up                         vdd --+-- 1 nF MIM -- load
        |      |  power_switch dn (mirror image)                |
 rfn ---+------+        ^ gate_dn                         sense_divider <- trim[4:0]
                  gate_driver x2 (nMOS on, vmax off)            | sen
 clk -> pfm_selector   delay_latch x2 <---- vcon <---- ota <----+
          | wake  ^ full, long  ^ trip, armed            ^ vref
          v       |             |
        delay_latch samples wake   comparator x2 (rf*_sense pulls trip up itself)
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | inout | Tank nodes. The coil is connected between them, outside the core. The 50.9 pF tank MIM is inside. |
| rfp_sense, rfn_sense | input | Comparator inputs, tied to rfp and rfn. |
| vdd | inout | Regulated rail, 1.0 V, with the 1 nF decoupling MIM inside. |
| vdd_ctl | input | Supply of the comparators, latches, OTA, divider and selector, tied to vdd. |
| vss | ground | Ground and substrate. |
| vref | input | Reference, 0.60 V. |
| clk | input | 144 MHz clock, rising at the upward zero crossing of rfp - rfn. |
| trim0 to trim4 | input | Trim code, static CMOS levels. Code 16 sets 1.0 V, and each code moves the rail by 0.67 %. |

## Results

The figures below come from `signoff sim signoff/rectifier.toml BENCH --corner CORNER --at amp=AMP` runs made by hand on the second pulse path with a 40 ps step, one run for each corner named. The rows at 1.3 V come from the runs before the latch's wake buffer was added, which sagged the same way. All are schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| regulation_typical | at most 20 mV | 5.3 mV (regulate) | tt, 1.45 V | met |
| regulation | at most 50 mV | 5.3 mV at tt, 6.4 mV at ss, 0 C and 1.6 V, 15.4 mV at ff, 70 C and 1.6 V; the rail sags to 0.94 V at ff, 70 C and 1.3 V and collapses at ss, 0 C and 1.3 V | every corner | unmet |
| ripple | at most 15 mV | 0.9 to 2.6 mV where regulate prints a figure | every corner | unmet |
| ripple_stretch | at most 5.2 mV | 0.9 to 2.6 mV | every corner | stretch |
| efficiency | at least 40 % | 35.8 % at 1.3 V (rail 36 mV low), 28.0 % at 1.45 V, 26.9 % at 1.6 V | tt | unmet |
| control_power | at most 50 uW | 61 uW at 1.3 V, 106 uW at 1.45 V, 104 uW at 1.6 V | tt | unmet |
| trim_corrects_high | at least 8 % | 11.2 to 11.9 % | every corner | met |
| trim_corrects_low | at least 8 % | 8.9 to 9.1 % | every corner | met |
| trim_step | at most 10 mV | 6.9 to 7.3 mV | every corner | met |
| dc_trimmed | at most 20 mV | 0.5 to 2.1 mV after trim at tt, from 1.9 to 6.6 mV untrimmed (CI run of 81b943f); the untrimmed rail does not regulate at 1.3 V | every corner, 3 samples | unmet |
| window_reverse | at most 5 % | 0.6 to 1.6 % (window) | amp 1.3 V, every corner | met |
| switch_off_leak | at most 1 uA | 0.0005 to 0.17 uA of channel current; the held-off stage draws 16 to 18 uA from the rail | every corner | met |
| rf_scaling | at most 0.5 % | 0.04 % or less | every corner | met |
| pfm_logic | 0 failures | 0 (selector unchanged) | every corner | met |
| startup_time, startup_peak | at most 10 us, at most 1.1 V | no figure: the switches are off with the rail discharged, and no start-up path is built yet | every corner | unmet |

At every corner the selector holds 144 MHz at 100 uA. The capped pulse carries about 0.62 pC at tt, 0.53 pC at ff, 70 C and 0.55 pC at ss, 0 C, all at 1.3 V (window), and VCON sets the charge from there down to zero at tt and ff (pulse_gen). The OTA gives 27 to 28 dB at every corner (ota). The model rows (load_step, loop_stability, model_agreement) and the logic rows have no bench yet.

### Power at 144 MHz, tt

| Block | Power | Source |
|---|---|---|
| Comparators (two), from the sense pins and the rail | about 20 uW | power fixture of the pulse path, 1.45 V |
| Delay latches (two), from the rail | 23 to 50 uW, depending on how often the VCON ramp fires | power fixture, 1.3 to 1.6 V |
| PFM selector, OTA, divider, clock input and the rest of the latches' activity | 35 to 60 uW | regulate's control_uw (106 uW at 1.45 V) less the two rows above |
| Gate drivers, from the rail | 2.8 uW | power fixture |
| Held-off power stages, from the rail | 16 to 18 uW | switch_off |

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Using the project

You need the tool `signoff`, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. You also need ngspice 45 and the sky130A PDK under `$PDK_ROOT`, and Python 3 with `venv`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole circuit regulating 100 uA at the typical corner:

    make regulate

The second is the test command. It runs the unit tests and then `signoff run` on each configuration in `signoff/`:

    make check

`make pfm` runs the whole-circuit PFM stepping benches, which are too long for CI. The results of each run land in `build/signoff/`.

## Files

| Folder | Content |
|---|---|
| spice/ | One subcircuit a block, and the top level `rectifier.spice` |
| benches/ | ngspice testbenches, the RF drive, clock and load fixture, and the settled state of each corner (settled.inc) |
| dinrex/ | Trim routine |
| scripts/ | The trim command bench (`dc_trim.py`) |
| signoff/ | The signoff configuration, its locked limits and the pending list |
| tests/ | Unit tests |
| doc/ | Architecture of the pulse path, design review, design notes |

## Reference

C. Kim, S. Ha, J. Park, A. Akinin, P. P. Mercier and G. Cauwenberghs, "A 144MHz Integrated Resonant Regulating Rectifier with Hybrid Pulse Modulation", Symposium on VLSI Circuits, 2015.
