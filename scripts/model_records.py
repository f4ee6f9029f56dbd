#!/usr/bin/env python3
"""Dinrex model records: trim error over temperature at tt"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dinrex import trim  # noqa: E402

TEMPS = (0, 27, 70)
OUT = ROOT / "build" / "model_records"
DC_LINE = re.compile(r"^model: DC (\d+\.\d+) V at (\d+) MHz")


class RecordError(Exception):
    pass


def dc_reading(log_text):
    """Return the model's DC rail from one model bench log."""
    values = [float(m[1]) for m in map(DC_LINE.match, log_text.splitlines()) if m]
    if len(values) != 1:
        raise RecordError(f"expected one 'model: DC' line, found {len(values)}")
    return values[0]


def residues(rails_by_temp, reading_temp=27):
    """Return {temp: trimmed rail} for the code picked from the reading temperature."""
    if reading_temp not in rails_by_temp:
        raise RecordError(f"no reading at {reading_temp} C")
    code = trim.pick_code(rails_by_temp[reading_temp])
    return code, {temp: trim.setting(rail, code) for temp, rail in rails_by_temp.items()}


def main():
    # Run the model bench at each temperature
    temps = ",".join(str(t) for t in TEMPS)
    print(f"model_records: model bench at tt, {temps} C", flush=True)
    subprocess.run(["signoff", "sim", "signoff/rectifier.toml", "model", "--corner", "tt",
                    "--at", f"temp={temps}", "--out", str(OUT), "-j", "3"], cwd=ROOT)

    # Read each run's DC rail
    rails = {}
    for temp in TEMPS:
        logs = list((OUT / "spec" / "model").glob(f"*temp_{temp}*/command.log"))
        if len(logs) != 1:
            raise SystemExit(f"model_records: no single run folder for {temp} C")
        try:
            rails[temp] = dc_reading(logs[0].read_text())
        except RecordError as error:
            raise SystemExit(f"model_records: {temp} C: {error}") from None

    # Trim at 27 C and hold the code
    code, trimmed = residues(rails)
    print(f"model_records: code {code} from the 27 C reading")
    for temp in TEMPS:
        print(f"model_records: {temp:3d} C untrimmed {rails[temp]:.4f} V, trimmed {trimmed[temp]:.4f} V, "
              f"error {1000 * (trimmed[temp] - trim.TARGET_V):+.1f} mV")


if __name__ == "__main__":
    main()
