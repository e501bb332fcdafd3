"""Monte Carlo spread of one cap_mim_m3_1 unit in the kit's mismatch models."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

FREQUENCY = 1e6
VALUE = re.compile(r"^capacitance_(\d+)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def deck(count, seed, width, length, section):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* cap_mim_m3_1 {width} x {length} um, {count} instances", f'.lib "{library}" {section}', f".option seed={seed}"]

    # every instance draws its own mismatch
    for index in range(count):
        lines.append(f"v{index} plate{index} 0 dc 0 ac 1")
        lines.append(f"x{index} plate{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")

    lines += [".control", "set num_threads=1", "set numdgt=12", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(count):
        lines.append(f"let capacitance_{index} = abs(imag(i(v{index}))) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print capacitance_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spread(log_text, count):
    values = {}
    for line in log_text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise StudyError(f"unreadable value in line {line.strip()!r}") from None
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise StudyError(f"{len(missing)} of {count} capacitances are missing from the log")
    capacitances = [values[index] for index in range(count)]
    if any(not math.isfinite(value) or value <= 0 for value in capacitances):
        raise StudyError("a capacitance is not a positive number")
    mean = statistics.mean(capacitances)
    return mean, statistics.stdev(capacitances) / mean


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--section", default="tt_mm")
    parser.add_argument("--folder", default="build/studies/mim_mismatch")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mim_mismatch.sp"
    path.write_text(deck(arguments.count, arguments.seed, 2, 2, arguments.section))
    log = folder / "mim_mismatch.log"
    run = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not log.is_file():
        raise StudyError(f"ngspice failed on {path}")

    mean, sigma = spread(log.read_text(errors="replace"), arguments.count)
    print(f"units = {arguments.count}")
    print(f"mean_ff = {mean * 1e15:.4f}")
    print(f"sigma_percent = {sigma * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"mim_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
