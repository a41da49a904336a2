"""Pelgrom coefficient of threshold mismatch, fitted to a Monte Carlo of single kit transistors."""

import argparse
import math
from pathlib import Path

from douse.circuits.netlist import Mos, cards
from douse.kit import DEVICES, least_length, model_name
from douse.spice.run import SpiceError, run

DEVICE = "nfet_01v8_lvt"
SIZES = ((0.42, 0.35), (1.0, 0.5), (1.0, 1.0), (2.0, 1.0), (4.0, 1.0), (4.0, 2.0))
COUNT = 200
# Per size, for the gm/ID build
SHORT_COUNT = 100
SEED = 11

# Default W and L in um of each device kind. The kit widens the native device's draw at narrow widths, beyond
# 1 / sqrt(W L), so its sizes keep to the widths of the gm/ID tables.
DEFAULT_SIZES = {
    "nfet_01v8_lvt": SIZES,
    "pfet_01v8_lvt": SIZES,
    "nfet_03v3_nvt": ((1.0, 0.5), (1.0, 0.9), (2.0, 0.5), (2.0, 0.9), (4.0, 0.5), (4.0, 0.9)),
}
# Top of the kit's model bins, L and W in um, each excluded
MODEL_TOP = {
    "nfet_01v8_lvt": (20.2, 1010.0),
    "pfet_01v8_lvt": (20.2, 1010.0),
    "nfet_03v3_nvt": (0.908, 101.0),
}

# Each device is diode connected at 0.2 uA a square, so its gate voltage follows its own threshold. The kit's
# pfet_01v8_lvt gate moves by only about 0.8 to 0.9 of its threshold draw, even with the drain held, so its
# coefficient comes out that much below the kit's parameter.
SQUARE_UA = 0.2
# The native device's threshold lies near or below 0 V, where a plain diode would sit in triode and hardly move
# with it. Its gate is held this far below its drain instead.
LIFT_V = {"nfet_03v3_nvt": 1.0}


def default_sizes(device):
    model_name(device)
    return DEFAULT_SIZES[device]


def check(device, sizes, count):
    """Refuse a device, size or count that the kit's models or the fit cannot take."""
    model_name(device)
    if isinstance(count, bool) or not isinstance(count, int) or count < 3:
        raise ValueError(f"a spread needs at least three devices of each size, not {count!r}")
    if not sizes:
        raise ValueError("at least one size is needed")
    shortest, narrowest = least_length(device), DEVICES[device]["min_w"]
    longest, widest = MODEL_TOP[device]
    for size in sizes:
        if len(size) != 2:
            raise ValueError(f"a size is a W and an L in um, not {size!r}")
        w, l = size
        if not shortest <= l < longest:
            raise ValueError(f"{device} is modelled for L from {shortest:g} um up to {longest:g} um, not {l:g} um")
        if not narrowest <= w < widest:
            raise ValueError(f"{device} is modelled for W from {narrowest:g} um up to {widest:g} um, not {w:g} um")


def deck(sizes=SIZES, count=COUNT, device=DEVICE):
    check(device, sizes, count)
    lift = LIFT_V.get(device, 0)
    lines = [f"{device} threshold mismatch, {count} devices of each size"]
    for size, (w, l) in enumerate(sizes):
        for index in range(count):
            node = f"g{size}_{index}"
            current = f"{SQUARE_UA * w / l:g}u"
            drain = node
            if DEVICES[device]["polarity"] == "p":
                # source and body at 0, current drawn out of the node
                lines.append(f"i{node} {node} 0 {current}")
            elif lift:
                drain = f"d{node}"
                lines.append(f"i{node} 0 {drain} {current}")
                lines.append(f"v{node} {drain} {node} {lift:g}")
            else:
                lines.append(f"i{node} 0 {node} {current}")
            lines += cards(Mos(node, device, drain, node, "0", "0", w, l))
    lines += [".control", "op"]
    nodes = [f"v(g{size}_{index})" for size in range(len(sizes)) for index in range(count)]
    lines += ["print " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def sample(folder, seed=SEED, sizes=SIZES, count=COUNT, device=DEVICE):
    """Gate voltages in V, one list per size, from one run at tt, 27 C."""
    figures = run(deck(sizes, count, device), folder, corner="tt", temp=27, seed=seed, timeout=120)
    groups = []
    for size in range(len(sizes)):
        names = [f"v(g{size}_{index})" for index in range(count)]
        missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
        if missing:
            raise SpiceError(f"{folder}: the run printed no {missing[0]}")
        groups.append([figures[name] for name in names])
    return groups


def spread(values):
    if len(values) < 3:
        raise ValueError("a spread needs at least three values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def neighbour_correlation(groups):
    """Correlation of each device's deviation with the next one's, pooled over the sizes."""
    pairs = []
    for values in groups:
        mean = sum(values) / len(values)
        deviations = [value - mean for value in values]
        pairs += list(zip(deviations, deviations[1:]))
    products = sum(a * b for a, b in pairs)
    first = math.sqrt(sum(a * a for a, _ in pairs))
    second = math.sqrt(sum(b * b for _, b in pairs))
    return products / (first * second)


def fit(sizes, sigmas):
    """A in sigma = A / sqrt(W L) for one device, each size weighted by its relative error."""
    if len(sizes) != len(sigmas) or not sizes:
        raise ValueError("one spread is needed for each size")
    if any(sigma <= 0 for sigma in sigmas):
        raise ValueError("every spread must be above zero")
    xs = [1 / math.sqrt(w * l) for w, l in sizes]
    return sum(x / s for x, s in zip(xs, sigmas)) / sum((x / s) ** 2 for x, s in zip(xs, sigmas))


def coefficient(device, folder, seed=SEED, count=COUNT, sizes=None):
    """Pelgrom coefficient of one device kind from one Monte Carlo run at tt, 27 C, in mV um."""
    sizes = tuple(tuple(size) for size in (default_sizes(device) if sizes is None else sizes))
    groups = sample(Path(folder), seed, sizes, count, device)
    single = fit(sizes, [spread(values) for values in groups])
    return {
        "device": device,
        "single_mv_um": round(single * 1e3, 3),
        "avt_mv_um": round(single * math.sqrt(2) * 1e3, 3),
        "samples": count * len(sizes),
        "count": count,
        "sizes": [list(size) for size in sizes],
        "seed": seed,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m douse.circuits.mismatch")
    parser.add_argument("--device", choices=list(DEFAULT_SIZES), default=DEVICE)
    parser.add_argument("--folder", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    sizes = DEFAULT_SIZES[args.device]
    folder = args.folder / args.device

    groups = sample(folder / f"seed{args.seed}", args.seed, sizes, COUNT, args.device)
    again = sample(folder / f"seed{args.seed}_again", args.seed, sizes, COUNT, args.device)
    other = sample(folder / f"seed{args.seed + 1}", args.seed + 1, sizes, COUNT, args.device)
    sigmas = [spread(values) for values in groups]
    single = fit(sizes, sigmas)

    print(f"{args.device}, tt, 27 C, {COUNT} devices of each size, seed {args.seed}")
    print("   W um   L um   sigma(Vth) mV   fit mV")
    for (w, l), sigma in zip(sizes, sigmas):
        print(f"{w:7.2f} {l:6.2f} {sigma * 1e3:15.3f} {single / math.sqrt(w * l) * 1e3:8.3f}")
    print(f"single device    A = {single * 1e3:.3f} mV um")
    print(f"pair difference  AVT = {single * math.sqrt(2) * 1e3:.3f} mV um")
    print(f"neighbour correlation {neighbour_correlation(groups):+.3f}")
    print(f"same seed repeats: {groups == again}, next seed differs: {groups != other}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
