"""Offset of the pmos pair under the kit's own mismatch section, against the hand estimate."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_offset.sp"
SCHEMATIC = ROOT / "schematic" / "pmos_pair_centroid.spice"

DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
SECTION = "tt_mm"
VDD = 3.3
TEMPERATURE = 27

# one side of the pair
WIDTH_UM = 5
LENGTH_UM = 1
FINGERS = 8

# a guard against a hung simulator only; one sample takes under a second
TIMEOUT = 600

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([^\s;]+)")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SIMULATOR_ERROR = re.compile(r"\berror\b|\bfailed\b|can't find model|not available", re.IGNORECASE)

# thresholds of the instances XA and XB of a netlist with one instance a side, at the operating point of vdiff = 0
PROBES = [
    "op",
    f"let threshold_a = @m.xdut.xa.m{DEVICE}[vth]",
    f"let threshold_b = @m.xdut.xb.m{DEVICE}[vth]",
    "print threshold_a",
    "print threshold_b",
]


class StudyError(RuntimeError):
    pass


def combined_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is not a file")
    return path.read_text(errors="replace")


def mismatch_coefficient(models_global, device=DEVICE):
    """The kit's threshold matching coefficient of one device, in V um."""
    name = f"sw_mm_vth0_{device}".lower()
    found = []
    for line in read_text(models_global).splitlines():
        code = line.strip()
        if code.startswith("*"):
            continue
        for match in ASSIGNMENT.finditer(code.split(";")[0]):
            if match.group(1).lower() == name:
                found.append(match.group(2))
    if not found:
        raise StudyError(f"{name} is missing from {models_global}")
    if len(found) > 1:
        raise StudyError(f"{name} is set {len(found)} times in {models_global}")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"unreadable value {found[0]!r} of {name} in {models_global}") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} is {found[0]}, not a positive number")
    return value


def hand_sigma_mv(coefficient, width_um=WIDTH_UM, length_um=LENGTH_UM, fingers=FINGERS):
    """Offset sigma of a pair with threshold mismatch alone, each side of the given gate area."""
    return math.sqrt(2) * coefficient / math.sqrt(width_um * length_um * fingers) * 1000


def library_section(library, name):
    """The lines of one .lib section, with its includes made absolute.

    ngspice-45 takes about 4.5 s to load the section through .lib and 0.2 s through the same includes.
    """
    library = Path(library)
    lines, inside, closed = [], False, False
    for line in read_text(library).splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
            inside = True
        elif inside and keyword == ".endl":
            closed = True
            break
        elif inside and keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip('"')
            lines.append(f'.include "{path}"')
        elif inside:
            lines.append(line)
    if not inside:
        raise StudyError(f"no section {name} in {library}")
    if not closed:
        raise StudyError(f"section {name} of {library} has no .endl")
    if not any(line.split()[0].lower() == ".include" for line in lines if line.split()):
        raise StudyError(f"section {name} of {library} includes no models")
    return lines


def prepare_folder(folder, models, name=SECTION):
    """Write the kit's ngspice start-up file into the run folder, and return the section's lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the kit asks for its spinit as .spiceinit, which sets hsa compatibility and changes the draws
    (folder / ".spiceinit").write_text(read_text(Path(models) / "spinit"))
    return library_section(Path(models) / "sky130.lib.spice", name)


def sample_deck(bench, section, netlist, seed, probes=False):
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the bench has no title line")
    body = lines[1:]
    if probes:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise StudyError("the bench needs exactly one .endc for the probes")
        body[ends[0]:ends[0]] = PROBES
    header = [*section, f".option seed={seed}", f".temp {TEMPERATURE}", f".param vdd={VDD}", f'.include "{netlist}"']
    return "\n".join([lines[0], *header, *body]) + "\n"


def figures(output):
    """Every "name = number" line of an ngspice run, which must hold no error."""
    values = {}
    for line in output.splitlines():
        if SIMULATOR_ERROR.search(line):
            raise StudyError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise StudyError(f"{name} is printed more than once")
        try:
            values[name] = float(text)
        except ValueError:
            raise StudyError(f"unreadable value in line {line.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise StudyError(f"{name} is {text}")
    return values


def figure(values, name):
    if name not in values:
        raise StudyError(f"{name} is missing from the output")
    return values[name]


def run_sample(netlist, seed, folder, section, bench, probes=False):
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise StudyError(f"{folder} has no .spiceinit")
    deck = folder / f"pair_offset_{seed}.sp"
    deck.write_text(sample_deck(bench, section, Path(netlist).resolve(), seed, probes))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"ngspice ran past {TIMEOUT} s on {deck}") from None
    output = run.stdout + run.stderr
    (folder / f"pair_offset_{seed}.out").write_text(output)
    if run.returncode != 0:
        raise StudyError(f"ngspice failed on {deck}")
    return figures(output)


def spread(offsets):
    if len(offsets) < 2:
        raise StudyError("a sigma needs at least two samples")
    return statistics.mean(offsets), statistics.stdev(offsets)


def hand_estimate_mv():
    return hand_sigma_mv(mismatch_coefficient(combined_models() / "continuous" / "models_global.spice"))


def samples(netlist, seeds, folder, section_name=SECTION, probes=False):
    """The figures of one run for each seed, 1 up to seeds, as sign-off numbers its samples."""
    section = prepare_folder(folder, combined_models(), section_name)
    bench = read_text(BENCH)
    return [run_sample(netlist, seed, Path(folder), section, bench, probes) for seed in range(1, seeds + 1)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(SCHEMATIC))
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--section", default=SECTION)
    parser.add_argument("--folder", default="build/studies/pair_offset")
    parser.add_argument("--thresholds", action="store_true",
                        help="also print each sample's offset over its threshold difference (a netlist with one instance XA and XB a side)")
    arguments = parser.parse_args()

    estimate = hand_estimate_mv()
    runs = samples(arguments.netlist, arguments.seeds, arguments.folder, arguments.section, arguments.thresholds)
    offsets = [figure(values, "offset_mv") for values in runs]

    # a pmos vth is positive here, and a larger one on side A needs a lower gate A
    if arguments.thresholds:
        for seed, values in enumerate(runs, start=1):
            difference = (figure(values, "threshold_a") - figure(values, "threshold_b")) * 1000
            if difference == 0:
                raise StudyError(f"seed {seed} gives both sides the same threshold")
            print(f"seed {seed}: offset_mv = {figure(values, 'offset_mv'):.4f}, "
                  f"gain = {-figure(values, 'offset_mv') / difference:.4f}")

    mean, sigma = spread(offsets)
    print(f"hand_estimate_mv = {estimate:.4f}")
    print(f"samples = {len(offsets)}")
    print(f"mean_mv = {mean:.4f}")
    print(f"sigma_mv = {sigma:.4f}")
    print(f"ratio = {sigma / estimate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"pair_offset: {error}", file=sys.stderr)
        sys.exit(1)
