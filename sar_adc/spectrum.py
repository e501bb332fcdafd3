"""Harmonic fit of a coherently sampled sine, and the reader of its ngspice record."""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

MIN_POINTS = 16
MIN_HARMONICS = 3

# amplitudes below this fraction of the record's peak are within rounding error of zero and read as zero,
# so that a pure sine gives an infinite SFDR and not the noise of the arithmetic
ROUNDING = 1e-12


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """Amplitudes in V of DC, the fundamental and each harmonic, and the SFDR in dB.

    sfdr_db is infinite, and largest_spur None, when every harmonic is zero.
    """

    points: int
    cycles: int
    offset: float
    fundamental: float
    harmonics: dict[int, float]
    bins: dict[int, int]
    largest_spur: int | None
    sfdr_db: float

    def level_db(self, order):
        """The level of a harmonic in dBc, minus infinity for one that is zero."""
        amplitude = self.fundamental if order == 1 else self.harmonics[order]
        if amplitude == 0:
            return -math.inf
        return 20 * math.log10(amplitude / self.fundamental)


def _whole(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    if not math.isfinite(value) or value != int(value):
        return None
    return int(value)


def _samples(samples):
    values = list(samples)
    if len(values) < MIN_POINTS:
        raise SpectrumError(f"{len(values)} points, at least {MIN_POINTS} are needed")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise SpectrumError(f"point {index} is {value!r}, not a number")
        if not math.isfinite(value):
            raise SpectrumError(f"point {index} is {value!r}")
    return [float(value) for value in values]


def _cycles(cycles, points):
    whole = _whole(cycles)
    if whole is None or whole < 1:
        raise SpectrumError(f"{cycles!r} cycles, not a positive whole number")
    if math.gcd(whole, points) != 1:
        raise SpectrumError(f"{whole} cycles in {points} points share a factor, so harmonics fold onto each other")
    if 2 * whole >= points:
        raise SpectrumError(f"{whole} cycles in {points} points, not below half the points")
    return whole


def _harmonics(harmonics, points):
    if harmonics is None:
        return points // 2
    whole = _whole(harmonics)
    if whole is None or not MIN_HARMONICS <= whole <= points // 2:
        raise SpectrumError(f"{harmonics!r} harmonics, a whole number from {MIN_HARMONICS} to {points // 2} "
                            f"for {points} points")
    return whole


def folded_bin(order, cycles, points):
    """The bin, from 0 to points/2, onto which a harmonic of the record folds."""
    position = order * cycles % points
    return min(position, points - position)


def fit(samples, cycles, harmonics=None):
    """Fit DC, the fundamental and harmonics 2 to `harmonics` (points/2 unless given) to a coherent record."""
    values = _samples(samples)
    points = len(values)
    cycles = _cycles(cycles, points)
    highest = _harmonics(harmonics, points)

    # coprime cycles put every harmonic up to points/2 on a bin of its own, so the fitted sines are
    # orthogonal and the least-squares amplitude of each is its projection on the record
    cosines = [math.cos(2 * math.pi * phase / points) for phase in range(points)]
    sines = [math.sin(2 * math.pi * phase / points) for phase in range(points)]
    floor = ROUNDING * max(abs(value) for value in values)

    def amplitude(frequency_bin):
        real = math.fsum(value * cosines[frequency_bin * index % points] for index, value in enumerate(values))
        if 2 * frequency_bin == points:
            found = abs(real) / points
        else:
            imaginary = math.fsum(value * sines[frequency_bin * index % points]
                                  for index, value in enumerate(values))
            found = 2 * math.hypot(real, imaginary) / points
        return found if found >= floor else 0.0

    bins = {order: folded_bin(order, cycles, points) for order in range(1, highest + 1)}
    fundamental = amplitude(bins[1])
    if fundamental == 0:
        raise SpectrumError(f"the record holds no fundamental at bin {bins[1]}")
    spurs = {order: amplitude(bins[order]) for order in range(2, highest + 1)}

    # on a tie, the lower order
    largest = max(spurs, key=lambda order: (spurs[order], -order))
    if spurs[largest] == 0:
        largest, sfdr = None, math.inf
    else:
        sfdr = 20 * math.log10(fundamental / spurs[largest])

    return Spectrum(points=points, cycles=cycles, offset=math.fsum(values) / points, fundamental=fundamental,
                    harmonics=spurs, bins=bins, largest_spur=largest, sfdr_db=sfdr)


def read_wrdata(path):
    """The values of one vector written by ngspice's wrdata, its index column checked to run 0, 1, 2, ..."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no data file {path}")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SpectrumError(f"{path} line {number} has {len(words)} columns, not index and value")
        try:
            index, value = float(words[0]), float(words[1])
        except ValueError:
            raise SpectrumError(f"{path} line {number} does not read as numbers: {line.strip()!r}") from None
        if index != len(values):
            raise SpectrumError(f"{path} line {number} has index {words[0]}, {len(values)} expected")
        if not math.isfinite(value):
            raise SpectrumError(f"{path} line {number} holds {words[1]}")
        values.append(value)
    if not values:
        raise SpectrumError(f"{path} is empty")
    return values
