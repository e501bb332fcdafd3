#!/usr/bin/env python3
"""Bar chart of a sampler spectrum in dBc against the folded bin, written as a PNG."""

import math
import struct
import sys
import zlib
from pathlib import Path

WIDTH = 480
HEIGHT = 240
LEFT, RIGHT, TOP, BOTTOM = 16, 464, 12, 224
FLOOR_DB = -120
GRID_DB = 20
TICK = 3
BAR_SHARE = 0.4

BACKGROUND = (255, 255, 255)
GRID = (215, 215, 215)
AXIS = (60, 60, 60)
FUNDAMENTAL = (31, 90, 170)
HARMONIC = (200, 40, 40)


class PlotError(ValueError):
    pass


def read_spectrum(path):
    """(order, bin, level in dBc) of every line of a spectrum file, as the sampler bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no spectrum file {path}")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise PlotError(f"{path} line {number} has {len(words)} columns, not order, bin, amplitude and level")
        try:
            order, frequency_bin = int(words[0]), int(words[1])
            amplitude, level = float(words[2]), float(words[3])
        except ValueError:
            raise PlotError(f"{path} line {number} does not read: {line.strip()!r}") from None
        if order < 1 or frequency_bin < 0 or order in rows:
            raise PlotError(f"{path} line {number} has order {order} and bin {frequency_bin}")

        # a harmonic of zero amplitude has a level of minus infinity, drawn as no bar
        if not math.isfinite(amplitude) or amplitude < 0 or math.isnan(level) or level == math.inf:
            raise PlotError(f"{path} line {number} has amplitude {words[2]} and level {words[3]}")
        rows[order] = (order, frequency_bin, level)
    if not rows:
        raise PlotError(f"{path} holds no spectrum")
    return [rows[order] for order in sorted(rows)]


def draw(rows):
    """The chart's pixels, as rows of RGB bytes from the top."""
    image = [bytearray(BACKGROUND * WIDTH) for _ in range(HEIGHT)]

    def fill(x0, x1, y0, y1, colour):
        for y in range(max(y0, 0), min(y1, HEIGHT)):
            image[y][3 * max(x0, 0):3 * min(x1, WIDTH)] = bytes(colour) * (min(x1, WIDTH) - max(x0, 0))

    # a harmonic above the fundamental raises the top of the scale
    highest = max([0.0] + [level for _, _, level in rows if math.isfinite(level)])
    top_db = GRID_DB * math.ceil(highest / GRID_DB)

    def height(level):
        level = min(max(level, FLOOR_DB), top_db)
        return round(TOP + (top_db - level) / (top_db - FLOOR_DB) * (BOTTOM - TOP))

    for level in range(FLOOR_DB, top_db + 1, GRID_DB):
        fill(LEFT, RIGHT, height(level), height(level) + 1, GRID)

    last_bin = max(frequency_bin for _, frequency_bin, _ in rows)
    slot = (RIGHT - LEFT) / (last_bin + 1)
    half_bar = max(1, round(slot * BAR_SHARE / 2))
    for frequency_bin in range(last_bin + 1):
        centre = round(LEFT + (frequency_bin + 0.5) * slot)
        fill(centre, centre + 1, BOTTOM, BOTTOM + TICK + 1, AXIS)
    for order, frequency_bin, level in rows:
        centre = round(LEFT + (frequency_bin + 0.5) * slot)
        colour = FUNDAMENTAL if order == 1 else HARMONIC
        fill(centre - half_bar, centre + half_bar + 1, height(level), BOTTOM, colour)

    fill(LEFT, RIGHT, BOTTOM, BOTTOM + 1, AXIS)
    fill(LEFT - 1, LEFT, TOP, BOTTOM + 1, AXIS)
    return image


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def png(image):
    """A PNG of 8-bit RGB rows; the same pixels give the same bytes."""
    raw = b"".join(b"\x00" + bytes(row) for row in image)
    header = struct.pack(">IIBBBBB", len(image[0]) // 3, len(image), 8, 2, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
            + chunk(b"IEND", b""))


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: spectrum_plot.py SPECTRUM_DATA OUTPUT_PNG")
    rows = read_spectrum(argv[1])
    Path(argv[2]).write_bytes(png(draw(rows)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, OSError) as error:
        print(f"spectrum_plot: {error}", file=sys.stderr)
        sys.exit(1)
