#!/usr/bin/env python3
"""SFDR of the sampler's held record, run by signoff after the dynamic bench's deck."""

import argparse
import math
import sys
from pathlib import Path

# signoff starts this file by path, which puts benches/ and not the project's root on the module path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from awatile.bench import BenchError, run_folder
from sar_adc.spectrum import SpectrumError, fit, read_wrdata

RECORD = "held.data"
SPECTRUM = "spectrum.data"


def spectrum_lines(spectrum):
    lines = ["# order bin amplitude_v level_dbc"]
    for order, frequency_bin in spectrum.bins.items():
        amplitude = spectrum.fundamental if order == 1 else spectrum.harmonics[order]
        lines.append(f"{order} {frequency_bin} {amplitude:.6e} {spectrum.level_db(order):.3f}")
    return lines


def figures(spectrum):
    # a transistor-level record always carries some distortion, so a spotless one means a broken deck
    if math.isinf(spectrum.sfdr_db):
        raise BenchError("the record holds no harmonic at all, which a transistor simulation cannot give")
    spur = spectrum.largest_spur
    return [
        f"sampler_sfdr_db = {spectrum.sfdr_db:.2f}",
        f"largest spur: harmonic {spur} at bin {spectrum.bins[spur]}, {spectrum.level_db(spur):.2f} dBc",
        f"fundamental: {spectrum.fundamental:.6f} V at bin {spectrum.bins[1]}",
    ]


def main(argv):
    parser = argparse.ArgumentParser(prog="sampler_spectrum.py")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    arguments = parser.parse_args(argv[1:])

    folder = run_folder()
    try:
        record = read_wrdata(folder / RECORD)
        if len(record) != arguments.points:
            raise BenchError(f"{folder / RECORD} holds {len(record)} points, {arguments.points} expected")
        spectrum = fit(record, arguments.cycles)
    except SpectrumError as error:
        raise BenchError(str(error)) from None

    output = figures(spectrum)
    (folder / SPECTRUM).write_text("\n".join(spectrum_lines(spectrum)) + "\n")
    return output


if __name__ == "__main__":
    try:
        output = main(sys.argv)
    except BenchError as error:
        print(f"sampler_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(output))
