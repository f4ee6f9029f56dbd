#!/usr/bin/env python3
"""Dinrex datasheet plots"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "signoff/rectifier.toml"
RF_MHZ = 144.0
AMPLITUDES = (1.3, 1.45, 1.6)
TRIM_CODES = 32
SENSE_V = 0.6

# Waveforms that each deck's wrdata line writes, in its order
REGULATE_WAVE = ("regulate_wave.txt", ("vdd", "wake", "vcon"))
STARTUP_WAVE = ("startup_wave.txt", ("vdd", "enable"))
TRIM_SWEEP = ("trim_code_{code}.txt", ("sen",))


class PlotError(Exception):
    pass


def read_wrdata(path, names):
    """Return the time or sweep axis and each named vector of an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers") from None
        if len(rows[-1]) != 2 * len(names):
            raise PlotError(f"{path}:{number}: {len(rows[-1])} columns, expected {2 * len(names)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    table = np.array(rows)
    axis = table[:, 0]
    if not np.all(table[:, 0::2] == axis[:, None]):
        raise PlotError(f"{path}: the vectors do not share one axis")
    if np.any(np.diff(axis) <= 0):
        raise PlotError(f"{path}: the axis does not rise")
    return axis, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_printed(log_path, name):
    """Return the last value that a run's log prints as 'name = number'."""
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise PlotError(f"{log_path}: missing")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_path.read_text())
    if not found:
        raise PlotError(f"{log_path}: prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{log_path}: {name} = {found[-1]} is not a number") from None


def read_values(path):
    """Return the rows of a signoff values.csv as dictionaries."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise PlotError(f"{path}: no rows with the columns {sorted(needed)}")
    return rows


def row_values(values, row):
    """Return a row's figures from values.csv by where they were taken."""
    figures = {}
    for entry in values:
        if entry["row"] == row:
            try:
                figures[entry["where"]] = float(entry["value"])
            except ValueError:
                raise PlotError(f"values.csv: {row} at {entry['where']} is {entry['value']!r}") from None
    if not figures:
        raise PlotError(f"values.csv has no row {row}")
    return figures


def figure_at(values, row, where):
    """Return a row's figure at one place, which must be in values.csv."""
    figures = row_values(values, row)
    if where not in figures:
        raise PlotError(f"values.csv has {row} at {sorted(figures)}, not at {where}")
    return figures[where]


def netlist_label(folder):
    """Return 'extracted core' when a run used any extracted block, else 'schematic'."""
    netlists = sorted((folder / "netlists").glob("*.spice"))
    if not netlists:
        raise PlotError(f"{folder / 'netlists'}: no netlists, so the run's source is not known")
    extracted = [path for path in netlists if ".schematic." not in path.name]
    return "extracted core" if extracted else "schematic"


def crossing(axis, trace, level):
    """Return the first axis value at which trace rises through level."""
    above = trace >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if trace[0] >= level or not len(rising):
        raise PlotError(f"the trace does not rise through {level}")
    index = rising[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return axis[index] + fraction * (axis[index + 1] - axis[index])


def largest_step(settings):
    """Return the largest step between adjacent settings, with the lower code of that pair."""
    steps = np.abs(np.diff(settings))
    code = int(np.argmax(steps))
    return steps[code], code


def moving_average(time, trace, period):
    """Return the centres and the mean of trace over a sliding window of period."""
    points = 512
    grid = np.arange(time[0], time[-1], period / points)
    if len(grid) <= points:
        raise PlotError("the trace is shorter than one averaging period")
    mean = np.convolve(np.interp(grid, time, trace), np.ones(points) / points, mode="valid")
    return grid[points // 2:points // 2 + len(mean)], mean


def pulse_rate(time, wake, rail, period):
    """Return the pulse rate in MHz, from wake against the rail averaged over period."""
    centres, wake_mean = moving_average(time, wake, period)
    _, rail_mean = moving_average(time, rail, period)
    return centres, RF_MHZ * wake_mean / rail_mean


def thin(time, *traces, points=4000):
    """Keep about this many points of each trace, for a small PNG."""
    stride = max(1, len(time) // points)
    return (time[::stride],) + tuple(trace[::stride] for trace in traces)


def run_folder(runs, bench):
    return runs / bench


def commit_of(folder):
    stamp = folder / "commit"
    if not stamp.is_file():
        raise PlotError(f"{stamp}: missing, so the run's commit is not known")
    return stamp.read_text().strip()


def commit_stamp():
    """Return HEAD, marked when the decks, netlists or configuration differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "benches", "spice", "signoff", "layout"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return commit + ("+changes" if changed else "")


def simulate(runs, bench, extra):
    """Run one bench at tt into its own folder and stamp the commit it ran from."""
    folder = run_folder(runs, bench)
    stamp = commit_stamp()
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--out", str(folder), "-j", "1", *extra]
    print("make_plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)

    # Accept exit 1, a missed row, because the plots show unmet rows too. The readers
    # below still fail on a run that measured nothing.
    if result.returncode == 1:
        print(f"make_plots: signoff sim {bench} reports rows not met", flush=True)
    elif result.returncode != 0:
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}")
    (folder / "commit").write_text(stamp + "\n")


def run_log(folder, bench, where):
    return folder / "spec" / bench / where / "run.log"


def regulate_where(amp):
    """Return the run folder name of regulate at tt and this amplitude."""
    return f"tt_amp_{amp:g}"


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    metadata = {"Software": "doc/plots/make_plots.py", "Description": f"Generated by make_plots.py. {title}"}
    figure.savefig(path, metadata=metadata)
    import matplotlib.pyplot as plt
    plt.close(figure)
    size = path.stat().st_size
    print(f"make_plots: wrote {path.relative_to(ROOT)}, {size // 1024} kB", flush=True)
    if size > 80 * 1024:
        raise PlotError(f"{path}: {size} bytes, over 80 kB")


def plot_efficiency(runs, out):
    folder = run_folder(runs, "regulate")
    values = read_values(folder / "spec" / "values.csv")
    efficiency = [read_printed(run_log(folder, "regulate", regulate_where(amp)), "pce_pct") for amp in AMPLITUDES]
    judged = row_values(values, "efficiency")
    for amp, pce in zip(AMPLITUDES, efficiency):
        print(f"make_plots: efficiency {pce:.1f} % at {amp} V", flush=True)
        if abs(judged.get(f"tt amp={amp:g}", float("nan")) - pce) > 0.01:
            raise PlotError(f"efficiency at {amp} V: {pce} % printed, values.csv has {judged}")

    figure, (axis,) = new_figure()
    axis.plot(AMPLITUDES, efficiency, "o-", color="tab:blue", label="regulate, pce_pct")
    axis.axhline(40, color="tab:red", linestyle="--", label="limit, at least 40 %")
    axis.set_xlabel("RF amplitude (V)")
    axis.set_ylabel("Efficiency (%)")
    axis.set_ylim(0, 50)
    axis.legend(loc="lower right")
    netlist = netlist_label(folder)
    save(figure, out / "efficiency.png",
         f"Efficiency at 100 uA, regulate, tt, {netlist}, commit {commit_of(folder)}")


def plot_regulation(runs, out):
    folder = run_folder(runs, "regulate")
    values = read_values(folder / "spec" / "values.csv")
    name, vectors = REGULATE_WAVE
    time, wave = read_wrdata(folder / "spec" / "regulate" / regulate_where(1.45) / name, vectors)

    # Average over one 18 MHz selector period, so every rate reads as a steady figure
    centres, rate = pulse_rate(time, wave["wake"], wave["vdd"], 8 / (RF_MHZ * 1e6))
    print(f"make_plots: pulse rate {rate.min():.0f} to {rate.max():.0f} MHz", flush=True)

    time_us, rail, vcon = thin(time * 1e6, wave["vdd"], wave["vcon"])
    figure, (rail_axis, rate_axis, vcon_axis) = new_figure(3)
    rail_axis.plot(time_us, rail, color="tab:blue", linewidth=0.6)
    rail_axis.set_ylabel("Rail (V)")
    rate_axis.plot(centres * 1e6, rate, color="tab:green")
    rate_axis.set_ylabel("Rate (MHz)")
    rate_axis.set_ylim(0, 160)
    vcon_axis.plot(time_us, vcon, color="tab:orange", linewidth=0.5, alpha=0.5)
    centres, vcon_mean = moving_average(time, wave["vcon"], 8 / (RF_MHZ * 1e6))
    vcon_axis.plot(centres * 1e6, vcon_mean, color="black", linewidth=0.9)
    vcon_axis.set_ylabel("VCON (V)")
    vcon_axis.set_xlabel("Time (us)")
    for axis in (rail_axis, rate_axis, vcon_axis):
        axis.axvspan(0.88889, 1.55556, color="grey", alpha=0.12)
    error = figure_at(values, "regulation_typical", f"tt amp={1.45:g}")
    print(f"make_plots: error {error:.2f} mV at 1.45 V", flush=True)
    netlist = netlist_label(folder)
    save(figure, out / "regulation.png",
         f"Regulation at 100 uA, regulate, tt, 1.45 V, {netlist}, commit {commit_of(folder)}")


def plot_startup(runs, out):
    folder = run_folder(runs, "startup")
    values = read_values(folder / "spec" / "values.csv")
    name, vectors = STARTUP_WAVE
    time, wave = read_wrdata(folder / "spec" / "startup" / "tt" / name, vectors)
    settle = figure_at(values, "startup_time", "tt")
    peak = figure_at(values, "startup_peak", "tt")
    print(f"make_plots: start-up settles at {settle:.2f} us, peak {peak:.3f} V", flush=True)

    time_us, rail, enable = thin(time * 1e6, wave["vdd"], wave["enable"], points=6000)
    figure, (axis,) = new_figure()
    axis.plot(time_us, rail, color="tab:blue", linewidth=0.6, label="rail")
    axis.plot(time_us, enable, color="tab:grey", linewidth=0.4, alpha=0.6, label="start-up enable (up half)")
    axis.axvline(settle, color="tab:green", linestyle=":", label=f"settled, {settle:.2f} us")
    axis.axhline(1.1, color="tab:red", linestyle="--", label="peak limit, 1.1 V")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.legend(loc="lower right")
    netlist = netlist_label(folder)
    save(figure, out / "startup.png",
         f"Start-up into 10 kOhm, startup, tt, 1.45 V, {netlist}, commit {commit_of(folder)}")


def plot_trim(runs, out):
    folder = run_folder(runs, "trim")
    values = read_values(folder / "spec" / "values.csv")
    where = folder / "spec" / "trim" / "tt"
    name, vectors = TRIM_SWEEP
    settings = []
    for code in range(TRIM_CODES):
        supply, sweep = read_wrdata(where / name.format(code=code), vectors)
        settings.append(crossing(supply, sweep["sen"], SENSE_V))
    settings = np.array(settings)

    # Check the sweeps against the deck's own figures
    log = where / "run.log"
    for code in (0, 16, 31):
        printed = read_printed(log, f"setting_{code}_v")
        if abs(settings[code] - printed) > 1e-4:
            raise PlotError(f"code {code}: {settings[code]:.5f} V from the sweep, {printed:.5f} V printed")
    step, code = largest_step(settings)
    printed_step = figure_at(values, "trim_step", "tt")
    if abs(1000 * step - printed_step) > 0.1:
        raise PlotError(f"largest step {1000 * step:.2f} mV from the sweeps, {printed_step:.2f} mV in values.csv")
    print(f"make_plots: trim {settings[0]:.4f} to {settings[-1]:.4f} V, "
          f"largest step {1000 * step:.2f} mV from code {code}", flush=True)

    figure, (axis,) = new_figure()
    axis.plot(range(TRIM_CODES), settings, "o-", markersize=3, color="tab:blue")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Rail setting (V)")
    axis.set_xticks(range(0, TRIM_CODES, 4))
    axis.annotate(f"largest step {1000 * step:.2f} mV", xy=(0.03, 0.9), xycoords="axes fraction")
    netlist = netlist_label(folder)
    save(figure, out / "trim.png",
         f"Rail setting against trim code, trim, tt, {netlist}, commit {commit_of(folder)}")


def plot_model(runs, out):
    """Draw the model's loop gain and load step from the model bench's block runs at tt."""
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_bench
    from dinrex import model

    folder = run_folder(runs, "model")
    work = folder / "spec" / "model" / "tt"
    try:
        blocks, _ = model_bench.read_blocks(work, 27.0)
    except (model_bench.BenchError, model.ModelError, OSError) as error:
        raise PlotError(f"{work}: {error}") from None
    netlist = netlist_label(folder)
    stamp = commit_of(folder)

    # Loop gain at 100 uA, 144 MHz, and at 8 uA, 18 MHz
    figure, (magnitude, phase) = new_figure(rows=2)
    freq = model_bench.LOOP_FREQ
    for load, rate in ((100e-6, 144), (8e-6, 18)):
        gain = model.loop_gain(blocks, load, rate, freq)
        if gain is None:
            raise PlotError(f"the model has no operating point at {load * 1e6:.0f} uA and {rate} MHz")
        margin, crossover = model.phase_margin(freq, gain)
        label = f"{load * 1e6:.0f} uA, {rate} MHz: {margin:.0f} deg at {crossover / 1e3:.0f} kHz"
        magnitude.loglog(freq, np.abs(gain), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(1, color="black", linewidth=0.8)
    magnitude.set_xlim(1e3, 1e8)
    magnitude.set_ylim(1e-2, 1e4)
    magnitude.set_ylabel("|loop gain|")
    magnitude.legend(loc="upper right")
    phase.axhline(-135, color="tab:red", linestyle="--", label="45 deg of margin")
    phase.set_ylim(-300, 0)
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylabel("Phase (deg)")
    phase.legend(loc="lower left")
    save(figure, out / "model_loop.png", f"Loop gain, model bench, tt, {netlist}, commit {stamp}")

    # Load step from 8 to 80 uA and back
    figure, (rail_axis, rate_axis) = new_figure(rows=2)

    def load_of(t):
        return 80e-6 if 6e-6 <= t < 12e-6 else 8e-6

    time, rails, _, rates = model.simulate(blocks, load_of, 18e-6)
    rail_axis.plot(time * 1e6, rails, linewidth=0.8)
    rail_axis.set_ylabel("Rail (V)")
    rate_axis.plot(time * 1e6, rates, linewidth=0.8)
    rate_axis.set_ylabel("Rate (MHz)")
    rate_axis.set_xlabel("Time (us), 8 uA, 80 uA from 6 us, 8 uA from 12 us")
    save(figure, out / "model_step.png", f"Load step, model, tt, {netlist}, commit {stamp}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "plots"), help="folder of the runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder of the PNGs")
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in --runs")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs).resolve()
    out = pathlib.Path(args.out).resolve()

    try:
        # Run the benches, one ngspice at a time
        if not args.reuse:
            simulate(runs, "trim", [])
            simulate(runs, "regulate", ["--at", "amp=" + ",".join(f"{amp:g}" for amp in AMPLITUDES)])
            simulate(runs, "startup", [])
            simulate(runs, "model", [])

        # Draw every plot
        plot_efficiency(runs, out)
        plot_regulation(runs, out)
        plot_startup(runs, out)
        plot_trim(runs, out)
        plot_model(runs, out)
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
