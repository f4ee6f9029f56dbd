# Dinrex datasheet

Dinrex is a 144 MHz resonant regulating rectifier on SKY130 for millimetre-sized neural implants. It takes the RF voltage across an on-chip coil's tank and delivers 1.0 V at 100 uA into its own 1 nF cap_mim_m3_1 decoupling capacitor. There is no LDO, because the rectifier regulates by itself. Each power pMOS conducts only while its tank node is above the rail, for a pulse whose width the error amplifier sets (PWM), and a selector of static flip-flops sets how many RF cycles carry a pulse (PFM at 144, 36 or 18 MHz). A 5-bit trim code sets the rail in steps of 0.67 %.

The block diagram and the pulse path are described in Dinrex architecture. The design is not signed off yet. The rows that are not met are listed under Open items, and you should read them before you rely on a figure at the slow or fast corner.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfp, rfn | inout | Tank nodes. Connect the coil between them, outside the core. The 50.9 pF tank MIM is inside. |
| rfp_sense, rfn_sense | input | Comparator inputs. Tie them to rfp and rfn. |
| vdd | inout | Regulated rail, 1.0 V. The 1 nF decoupling MIM is inside. |
| vdd_ctl | input | Supply of the comparators, latches, OTA, divider and selector. Tie it to vdd. |
| vss | ground | Ground and substrate. |
| vref | input | Reference, 0.60 V. |
| clk | input | 144 MHz clock, rising at the upward zero crossing of rfp - rfn. The benches drive it at 50 % duty. The selector clears its period flag in the high half of each period's last cycle, which takes 1.6 ns of it at ss, 0 C and 0.97 V (Dinrex design notes, section PFM selector). |
| trim0 to trim4 | input | Trim code, static CMOS levels referred to vdd. |

## Operating conditions

| Quantity | Value |
|---|---|
| RF frequency | 144 MHz, set by the tank MIM and a 23.7 nH coil (Q 10 in the testbenches) |
| RF amplitude at the pins | 1.3 to 1.6 V peak |
| Load | 100 uA |
| Rail | 1.0 V at trim code 16 |
| Reference | 0.60 V |
| Temperature | 0 to 70 C |

Every row of the specification is judged at the five corners below. The rail column is the regulated band the corner assumes. It supplies the block testbenches and seeds the rail in the whole-circuit runs, which then set their own rail.

| Corner | Process | Rail | Temperature | Resistors and capacitors | RF amplitude |
|---|---|---|---|---|---|
| tt | tt | 1.00 V | 27 C | typical | 1.45 V |
| ss_0c_rf1v3 | ss | 0.97 V | 0 C | high | 1.3 V |
| ss_0c_rf1v6 | ss | 0.97 V | 0 C | high | 1.6 V |
| ff_70c_rf1v3 | ff | 1.03 V | 70 C | low | 1.3 V |
| ff_70c_rf1v6 | ff | 1.03 V | 70 C | low | 1.6 V |

## Using the IP

Connect the coil between rfp and rfn and tie each sense pin to its tank node. Drive clk from the tank, so that it rises at the upward zero crossing of rfp - rfn, and supply vref at 0.60 V. The rail starts by itself from 0 V. A start-up switch on each tank node rectifies until the rail reaches about 0.9 V at tt, and then hands over to the regulated pulses.

The rail moves by 0.67 % a trim code around code 16. To trim, read the rail at code 16 and set the code nearest to 16 + (1.0 V / reading - 1) / 0.0067. The trim routine in dinrex/ computes this code and refuses a reading that the 32 codes cannot correct.

## Specification

All whole-circuit figures below come from the CI run of commit 05d4abb. In that run the four drawn blocks (power_switch, gate_driver, comparator, delay_latch) are simulated from their extracted layouts, and the OTA, divider and PFM selector from their schematics, with estimated wire loads between the blocks. This is called the extracted core in the tables. The trim bench contains only the divider and the OTA, so its figures are from schematics. The CI run of commit 0902065, on the same circuit, gave the same whole-circuit figures to the digits given here. The model's rows are in the table Model and logic and in the section Model.

### Regulation and power

| Row | Limit | tt | ss_0c_rf1v3 | ss_0c_rf1v6 | ff_70c_rf1v3 | ff_70c_rf1v6 | Status |
|---|---|---|---|---|---|---|---|
| regulation_typical | at most 20 mV | 2.7 mV | | | | | met |
| regulation | at most 50 mV | 2.7 mV | no figure, the rail collapses to 0.82 V | no figure, the rail is still moving in the window | no figure, the rail is still moving in the window | 13.7 mV | unmet |
| ripple | at most 15 mV | 0.74 to 0.85 mV | no figure | no figure | no figure | 4.7 mV | unmet |
| efficiency | at least 40 % | 29.2 % at 1.3 V, 22.3 % at 1.45 V, 21.4 % at 1.6 V | | | | | unmet |
| control_power | at most 50 uW | 108.6 uW at 1.3 V, 161.7 uW at 1.45 V, 157.7 uW at 1.6 V | | | | | unmet |

Every figure in this table is from the extracted core, regulate bench, CI run of 05d4abb. An empty cell is a corner that the row does not cover. regulation_typical, efficiency and control_power are judged at tt only, the last two at RF amplitudes of 1.3, 1.45 and 1.6 V. The CI record gives ripple as 0.74 to 4.7 mV over the runs that printed a figure. The tt figures, from the plotting runs at commit 881a68e (see Plots), are 0.74 to 0.85 mV at 1.3 to 1.6 V, so the 4.7 mV is the figure at ff_70c_rf1v6.

The stretch rows gate nothing. ripple_stretch (at most 5.2 mV) is met where ripple has a figure, and efficiency_stretch (at least 54 %) is not met.

### Start-up

| Row | Limit | tt | ss_0c_rf1v3 | ss_0c_rf1v6 | ff_70c_rf1v3 | ff_70c_rf1v6 | Status |
|---|---|---|---|---|---|---|---|
| startup_time | at most 10 us | 2.04 us | no figure, the rail reaches 0.98 V and falls back to 0.71 V after the hand-over | no figure, the rail is still falling at 6 us (0.949 V) | 3.16 us | 2.00 us | unmet |
| startup_peak | at most 1.1 V | 1.066 V | no figure | no figure (peak 1.120 V) | 1.021 V | 1.085 V | unmet |

The start-up runs from a discharged rail into 10 kOhm, at each corner's own RF amplitude, and stops 3 us after the rail first reaches 0.97 V, or at 6 us while the rail still drifts by more than 2 mV over 0.25 us. All figures are from the extracted core, startup bench, CI run of dd0c7c0, with the clock timed from the pins' zero crossing. The run of 05d4abb, with the clock at the source's phase and every run 6 us long, gave 2.10, 3.20 and 2.03 us at tt and ff, and 5.05 us and 1.120 V at ss, 0 C and 1.6 V.

### Pulse path

| Row | Limit | tt | ss_0c_rf1v3 | ss_0c_rf1v6 | ff_70c_rf1v3 | ff_70c_rf1v6 | Status |
|---|---|---|---|---|---|---|---|
| window_reverse | at most 5 % | 2.24 % | 21.0 % | 21.0 % | -1.09 % | -1.09 % | unmet |
| pfm_logic | 0 failures | 0 | 0 | 0 | 0 | 0 | met |
| rtl_match | 0 mismatched bits | 0 of 2524 | 0 of 2496 | 0 of 2496 | 0 of 2552 | 0 of 2552 | met |

window_reverse is measured at an RF amplitude of 1.3 V, so the two ss corners are one run and so are the two ff corners, and CI runs it once a process corner. The figure is the enabled cycle's reverse charge less the idle cycle's, so a pulse that adds none reads slightly below zero, as at ff, 70 C. window_reverse is from the extracted core in the CI run of 05d4abb, and the CI run of 0902065 gave the same figures. pfm_logic and rtl_match have no RF drive either, so they are also one run a process corner. They are from the schematic selector in `signoff sim` runs of commit 94dc605, whose pfm_logic bench steps the selector through every rate change, illegal state and rail ramp, and through a period's end that clears the flag of a period with long. rtl_match counts the bits that differ from the selector's RTL among those that the bench samples. With the rail at 0.95, 0.98 and 1.03 V at ss, 0 C, at 0.97 and 1.03 V at tt, and at 0.97 and 1.06 V at ff, 70 C, both rows were also 0 (`signoff sim --at vdd`, same commit).

### Rows recorded over the five corners

For these rows the CI record gives the range over the five corners, not each corner's own figure.

| Row | Limit | Figure over the five corners | Netlist | Status |
|---|---|---|---|---|
| trim_corrects_high | at least 8 % | 11.2 to 11.9 % | schematic (divider and OTA) | met |
| trim_corrects_low | at least 8 % | 8.9 to 9.1 % | schematic (divider and OTA) | met |
| trim_step | at most 10 mV | 6.9 to 7.3 mV | schematic (divider and OTA) | met |
| switch_off_leak | at most 1 uA | 0.003 to 0.32 uA | extracted core | met |
| rf_scaling | at most 0.5 % | 0.06 % or less | extracted core | met |

All are from the CI run of 05d4abb. switch_off_leak counts the channel current into the rail with the power stage held off. The held-off stage also draws 16 to 19 uA from the rail through its bias and vmax selectors, which appears in the power table below. rf_scaling checks that the RF source of the testbench is scaled to the corner's amplitude, so it bears on the testbench rather than the IP.

### Model and logic

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| load_step | at most 30 mV | 20.6 mV at tt, 7.6 and 17.6 mV at ff, 70 C, no figure at ss, 0 C | model, extracted core, 4ad83ec | unmet |
| loop_stability | at least 45 deg | 22.1 deg at tt, 28.3 and 17.4 deg at ff, 70 C, no figure at ss, 0 C | model, extracted core, 4ad83ec | unmet |
| model_agreement | at most 8 mV | 0.07 mV at tt, no figure at ss, 0 C | model against the whole circuit, extracted core, 4ad83ec | unmet |
| logic_bench | 0 failures | 0 | RTL in Icarus, CI run of c4ef57c | met |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus, CI run of c4ef57c | met |
| logic_setup_slack | at least 0 ns | 0.1775 ns | routed selector, sky130hd slow and fast corners, 5 % derate, f748125 | met |
| logic_hold_slack | at least 0 ns | 0.1603 ns | as above | met |
| logic_route | 0 violations | 0 | as above | met |

## Output error before and after trim

The untrimmed error is the rail's distance from 1.0 V at code 16 (row regulation). The trimmed error is that distance at the corner after the trim routine has picked a code from one reading of the same sample at 27 C and 1.45 V, for three mismatch samples at each corner (row dc_trimmed, limit 20 mV). Both are from the extracted core, CI run of 05d4abb.

| Corner | Untrimmed (regulate) | After trim, three samples (dc_trim) |
|---|---|---|
| tt | 2.7 mV | 1.0, 2.8 and 1.3 mV |
| ss_0c_rf1v3 | no figure, the rail collapses to 0.82 V | no figure, the trimmed rail does not settle |
| ss_0c_rf1v6 | no figure, the rail is still moving | 42.0, 46.0 and 47.1 mV, with VCON at the rail |
| ff_70c_rf1v3 | no figure, the rail is still moving | no figure, the reading at 27 C does not settle in 0.9 us |
| ff_70c_rf1v6 | 13.7 mV | no figure, the reading at 27 C does not settle in 0.9 us |

On the schematic with the same 56 um switch, the rail regulated at every corner that was run (hand runs recorded in Design notes, section Switch width): 4.2 mV at tt and 1.45 V (regulate), 1.0055 V at ss_0c_rf1v3 and 0.9815 V at ff_70c_rf1v3 (4 us runs from presets). The difference at ss comes from the drawn delay latch, which arms late at that corner (Design notes, section Drawn core).

## Power at 144 MHz

The selector holds 144 MHz at 100 uA at every corner. The table gives each block's mean current from the rail at tt, from one whole-circuit run each at 1.45 and 1.3 V on the extracted core of commit d78d425 (power bench, `make power`), which copies the top level with a 0 V source in every block's supply. The control power of the last row is the sum that control_power judges: the rail-fed control blocks, the sense pins and the clock input.

| Block | 1.45 V | 1.3 V |
|---|---|---|
| Delay latches, both | 113.7 uA | 60.0 uA |
| Switches' rail port (vmax return, bias, rail detector), both | 31.8 uA | 44.1 uA |
| PFM selector | 8.9 uA | 9.5 uA |
| Gate drivers, both | 3.7 uA | 12.7 uA |
| Comparators, both | 2.9 uA | 2.8 uA |
| Divider | 1.9 uA | 1.9 uA |
| OTA | 1.4 uA | 1.4 uA |
| Sense pins | 31.1 uW | 31.6 uW |
| Clock input | 2.0 uW | 2.0 uW |
| Control power | 161.7 uW | 108.6 uW |

The switches' rail port and the gate drivers are outside control_power, but the rail supplies them, so they lower the efficiency. Most of the latches' current flows in fights before and after the trip, which the third pulse path removes (Dinrex architecture).

## Area

The four drawn blocks are placed twice each, once for each tank node. The OTA, divider and PFM selector are not drawn yet, and the space between blocks is not included.

| Block | Area of one | Instances | Area |
|---|---|---|---|
| comparator | 461.5 um2 | 2 | 923.0 um2 |
| gate_driver | 208.0 um2 | 2 | 416.0 um2 |
| delay_latch | 62.3 x 31.2 um (1943.8 um2) | 2 | 3887.5 um2 |
| power_switch | 3306.2 um2 | 2 | 6612.4 um2 |
| Drawn core | | | 11839 um2 |

The MIMs are built from 30 x 30 um cap_mim_m3_1 units. The tank capacitor uses 28 units (25,200 um2 of plate) and the decoupling capacitor 550 units (495,000 um2 of plate), so the capacitors need about 0.52 mm2 before the spacing between units is added. They dominate the area of the IP.

## Plots

The plots below are made by `make plots`, which runs regulate, startup, trim and the model bench at tt with `signoff sim` and draws the PNGs with doc/plots/make_plots.py. Each plot's title names its bench, corner, netlist and commit. The first four come from runs at commit 881a68e on the extracted core (trim on the schematic divider and OTA), not from the CI run of 05d4abb, and the model's two from its block runs on the tree of 4ad83ec. These runs gave the same figures at tt as CI: 2.67 mV of error, 0.85 mV of ripple, 22.3 % efficiency and 161.7 uW of control power at 1.45 V, and 7.22 mV for the largest trim step.

![Efficiency against RF amplitude](plots/efficiency.png)

Efficiency against RF amplitude at tt, from the pce_pct that regulate prints at 1.3, 1.45 and 1.6 V. In the same runs the rail's error was 8.27 mV at 1.3 V and 0.64 mV at 1.6 V.

![Regulation transient](plots/regulation.png)

The regulate run at tt and 1.45 V. The rail starts from the corner's settled state, and the shaded span is the window that regulate measures. The rate is 144 MHz times the selector's wake over the rail, averaged over eight RF cycles, as regulate computes its rate_mhz. wake stays high at 144 MHz, and the trace reads about 147 MHz because wake sits about 2 % above the rail. The black line is VCON averaged over the same eight cycles.

![Start-up](plots/startup.png)

Start-up from 0 V into 10 kOhm at tt. The grey trace is the up half's start-up enable, which falls at the hand-over to the regulated pulses, at 0.81 us with the rail near 0.92 V. The rail then peaks at 1.066 V and stays within 20 mV of its final level from 2.10 us, as in CI.

![Trim steps](plots/trim.png)

The rail setting of the divider at each trim code, from the trim bench at tt. The bench finds the supply at which the divider's output equals 0.60 V, so it leaves out the OTA's systematic offset, which the divider's lower leg cancels in the whole circuit. Its code 16 therefore reads about 24 mV below 1.0 V.

The layouts of the drawn blocks are in doc/plots (comparator_layout.png, gate_driver_layout.png, delay_latch_layout.png and power_switch_layout.png).

## Model

The loop model (dinrex/model.py) takes its parameters from block runs that the model and model_dc benches make at each corner on the extracted core: the net charge into the rail in an RF cycle against VCON (25 levels, both halves armed, rail at 1.0 V), the reverse charge, on-time and flags of each pulse, the divider and OTA from the rail to VCON (DC sweep, .ac and .noise), the selector's rail current and the rail MIM. From these it gives the operating VCON at each load and rate, the loop gain and its phase margin, the ripple of one pulse pair on the rail cap, the rail under a load step with the selector stepping as its RTL does, the DC output, and the rail noise. The noise is an estimate from .noise of the OTA and divider, integrated up to the loop's crossover, because ngspice has no periodic noise analysis.

| Figure | tt | ff, 70 C, 1.3 V | ff, 70 C, 1.6 V | ss, 0 C |
|---|---|---|---|---|
| Least phase margin (loop_stability, at least 45 deg) | 22.1 deg | 28.3 deg | 17.4 deg | no operating point |
| Crossover at 100 uA, 144 MHz | 1.56 MHz | 1.91 MHz | 2.45 MHz | |
| Load step 8 to 80 uA and back (load_step, at most 30 mV) | 20.6 mV | 7.6 mV | 17.6 mV | no operating point |
| Rail noise up to the crossover, estimate | 155 uV rms | 178 uV rms | 199 uV rms | |
| DC output, model | 0.9972 V | 0.9834 V | 0.9868 V | |

These come from the model bench on the extracted core at 4ad83ec (signoff sim), whose OTA is the one in this release. At both ss, 0 C corners no VCON carries 100 uA at 144 MHz with the drawn latch (see Open items), so the model prints no figure there. The least margin is at 8 uA and 144 MHz at every corner that has one. The loop crosses over above the OTA's output pole, and a compensation with more margin made the start-up overshoot (design notes, Compensation).

The load step at tt also shows hunting. At 80 uA the operating VCON sits at the threshold of the long flag, so the selector steps down to 36 MHz, which cannot carry 80 uA, the rail falls by about 20 mV and full steps it back up (see the plot).

![Loop gain](plots/model_loop.png)

![Load step](plots/model_step.png)

The model also gives the records that are too long for the whole circuit in CI (`make model-records`, extracted core, tree of 579ace3). With the code that the 27 C reading picks (16) held at 0 and 70 C, the rail at tt reads 1.0037, 0.9972 and 0.9887 V at 0, 27 and 70 C, so the trimmed error over temperature is +3.7 to -11.3 mV. Between 8 and 100 uA the rail at tt stays between 0.9962 and 0.9996 V, with the selector at 36 MHz at 8 and 20 uA and at 144 MHz above.

## Open items

The following rows and parts are not met or not built yet.

- Regulation fails at ss, 0 C on the extracted core. At 1.3 V the rail collapses to 0.82 V with VCON at its floor, and at 1.6 V, as at ff, 70 C and 1.3 V, the rail is still moving at the measurement window. The drawn delay latch arms late at ss, 0 C (armed completes only to about 0.8 V before the trip), so the switch gate falls near the tank node's peak and the pulse carries little charge. With the schematic latch the rail regulated at ss, 0 C and 1.3 V. Ripple has no figure at the same three corners.
- Efficiency is 21 to 29 % at tt against 40 %, and control power is 109 to 162 uW against 50 uW. The drawn latch's 185 fF of wiring and the trip nodes, which toggle at 144 MHz, take most of it.
- The trimmed error meets its limit at tt only. At ss, 0 C and 1.6 V it is 42 to 47 mV with VCON at the rail, at ss, 0 C and 1.3 V the trimmed rail does not settle, and at ff, 70 C the reading does not settle within 0.9 us.
- window_reverse is 21.0 % at ss, 0 C, where the drawn latch arms late. With the schematic latch it was 0.23 % at ss, 0 C.
- Start-up at ss, 0 C and 1.3 V reaches 0.98 V and hands over at 2.88 us, but the main path cannot hold the rail, which falls to 0.71 V. At ss, 0 C and 1.6 V the peak is 1.120 V against 1.1 V (1.0995 V on the schematic), and the rail is still falling at 6 us.
- The model's rows have no figure at ss, 0 C, where no VCON carries 100 uA with the drawn latch. The loop's phase margin is 17 to 28 degrees against 45, because the loop crosses over above the OTA's output pole. Three compensations with more margin were tried, and the one that reached 52 to 57 degrees let the rail overshoot to 1.18 V at start-up (design notes, Compensation). At 80 uA the selector hunts between 144 and 36 MHz, because the long flag's threshold sits at the 80 uA pulse.
- The routed selector (logic flow) is timed with the sky130_fd_sc_hd Liberty at 1.60 and 1.95 V, because the PDK has no view at the 1.0 V rail, so it shows that the RTL maps and routes, not that a cell version would work on the rail.
- The whole circuit has run only at 144 MHz at 100 uA. The 36 and 18 MHz rates, the long flag's hunting range, and a late wake arming the first up half at ff, 70 C are not checked.
- At the corner crossings outside the five corners (ss at 70 C, and ff at 70 C with high resistors and capacitors) window_reverse reaches 24.8 % and 38.8 %, because the cap's RC does not track the devices' speed.
- The OTA gives 27 to 28 dB at every corner, against the 34 dB planned.
- A brown-out, or a rail already charged when RF appears, can leave the OTA wound down with the start-up path released, and no testbench covers either case.
