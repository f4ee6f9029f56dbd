#!/usr/bin/env python3
"""pfm_logic samples against the RTL vectors"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
VECTORS = ROOT / "tests" / "cases" / "pfm_logic_vectors.txt"
SAMPLES = "pfm_logic_samples.txt"

BITS = ["wake_2ns", "wake_6ns", "r144", "r36", "r18"]
WAKE_BITS = 2
LINE = re.compile(r"(\S+) (\d+|end) ([01-]) ([01-]) ([01-]) ([01-]) ([01-])")
CASE = re.compile(r"case (\S+) (\d+)( ramp)?")


class VectorError(Exception):
    pass


def read_lines(text, what, headers):
    """Return {case: {cycle: bits}} and, with headers, {case: (cycles, ramp)}."""
    samples = {}
    cases = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # Open a case
        if headers and line.startswith("case "):
            match = CASE.fullmatch(line)
            if not match:
                raise VectorError(f"{what}, line {number}: garbled case line {raw!r}")
            current = match[1]
            if current in cases:
                raise VectorError(f"{what}, line {number}: case {current} given twice")
            cases[current] = (int(match[2]), bool(match[3]))
            samples[current] = {}
            continue

        match = LINE.fullmatch(line)
        if not match:
            raise VectorError(f"{what}, line {number}: garbled line {raw!r}")
        name, cycle = match[1], match[2]
        if headers and name != current:
            raise VectorError(f"{what}, line {number}: {name} lies under case {current}")
        bits = samples.setdefault(name, {})
        if cycle in bits:
            raise VectorError(f"{what}, line {number}: {name} cycle {cycle} given twice")
        bits[cycle] = tuple(match.group(*range(3, 8)))
    return samples, cases


def read_vectors(text):
    """Return the vectors and their case headers, checking that no cycle is missing."""
    vectors, cases = read_lines(text, "vectors", headers=True)
    if not cases:
        raise VectorError("vectors: no case found")
    for name, (cycles, ramp) in cases.items():
        expected = {str(k) for k in range(cycles)} | ({"end"} if ramp else set())
        found = set(vectors[name])
        if found != expected:
            missing = sorted(expected - found, key=str)
            extra = sorted(found - expected, key=str)
            raise VectorError(f"vectors: case {name} lacks cycles {missing[:5]} or has extra {extra[:5]}")
    return vectors, cases


def compare(vectors, cases, samples):
    """Return (compared bits, mismatches, list of differences)."""
    unknown = sorted(set(samples) - set(vectors))
    if unknown:
        raise VectorError(f"samples: cases {unknown} have no vectors")

    compared = 0
    differences = []
    for name, expected in vectors.items():
        if name not in samples:
            raise VectorError(f"samples: case {name} is missing")
        sampled = samples[name]
        extra = sorted(set(sampled) - set(expected), key=str)
        if extra:
            raise VectorError(f"samples: case {name} has cycles {extra[:5]} that no vector holds")

        case_compared = 0
        ramp = cases[name][1]
        for cycle, want in expected.items():
            if cycle not in sampled:
                raise VectorError(f"samples: case {name} lacks cycle {cycle}")
            got = sampled[cycle]
            for index, (rtl, transistor) in enumerate(zip(want, got)):
                if rtl == "-":
                    continue

                # A ramp run leaves wake unchecked while the rail is below 0.7 V
                if transistor == "-":
                    if ramp and index < WAKE_BITS:
                        continue
                    raise VectorError(f"samples: case {name} cycle {cycle} has no {BITS[index]}")
                case_compared += 1
                if rtl != transistor:
                    differences.append(f"{name} cycle {cycle} {BITS[index]}: RTL {rtl}, transistors {transistor}")

        if case_compared == 0:
            raise VectorError(f"samples: case {name} has no bit to compare")
        compared += case_compared
    return compared, len(differences), differences


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2:
        samples_path, vectors_path = map(pathlib.Path, argv)
    elif not argv and os.environ.get("SIGNOFF_DIR"):
        samples_path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / SAMPLES
        vectors_path = VECTORS
    else:
        print("pfm_logic_vectors: give SAMPLES VECTORS, or run under signoff with SIGNOFF_DIR set",
              file=sys.stderr)
        return 2

    try:
        print(f"pfm_logic_vectors: reading {vectors_path}", flush=True)
        vectors, cases = read_vectors(vectors_path.read_text())
        print(f"pfm_logic_vectors: reading {samples_path}", flush=True)
        samples, _ = read_lines(samples_path.read_text(), "samples", headers=False)
        compared, mismatches, differences = compare(vectors, cases, samples)
    except (VectorError, OSError) as error:
        print(f"pfm_logic_vectors: failed: {error}", file=sys.stderr)
        return 1

    for line in differences:
        print(f"  mismatch: {line}")
    print(f"rtl_bits = {compared}")
    print(f"rtl_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
