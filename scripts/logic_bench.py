#!/usr/bin/env python3
"""PFM selector RTL bench"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The testbench goes first, so the RTL inherits its timescale
SOURCES = ["tests/logic/pfm_selector_tb.sv", "rtl/pfm_selector.sv"]
FIGURES = ["failures", "unknown_outputs"]


class BenchError(Exception):
    pass


def parse(log):
    """Return the testbench's figures by name, or raise BenchError."""
    figures = {}
    for name in FIGURES:
        lines = [line for line in log.splitlines() if line.startswith(f"result: {name}")]
        if len(lines) != 1:
            raise BenchError(f"expected one '{name}' result line, found {len(lines)}")
        match = re.fullmatch(rf"result: {name} (\d+)", lines[0].strip())
        if not match:
            raise BenchError(f"garbled result line: {lines[0]!r}")
        figures[name] = int(match[1])

    # Take the figures only from a run that reached its end
    if not re.search(r"(?m)^result: finished\s*$", log):
        raise BenchError("the testbench did not finish")
    return figures


def run(command, log_path):
    """Run a command in the project's root, keep its output and return it."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        sys.stderr.write(text)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def main():
    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) / "logic" if base else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pfm_selector_tb.vvp"

    try:
        # Compile
        print(f"logic_bench: compiling into {folder}", flush=True)
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "compile.log")

        # Simulate
        print("logic_bench: simulating", flush=True)
        log = run(["vvp", "-n", str(image)], folder / "sim.log")
        for line in log.splitlines():
            if line.startswith(("test:", "mismatch:", "unknown:", "coverage:")):
                print(f"  {line}", flush=True)

        figures = parse(log)
    except (BenchError, OSError) as error:
        print(f"logic_bench: failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
