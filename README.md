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

The figures below come from one `signoff run signoff/rectifier.toml` of commit a56fb11 in a clean clone, made with `.ci/run` (CI run), except where a row names a `signoff sim` run made by hand. All are schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| regulation_typical | at most 20 mV | 3.87 mV | tt, 1.45 V | met |
| regulation | at most 50 mV | 3.87 mV at tt; no figure elsewhere (the rail still moves by 1.9 to 46 mV between the window's halves) | every corner | unmet |
| ripple | at most 15 mV | 1.38 mV at tt; no figure elsewhere | every corner | unmet |
| ripple_stretch | at most 5.2 mV | 1.38 mV at tt | every corner | stretch |
| efficiency | at least 40 % | 34.0 % at 1.45 V; no figure at 1.3 V (the rail collapses to 0.75 V) | tt | unmet |
| control_power | at most 50 uW | 53.0 uW at 1.45 V | tt | unmet |
| trim_corrects_high | at least 8 % | 11.2 to 11.9 % | every corner | met |
| trim_corrects_low | at least 8 % | 8.9 to 9.1 % | every corner | met |
| trim_step | at most 10 mV | 6.9 to 7.3 mV | every corner | met |
| dc_trimmed | at most 20 mV | no figure: with mismatch the rail collapses in most samples | every corner, 3 samples | unmet |
| window_reverse | at most 5 % | 152.8 % (`signoff sim ... window --corner tt --at amp=1.3`) | amp 1.3 V | unmet |
| switch_off_leak | at most 1 uA | 0 uA (the held-off stage draws 2.6 to 5.5 uA from the rail) | every corner | met |
| rf_scaling | at most 0.5 % | 0.04 % or less | every corner | met |
| pfm_logic | 0 failures | 0 | every corner | met |
| startup_time, startup_peak | at most 10 us, at most 1.1 V | no figure: from a discharged rail the rail stops between 0.20 and 0.58 V (0.47 V at tt) | every corner | unmet |

At tt the selector holds 144 MHz at 100 uA, with VCON near 0.69 V and about 0.7 ns pulses. The OTA gives 27 to 28 dB at every corner (`signoff sim ... ota`). The model rows (load_step, loop_stability, model_agreement) and the logic rows have no bench yet. The CI run took 80 minutes on 8 cores and ended `SIGNOFF OPEN`, with every failing row in `signoff/pending`.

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
| benches/ | ngspice testbenches and the RF drive, clock and load fixture |
| dinrex/ | Trim routine |
| scripts/ | The trim command bench (`dc_trim.py`) |
| signoff/ | The signoff configuration, its locked limits and the pending list |
| tests/ | Unit tests |
| doc/ | Design review, design notes |

## Reference

C. Kim, S. Ha, J. Park, A. Akinin, P. P. Mercier and G. Cauwenberghs, "A 144MHz Integrated Resonant Regulating Rectifier with Hybrid Pulse Modulation", Symposium on VLSI Circuits, 2015.
