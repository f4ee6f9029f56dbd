# Dinrex

Dinrex is a 144 MHz resonant regulating rectifier for millimetre-sized neural implants, designed at transistor level on SKY130. It takes the RF voltage of an on-chip coil's tank and delivers a regulated 1.0 V at 100 uA into a 1 nF cap_mim_m3_1, with no LDO. The rectifier regulates by itself: each power pMOS conducts only while its tank node is above the rail, for a pulse whose width an error amplifier sets (PWM), and a selector of static flip-flops changes how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). A common-gate comparator lets the tank node pull its own trip node up as it crosses the rail, and the switch gate falls through one nMOS stack. The pulse ends at the first of a VCON-controlled ramp and an RC cap, both discharging the latch's armed node through nMOS devices. Dinrex architecture, in doc/, describes the pulse path.

```
 RF source, 50 ohm         coil 23.7 nH, Q 10 (testbench)
        |                          |
 rfp ---+------+-------------------+
        | tank |  power_switch up: pMOS rfp -> vdd (56 um), lvt clamp rfn -> vss, vmax, start-up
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

The figures below come from the CI run of commit 0902065 on this machine, and the clean-clone CI run of dd0c7c0 gave the same figures except the start-up at ss, 0 C and 1.6 V (see the row), with the four core blocks (power_switch, gate_driver, comparator, delay_latch) simulated from their extracted layouts and the OTA, divider and selector from their schematics. The top level's estimated wire loads between blocks stay in place. Model figures come from the loop model with its parameters from block runs at the same corner (model and model_dc benches). Dinrex datasheet, in doc/, gives every row at each corner.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| regulation_typical | at most 20 mV | 2.67 mV (regulate) | tt, 1.45 V | met |
| regulation | at most 50 mV | 2.67 mV at tt and 13.7 mV at ff, 70 C and 1.6 V; the rail collapses at ss, 0 C and 1.3 V, and is still moving at the window at ss, 0 C and 1.6 V and at ff, 70 C and 1.3 V | every corner | unmet |
| ripple | at most 15 mV | 0.74 to 4.7 mV where regulate prints a figure | every corner | unmet |
| efficiency | at least 40 % | 29.2 % at 1.3 V, 22.3 % at 1.45 V, 21.4 % at 1.6 V | tt | unmet |
| control_power | at most 50 uW | 108.6 uW at 1.3 V, 161.7 uW at 1.45 V, 157.7 uW at 1.6 V | tt | unmet |
| trim_corrects_high | at least 8 % | 11.2 to 11.9 % | every corner | met |
| trim_corrects_low | at least 8 % | 8.9 to 9.1 % | every corner | met |
| trim_step | at most 10 mV | 6.9 to 7.3 mV | every corner | met |
| dc_trimmed | at most 20 mV | 1.0, 2.8 and 1.3 mV after trim at tt; 42.0 to 47.1 mV at ss, 0 C and 1.6 V; no figure at ss, 0 C and 1.3 V or at ff, 70 C | every corner, 3 samples | unmet |
| window_reverse | at most 5 % | 2.24 % at tt; 21.0 % at ss, 0 C; -1.09 % at ff, 70 C (window) | amp 1.3 V, every process corner | unmet |
| switch_off_leak | at most 1 uA | 0.003 to 0.32 uA of channel current; the held-off stage draws 16 to 19 uA from the rail | every corner | met |
| rf_scaling | at most 0.5 % | 0.06 % or less | every corner | met |
| pfm_logic, rtl_match | 0 failures, 0 mismatched bits | 0 and 0 | every process corner | met |
| startup_time, startup_peak | at most 10 us, at most 1.1 V | 2.04 us and 1.066 V at tt; 3.16 us and 1.021 V at ff, 70 C, 1.3 V; 2.00 us and 1.085 V at ff, 70 C, 1.6 V; at ss, 0 C, 1.6 V the rail peaks at 1.120 V and is still falling at 6 us (0.949 V, no figure); at ss, 0 C, 1.3 V the rail reaches 0.98 V and falls back to 0.71 V after the hand-over (CI run of dd0c7c0) | every corner | unmet |
| loop_stability | at least 45 deg | 22.1 deg at tt, 28.3 and 17.4 deg at ff, 70 C; no operating point at ss, 0 C (model) | every corner | unmet |
| load_step, load_step_typical | at most 30 mV | 20.6 mV at tt, 7.6 and 17.6 mV at ff, 70 C; no operating point at ss, 0 C (model) | every corner, and tt | unmet, and met at tt |
| model_agreement | at most 8 mV | 0.07 mV at tt, 1.72 and 0.85 mV at ff, 70 C; no operating point at ss, 0 C (model against the whole circuit) | every corner | unmet |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs (Icarus) | | met |
| logic_setup_slack, logic_hold_slack, logic_route | at least 0 ns, 0 violations | 0.1775 ns, 0.1603 ns, 0 (stock OpenROAD flow on sky130hd, slow and fast corners, 5 % derate) | | met |

CI ran the four planted faults and caught each: trim_bits_crossed (trim_step), rail_cap_half (load_step_typical, through the model), step_down_inverted (logic_bench) and, in the gate driver's configuration, armed_inverter_narrow (LVS). The run took 43 minutes and 282 CPU-minutes on this 8-core machine. The clean-clone run of dd0c7c0, with the start-up bench stopped once the rail has settled, took 23.2 minutes and 147 CPU-minutes on this session's 8-core machine, which ran the unchanged regulate decks about 1.6 times faster (Design notes, section Simulation time).

On the schematic with the 56 um switch, the rail regulated at each corner that was run: 4.2 mV at tt and 1.45 V (regulate), 1.0055 V at ss, 0 C and 1.3 V and 0.9815 V at ff, 70 C and 1.3 V (4 us runs from presets), and window_reverse was 0.76 to 1.67 % at the five corners. The drawn delay latch loses this at ss, 0 C: armed completes only to about 0.8 V before the trip, the switch gate falls near the node's peak, and the pulse carries 0.018 pC in the window bench. The loop model's charge bench shows that the ss corners also need a lighter pulse path, because an armed cycle's control draw takes most of the forward charge, and a stronger VCON ramp (Design notes, sections Drawn core and Loop model).

At every corner the selector holds 144 MHz at 100 uA. The OTA gives 27 to 28 dB at every corner (ota). The loop crosses over above the OTA's output pole, so its phase margin is 17 to 28 degrees; a compensation that gave 52 to 57 degrees let the rail overshoot at start-up, and was not kept (Design notes, section Compensation).

### Drawn blocks

Each block passes its own configuration in CI (DRC in KLayout and Magic, LVS, and one row on the block alone at tt, ss and 0 C, and ff and 70 C, extracted).

| Block | Size | Row | Figures (tt, ss, ff) |
|---|---|---|---|
| comparator | 461.5 um2 | trip_delay, 20 to 260 ps | 143.0, 191.9, 87.7 ps |
| gate_driver | 208.0 um2 | gate_fall, at most 700 ps | 395.7, 580.7, 299.8 ps |
| delay_latch | 62.3 x 31.2 um | pulse_end, 50 to 1400 ps | 672.1, 1337.2, 294.6 ps |
| power_switch | 3306.2 um2 | off_leak, at most 400 nA | 3.3, 4.0, 142.7 nA |

![delay latch](doc/plots/delay_latch_layout.png)

### Power at 144 MHz, tt

Mean current of each block from the rail, from one whole-circuit run each at 1.45 and 1.3 V on the extracted core of d78d425 (power bench, `make power`).

| Block | 1.45 V | 1.3 V |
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

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Using the project

You need the tool `signoff`, which is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. You also need ngspice 45 and the sky130A PDK under `$PDK_ROOT`, and Python 3 with `venv`.

Two commands do all the set-up on a fresh machine. The first draws the core and runs the main job, the whole circuit regulating 100 uA at the typical corner (it exits with status 1 while the efficiency and control_power rows miss):

    make regulate

The second is the test command. It runs the unit tests and then `signoff run` on each configuration in `signoff/`:

    make check

`make power` runs the whole circuit at tt at 1.45 and 1.3 V with a 0 V source in every block's supply and prints each block's current. `make pfm` runs the whole-circuit PFM stepping benches, which are too long for CI, and `make crossings` runs each block's shortest bench at the corner crossings. `make plots` runs regulate, startup, trim and the model bench at tt and redraws the datasheet's plots from them, which takes about 45 minutes of one core. `make model-records` runs the model at tt at 0, 27 and 70 C for the trim error over temperature, `make logic-flow` takes the selector's RTL through the OpenROAD flow, and `make vectors` remakes the RTL vectors that pfm_logic compares against. `make layout` draws the core blocks into build/gds/. The results of each run land in `build/signoff/`.

## Files

If you are integrating Dinrex, start with Dinrex datasheet, in doc/. It gives the ports, the operating conditions, every row of the specification at each corner with the run behind it, the power and area, and what is not met yet.

| Folder | Content |
|---|---|
| spice/ | One subcircuit a block, and the top level `rectifier.spice` |
| benches/ | ngspice testbenches, the RF drive, clock and load fixture, and the settled state of each corner (settled.inc) |
| dinrex/ | Trim routine and the loop model |
| scripts/ | Command benches: trim (`dc_trim.py`), the model and model_dc (`model_bench.py`, with its decks in benches/model), the RTL bench and the logic flow; the model records and the RTL vector generator |
| layout/ | The drawing script of the core blocks (klayout.db) and its plotter |
| rtl/ | SystemVerilog of the PFM selector, with its Icarus testbench in tests/logic and its command bench scripts/logic_bench.py |
| flow/ | OpenROAD flow configuration and constraints of the PFM selector on sky130hd, run by scripts/logic_flow.py (`make logic-flow`) |
| signoff/ | The signoff configurations (whole circuit and each drawn block), the locked limits, the crossings configuration and the pending list |
| tests/ | Unit tests, the planted faults, and the RTL vectors in tests/cases |
| doc/ | Datasheet, architecture of the pulse path, design review, design notes |
| doc/plots/ | The datasheet's plots with their script (`make_plots.py`), and the layout plots of the core blocks |

## Reference

C. Kim, S. Ha, J. Park, A. Akinin, P. P. Mercier and G. Cauwenberghs, "A 144MHz Integrated Resonant Regulating Rectifier with Hybrid Pulse Modulation", Symposium on VLSI Circuits, 2015.
