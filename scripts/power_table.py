#!/usr/bin/env python3
"""Dinrex power by block at 100 uA."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinrex import trim  # noqa: E402

# Window of regulate, in us: 96 RF cycles after 128 from the presets
START_US = 128 / 144
STOP_US = 224 / 144

# Blocks of the table, by instance name in the top level
GROUPS = {
    "latches": ("xlat_up", "xlat_dn"),
    "comparators": ("xcmp_up", "xcmp_dn"),
    "drivers": ("xdrv_up", "xdrv_dn"),
    "switch_ports": ("xsw_up", "xsw_dn"),
    "selector": ("xpfm",),
    "ota": ("xota",),
    "divider": ("xdiv",),
}
KIT_PREFIX = "sky130_fd_pr__"


class PowerError(Exception):
    pass


def subckt_ports(text):
    """Return {name: [ports]} of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1].lower()] = [f for f in fields[2:] if "=" not in f]
    return ports


def metered_top(top_text, ports):
    """Return the top level with a 0 V meter in each block's vdd port, and the meters' names."""
    out = []
    meters = []
    for line in re.sub(r"\n\+", " ", top_text).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            out.append(line)
            continue
        nets = [f for f in fields[1:] if "=" not in f]
        params = [f for f in fields[1:] if "=" in f]
        cell = nets.pop().lower()
        if cell.startswith(KIT_PREFIX):
            out.append(line)
            continue
        if cell not in ports:
            raise PowerError(f"{fields[0]}: no subcircuit {cell} in the netlists")
        names = [p.lower() for p in ports[cell]]
        if len(names) != len(nets):
            raise PowerError(f"{fields[0]}: {len(nets)} nets for the {len(names)} ports of {cell}")
        if "vdd" not in names:
            raise PowerError(f"{fields[0]}: {cell} has no vdd port")
        index = names.index("vdd")
        instance = fields[0].lower()
        meter = f"vm_{instance}"
        supply = nets[index]
        nets[index] = f"vdd_{instance}"
        out.append(" ".join([fields[0], *nets, cell, *params]))
        out.append(f"{meter} {supply} vdd_{instance} 0")
        meters.append(instance)
    if not meters:
        raise PowerError("the top level has no block instance")
    return "\n".join(out) + "\n", meters


def settled_text(root, top_path):
    """Return settled.inc with absolute includes and the metered top in place of the top level."""
    benches = root / "benches"
    text = (benches / "settled.inc").read_text()
    text, count = re.subn(r"(?m)^\.include \.\./spice/rectifier\.spice$", f".include {top_path}", text)
    if count != 1:
        raise PowerError("settled.inc does not include ../spice/rectifier.spice once")
    text = re.sub(r"(?m)^\.include (?!/)(\.\./)?(\S+)$",
                  lambda m: f".include {(benches / (m[1] or '') / m[2]).resolve()}", text)
    return text


def deck_text(header, netlist, settled, meters):
    """Return the whole-circuit deck that reads each meter over the window."""
    saves = " ".join(f"v.xdut.vm_{name}#branch" for name in meters)
    reads = "\n".join(
        f"meas tran {name}_a avg i(v.xdut.vm_{name}) from={START_US:.5f}u to={STOP_US:.5f}u"
        for name in meters)
    return f"""Dinrex power by block
.include {header}
.include {netlist}
.param trim_code = 16
{settled}
iload vdd 0 100u
.control
set num_threads=1
save vdd tankp tankn vsense_p#branch vsense_n#branch vctl#branch vclk#branch {saves}
tran 50p {STOP_US:.5f}u 0 50p
{reads}
let p_sense = v(tankp)*i(vsense_p) + v(tankn)*i(vsense_n)
let i_clock = -i(vclk)
let p_clock = v(vdd)*i_clock*(i_clock gt 0)
meas tran sense_w avg p_sense from={START_US:.5f}u to={STOP_US:.5f}u
meas tran clock_w avg p_clock from={START_US:.5f}u to={STOP_US:.5f}u
meas tran ctl_a avg i(vctl) from={START_US:.5f}u to={STOP_US:.5f}u
meas tran rail_v avg v(vdd) from={START_US:.5f}u to={STOP_US:.5f}u
.endc
.end
"""


def read_values(log, names):
    """Return {name: value} for each name that the log gives once as 'name = number'."""
    values = {}
    for name in names:
        try:
            values[name] = trim.parse_reading(log, name)
        except ValueError as error:
            raise PowerError(f"{name}: {error}") from None
    return values


def table(values, meters):
    """Return the figures in uA and uW, by group and in all."""
    rail = values["rail_v"]
    figures = {}
    seen = set()
    for group, members in GROUPS.items():
        present = [m for m in members if m in meters]
        if present:
            figures[f"{group}_ua"] = 1e6 * sum(values[f"{m}_a"] for m in present)
            seen.update(present)
    missing = set(meters) - seen
    if missing:
        raise PowerError(f"no group holds {', '.join(sorted(missing))}")
    figures["sense_uw"] = 1e6 * values["sense_w"]
    figures["clock_uw"] = 1e6 * values["clock_w"]
    figures["vdd_ctl_uw"] = 1e6 * rail * values["ctl_a"]
    figures["control_uw"] = figures["vdd_ctl_uw"] + figures["sense_uw"] + figures["clock_uw"]
    return figures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/power"))
    work.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    ports = subckt_ports(pathlib.Path(netlist).read_text())
    ports.update(subckt_ports((ROOT / "spice" / "pfm_selector.spice").read_text()))
    top, meters = metered_top((ROOT / "spice" / "rectifier.spice").read_text(), ports)
    top_path = work / "power_top.spice"
    top_path.write_text(top)
    deck = deck_text(os.environ["SIGNOFF_HEADER"], netlist, settled_text(ROOT, top_path), meters)
    (work / "power.sp").write_text(deck)

    print(f"power: metering {len(meters)} blocks over {START_US:.3f} to {STOP_US:.3f} us", flush=True)
    result = subprocess.run(["ngspice", "-b", "power.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "power.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise PowerError(f"ngspice failed, see {work / 'power.log'}")
    names = [f"{m}_a" for m in meters] + ["sense_w", "clock_w", "ctl_a", "rail_v"]
    values = read_values(log, names)
    for name in meters:
        print(f"{name}_ua = {1e6 * values[name + '_a']:.3f}")
    for name, value in table(values, meters).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
