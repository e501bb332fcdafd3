"""Count the continuous rings of tap around every device that carries a guard-ring marker."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from awatile.layout import LAYERS

GDS_HEADER = b"\x00\x06\x00\x02"
MARKER_TEXT = re.compile(r"rings ([0-9]+)")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# exit codes
PASSED = 0
SHORT = 1
UNREADABLE = 2
CRASHED = 3


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    file: str
    cell: str
    x: float
    y: float
    found: int
    required: int

    @property
    def margin(self):
        """Rings found less rings required."""
        return self.found - self.required

    def line(self):
        """The report line of the device, with its position in um."""
        verdict = "ok" if self.margin >= 0 else "short"
        return (f"{self.file} {self.cell} at ({self.x:.3f}, {self.y:.3f}) um: "
                f"rings found {self.found}, required {self.required}, {verdict}")


def read_top(path):
    """The layout of a GDS file and its one top cell; refuses a missing or unreadable file or several top cells."""
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no GDS header record)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: klayout cannot read it: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CheckError(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def subcircuits(name):
    """A netlist's path and the lower-case names of its subcircuits; refuses a missing file or one with none."""
    path = Path(name)
    if not path.is_file():
        raise CheckError(f"netlist {path}: no such file")
    names = {match.group(1).lower() for match in SUBCIRCUIT.finditer(path.read_text(errors="replace"))}
    if not names:
        raise CheckError(f"netlist {path}: holds no .subckt")
    return path, names


def flat(layout, top, name):
    """Merged polygons of one layer over the whole hierarchy; pieces that only touch at a corner stay apart."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged(True, 0)


def markers(layout, top):
    """Every text on the marker layer, over the whole hierarchy."""
    index = layout.find_layer(*LAYERS["marker"])
    if index is None:
        return []
    return list(kdb.Texts(top.begin_shapes_rec(index)).each())


def required_rings(text):
    """N of a marker text 'rings N', or None unless the text has that form with N at least 1."""
    match = MARKER_TEXT.fullmatch(text)
    if not match or int(match.group(1)) < 1:
        return None
    return int(match.group(1))


def device_under(point, diffusion, poly):
    """The merged diffusion polygon under the point, if poly crosses it into two or more pieces."""
    for polygon in diffusion.each():
        if polygon.bbox().contains(point) and polygon.inside(point):
            pieces = (kdb.Region(polygon) - poly).merged(True, 0).count()
            return polygon, pieces >= 2
    return None, False


def rings_around(device, taps):
    """Merged tap polygons with a hole that holds the whole device polygon."""
    count = 0
    shape = kdb.Region(device)
    for polygon in taps.each():
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            if device.bbox().inside(hole.bbox()) and (shape - kdb.Region(hole)).is_empty():
                count += 1
                break
    return count


def check_file(name, netlist=None):
    """Devices of one file, and the problems that leave a marker or the file unjudged."""
    path = Path(name)
    layout, top = read_top(path)
    if netlist is not None and top.name.lower() not in netlist[1]:
        raise CheckError(f"{path}: top cell {top.name} is not a subcircuit of the netlist {netlist[0]}, "
                         f"so the layout is not the circuit under test")
    found = markers(layout, top)
    if not found:
        raise CheckError(f"{path}: no guard-ring marker (a text on {LAYERS['marker'][0]}/{LAYERS['marker'][1]})")

    diffusion = flat(layout, top, "diff")
    poly = flat(layout, top, "poly")
    taps = flat(layout, top, "tap")
    devices, problems = [], []
    for text in found:
        x, y = text.x * layout.dbu, text.y * layout.dbu
        where = f"{path} {top.name} marker '{text.string}' at ({x:.3f}, {y:.3f}) um"
        required = required_rings(text.string)
        if required is None:
            problems.append(f"{where}: the text must be 'rings N' with N a whole number of at least 1")
            continue
        device, crossed = device_under(kdb.Point(text.x, text.y), diffusion, poly)
        if device is None:
            problems.append(f"{where}: no diffusion under the marker, so it marks no device")
            continue
        if not crossed:
            problems.append(f"{where}: no poly crosses the diffusion under the marker, so it marks no device")
            continue
        devices.append(Device(str(path), top.name, x, y, rings_around(device, taps), required))
    return devices, problems


def parse(arguments):
    """The command line options."""
    parser = argparse.ArgumentParser(prog="python3 -m awatile.ring_check",
                                     description="Count the rings of tap around every marked device.")
    parser.add_argument("--netlist", help="the circuit under test: every top cell must be a .subckt of it")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    return parser.parse_args(arguments)


def main(arguments):
    """Check every file, print a line for each device and the least margin, and return the exit code."""
    options = parse(arguments)
    netlist = None
    if options.netlist is not None:
        try:
            netlist = subcircuits(options.netlist)
        except CheckError as error:
            print(f"ring_check: {error}", file=sys.stderr)
            return UNREADABLE

    devices, problems = [], []
    for name in options.files:
        try:
            more, trouble = check_file(name, netlist)
        except CheckError as error:
            problems.append(str(error))
            continue
        devices += more
        problems += trouble

    for device in devices:
        print(device.line())
    if problems:
        for problem in problems:
            print(f"ring_check: {problem}", file=sys.stderr)
        print("ring_check: some input could not be judged, so there is no least margin", file=sys.stderr)
        return UNREADABLE

    least = min(device.margin for device in devices)
    print(f"least_margin = {least}")
    short = [device for device in devices if device.margin < 0]
    for device in short:
        print(f"ring_check: {device.file} {device.cell} device at ({device.x:.3f}, {device.y:.3f}) um has "
              f"{device.found} rings of tap around it, {device.required} required", file=sys.stderr)
    return SHORT if short else PASSED


def run():
    """The command: main on sys.argv, with a crash reported and given its own exit code."""
    try:
        code = main(sys.argv[1:])
    except Exception as error:
        print(f"ring_check: failed with {type(error).__name__}: {error}", file=sys.stderr)
        code = CRASHED
    sys.exit(code)


if __name__ == "__main__":
    run()
