"""Benches of the mismatch rows, and the summary of a `signoff sim --samples N` run of them (make montecarlo)."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from douse.spice.run import values


class MonteCarloError(Exception):
    pass


# one printed figure of a mismatch line, least..greatest(sigma s)
_FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
_MISMATCH = re.compile(r"^(\S+) (\S+) (.*?) ?mismatch: (.*)$")


def _read(path, seen=()):
    path = Path(path)
    if path in seen:
        raise MonteCarloError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MonteCarloError(f"no configuration at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{path}: {error}") from None
    included = table.get("include", [])
    tables = [table]
    for name in [included] if isinstance(included, str) else included:
        tables += _read(name, (*seen, path))
    return tables


def benches(config):
    """Names of the benches behind the [[spec]] rows that have samples, in the order of the rows."""
    tables = _read(config)
    defined = {bench.get("name") for table in tables for bench in table.get("bench", [])}
    found = []
    for table in tables:
        for row in table.get("spec", []):
            if "samples" not in row:
                continue
            figure = row.get("figure")
            if not isinstance(figure, str) or figure.count(".") != 1:
                raise MonteCarloError(f"{config}: row {row.get('name')} has samples but no figure BENCH.NAME: {figure!r}")
            bench = figure.split(".")[0]
            if bench not in defined:
                raise MonteCarloError(f"{config}: row {row.get('name')} names bench {bench}, which no [[bench]] defines")
            if bench not in found:
                found.append(bench)
    if not found:
        raise MonteCarloError(f"{config}: no [[spec]] row has samples")
    return found


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MonteCarloError(f"unreadable number {text!r} in: {line}") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{text} in: {line}")
    return value


def points(log):
    """{(bench, corner, point): {figure: (least, greatest, sigma)}} from the mismatch lines that signoff sim prints."""
    found = {}
    for line in log.split("\n"):
        match = _MISMATCH.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match[4].split(", "):
            part = _FIGURE.match(item)
            if not part:
                raise MonteCarloError(f"unread figure {item!r} in: {line}")
            figures[part[1]] = tuple(_number(text, line) for text in part.groups()[1:])
        found[match[1], match[2], match[3]] = figures
    if not found:
        raise MonteCarloError("signoff sim printed no mismatch line")
    return found


def summary(log, runs, samples):
    """Markdown tables of samples, mean, sigma and range for each bench, corner and point. Sigma and range are as
    signoff sim printed them; the mean is taken over the samples' run logs."""
    if not Path(runs).is_dir():
        raise MonteCarloError(f"no runs at {runs}")
    lines = ["# Monte Carlo of the mismatch rows", ""]
    for (bench, corner, point), printed in points(log).items():
        prefix = "_".join([corner, *point.replace("=", "_").split()])
        folders = sorted(Path(runs, "spec", bench).glob(f"{prefix}_sample_*"))
        if len(folders) != samples:
            raise MonteCarloError(f"{bench} at {corner} {point}: {len(folders)} sample runs, not {samples}")
        figures = []
        for folder in folders:
            log_path = folder / "run.log"
            if not log_path.is_file():
                raise MonteCarloError(f"no run log in {folder}")
            figures.append(values(log_path.read_text()))

        lines += [f"{bench} at {corner} {point}, {samples} samples", "",
                  "| Figure | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|"]
        for name, (least, greatest, sigma) in printed.items():
            found = [one.get(name.lower(), math.nan) for one in figures]
            if not all(math.isfinite(value) for value in found):
                raise MonteCarloError(f"{bench} at {corner} {point}: {name} is missing from a sample run")
            mean = sum(found) / len(found)
            lines.append(f"| {name} | {mean:.5g} | {sigma:.3g} | {least:.5g} | {greatest:.5g} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m douse.montecarlo")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches", help="the benches of the mismatch rows")
    listing.add_argument("config", type=Path)
    summing = commands.add_parser("summary", help="summary of a signoff sim run")
    summing.add_argument("log", type=Path, help="what signoff sim printed")
    summing.add_argument("runs", type=Path, help="its --out folder")
    summing.add_argument("--samples", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "benches":
            print(" ".join(benches(args.config)))
        else:
            if not args.log.is_file():
                raise MonteCarloError(f"no signoff sim output at {args.log}")
            print(summary(args.log.read_text(), args.runs, args.samples))
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
