"""Figures of the ota_noise bench from the input-referred density that ngspice prints."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (10.0, 1000.0)
# The white floor is the least density over this span, above the flicker corner and below where the falling gain of
# the first stage lifts the input-referred density again
FLOOR_HZ = (1e4, 1e6)
# The flicker corner is where the density squared falls to this many times the floor's
CORNER_RATIO = 2.0
VECTOR = "inoise_spectrum"
# Relative slack on a band edge, for frequencies that ngspice prints to ten digits
EDGE = 1e-9

_HEADER = re.compile(rf"^Index\s+frequency\s+{VECTOR}$", re.I)
_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)$")


class NoiseError(Exception):
    pass


def table(text):
    """(frequencies in Hz, densities in V/sqrt(Hz)) of ngspice's print of the input-referred density."""
    lines = [line.strip() for line in text.split("\n")]
    starts = [index for index, line in enumerate(lines) if _HEADER.match(line)]
    if len(starts) != 1:
        raise NoiseError(f"ngspice printed {len(starts)} tables of {VECTOR}, not one")

    frequencies, densities = [], []
    end = len(lines)
    for position in range(starts[0] + 1, len(lines)):
        line = lines[position]
        if line and set(line) == {"-"}:
            continue
        if not line or not line[0].isdigit():
            end = position
            break
        match = _ROW.match(line)
        try:
            index, frequency, density = int(match[1]), float(match[2]), float(match[3])
        except (TypeError, ValueError):
            raise NoiseError(f"unreadable row in the {VECTOR} table: {line!r}") from None
        if index != len(frequencies):
            raise NoiseError(f"the {VECTOR} table jumps from row {len(frequencies) - 1} to row {index}")
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(density) and density > 0):
            raise NoiseError(f"the {VECTOR} table holds {frequency!r} Hz, {density!r} V/sqrt(Hz) at row {index}")
        if frequencies and frequency <= frequencies[-1]:
            raise NoiseError(f"the {VECTOR} table does not rise in frequency at row {index}")
        frequencies.append(frequency)
        densities.append(density)

    # A line that ends the table early would otherwise leave the rows after it unread
    if stray := [line for line in lines[end:] if _ROW.match(line)]:
        raise NoiseError(f"the {VECTOR} table carries on after a line that is not a row: {stray[0]!r}")
    if len(frequencies) < 2:
        raise NoiseError(f"the {VECTOR} table has {len(frequencies)} rows")
    return np.array(frequencies), np.array(densities)


def _covers(frequencies, span, what):
    low, high = span
    if not (frequencies[0] <= low * (1 + EDGE) and frequencies[-1] >= high * (1 - EDGE)):
        raise NoiseError(f"the density runs from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, which does not "
                         f"cover {what} from {low:g} Hz to {high:g} Hz")


def _checked(frequencies, densities):
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != densities.shape or frequencies.size < 2:
        raise NoiseError("a density is two or more rows of frequency and density")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise NoiseError("the frequencies of a density must be finite, above 0 and rising")
    if not (np.all(np.isfinite(densities)) and np.all(densities > 0)):
        raise NoiseError("a density must be finite and above 0 at every frequency")
    return frequencies, densities


def integrate(frequencies, densities, band=BAND_HZ):
    """Power in band (V2): the trapezoid rule on the density squared against frequency over the swept points inside
    band, with the density at each edge interpolated as a power of f between its two neighbours."""
    frequencies, densities = _checked(frequencies, densities)
    low, high = band
    _covers(frequencies, band, "the band")
    power = densities ** 2
    inside = (frequencies > low * (1 + EDGE)) & (frequencies < high * (1 - EDGE))
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequencies), np.log(power)))
    points = np.concatenate([[low], frequencies[inside], [high]])
    values = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return float(np.trapezoid(values, points))


def floor(frequencies, densities, span=FLOOR_HZ):
    """The white floor (V/sqrt(Hz)): the least density at the swept points within span."""
    frequencies, densities = _checked(frequencies, densities)
    _covers(frequencies, span, "the floor's span")
    inside = (frequencies >= span[0] * (1 - EDGE)) & (frequencies <= span[1] * (1 + EDGE))
    return float(densities[inside].min())


def corner(frequencies, densities, white, ratio=CORNER_RATIO):
    """The first frequency (Hz) at which the density squared falls to ratio times white squared, interpolated in
    log power against log frequency."""
    frequencies, densities = _checked(frequencies, densities)
    if isinstance(white, bool) or not isinstance(white, (int, float)) or not math.isfinite(white) or white <= 0:
        raise NoiseError(f"a white floor is a density above 0, not {white!r}")
    target = math.log(ratio * white ** 2)
    power = np.log(densities ** 2)
    if power[0] <= target:
        raise NoiseError(f"no flicker corner in the sweep: at {frequencies[0]:g} Hz the density squared is already "
                         f"within {ratio:g} times the floor of {white * 1e9:.4g} nV/sqrt(Hz)")
    below = np.flatnonzero(power <= target)
    if not below.size:
        raise NoiseError(f"no flicker corner in the sweep: the density squared stays above {ratio:g} times the floor "
                         f"up to {frequencies[-1]:g} Hz")
    index = int(below[0])
    share = (power[index - 1] - target) / (power[index - 1] - power[index])
    logs = np.log(frequencies[index - 1:index + 1])
    return float(math.exp(logs[0] + share * (logs[1] - logs[0])))


def figures(text):
    """vn_uv (uVrms in band), white_nv_rthz and flicker_corner_hz of a bench log."""
    frequencies, densities = table(text)
    white = floor(frequencies, densities)
    return {"vn_uv": math.sqrt(integrate(frequencies, densities)) * 1e6,
            "white_nv_rthz": white * 1e9,
            "flicker_corner_hz": corner(frequencies, densities, white)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m douse.benches.noise",
                                     description="figures of the ota_noise bench from its ngspice log")
    parser.add_argument("log", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.log.read_text())
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
