"""Pelgrom coefficient of threshold mismatch, fitted to a Monte Carlo of single kit transistors."""

import argparse
import math
from pathlib import Path

from douse.kit import model_name
from douse.spice.run import SpiceError, run

DEVICE = "nfet_01v8_lvt"
SIZES = ((0.42, 0.35), (1.0, 0.5), (1.0, 1.0), (2.0, 1.0), (4.0, 1.0), (4.0, 2.0))
COUNT = 200
SEED = 11
# Each device is diode connected at 0.2 uA a square, so its gate voltage moves with its own threshold alone.
SQUARE_UA = 0.2


def deck(sizes=SIZES, count=COUNT, device=DEVICE):
    lines = [f"{device} threshold mismatch, {count} devices of each size"]
    for size, (w, l) in enumerate(sizes):
        for index in range(count):
            node = f"g{size}_{index}"
            lines.append(f"i{node} 0 {node} {SQUARE_UA * w / l:g}u")
            lines.append(f"x{node} {node} {node} 0 0 {model_name(device)} L={l:g} W={w:g} nf=1")
    lines += [".control", "op"]
    nodes = [f"v(g{size}_{index})" for size in range(len(sizes)) for index in range(count)]
    lines += ["print " + " ".join(nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def sample(folder, seed=SEED, sizes=SIZES, count=COUNT, device=DEVICE):
    """Gate voltages in V, one list per size, from one run at tt, 27 C."""
    figures = run(deck(sizes, count, device), folder, corner="tt", temp=27, seed=seed, timeout=120)
    try:
        return [[figures[f"v(g{size}_{index})"] for index in range(count)] for size in range(len(sizes))]
    except KeyError as error:
        raise SpiceError(f"{folder}: the run printed no {error.args[0]}") from None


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m douse.circuits.mismatch")
    parser.add_argument("--folder", type=Path, default=Path("build/mismatch"))
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    groups = sample(args.folder / f"seed{args.seed}", args.seed)
    again = sample(args.folder / f"seed{args.seed}_again", args.seed)
    other = sample(args.folder / f"seed{args.seed + 1}", args.seed + 1)
    sigmas = [spread(values) for values in groups]
    single = fit(SIZES, sigmas)

    print(f"{DEVICE}, tt, 27 C, {COUNT} devices of each size, seed {args.seed}")
    print("   W um   L um   sigma(Vth) mV   fit mV")
    for (w, l), sigma in zip(SIZES, sigmas):
        print(f"{w:7.2f} {l:6.2f} {sigma * 1e3:15.3f} {single / math.sqrt(w * l) * 1e3:8.3f}")
    print(f"single device    A = {single * 1e3:.3f} mV um")
    print(f"pair difference  AVT = {single * math.sqrt(2) * 1e3:.3f} mV um")
    print(f"neighbour correlation {neighbour_correlation(groups):+.3f}")
    print(f"same seed repeats: {groups == again}, next seed differs: {groups != other}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
