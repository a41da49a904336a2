"""One ngspice run of a deck on the kit models, in a folder of its own, returning what it printed."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from douse.kit import open_kit

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]

_VALUE = re.compile(r"^\s*([@A-Za-z_][\w.\[\]@(),#]*)\s*=\s*(\S+)(.*)$")
_FAILED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed\s*$|^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I)
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open|"
                    r"^too (few|many) parameters|unknown (subckt|model)|could not find", re.I)


class SpiceError(Exception):
    pass


def section(path, name):
    """The cards of one section of a model library, with whole paths and the sections it calls written out."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    match = re.search(rf"(?ms)^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text())
    if not match:
        raise SpiceError(f"{path} has no section {name}")
    cards = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".lib":
            cards += section(path.parent / words[1], words[2])
        elif words[0].lower() == ".include":
            cards.append(f'.include "{path.parent / words[1]}"')
        else:
            cards.append(line)
    return cards


def header(corner, temp, vdd, seed=None, kit=None):
    """Models for a corner (its mismatch section when there is a seed), temperature and supply."""
    kit = kit or open_kit()
    lines = []
    # Through its .lib card the kit took 3.3 s to load and through the written-out section 0.3 s, so the section
    # is written out.
    for line in kit.model_lines(corner, mismatch=seed is not None):
        words = line.split()
        lines += section(words[1], words[2]) if words[0].lower() == ".lib" and len(words) == 3 else [line]
    if seed is not None:
        if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
            raise SpiceError(f"a seed is a whole number of at least 1, not {seed!r}")
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return lines


def body(deck):
    """A deck's lines without its title and .end, so that a header can go in between."""
    if isinstance(deck, Path) and not deck.is_file():
        raise SpiceError(f"no deck at {deck}")
    text = deck.read_text() if isinstance(deck, Path) else deck
    lines = text.rstrip("\n").split("\n")
    while len(lines) > 1 and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    if len(lines) < 2:
        raise SpiceError("a deck needs a title line and at least one card")
    return lines[0], lines[1:]


def values(text):
    """{name: value} of every 'name = number' line, the last one where a name repeats."""
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match and match[3].strip() != "bytes.":
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def problems(text):
    found = [line.strip() for line in text.split("\n") if _ERROR.search(line)]
    found += [f"measure {match[1] or match[2]} failed" for match in map(_FAILED.match, text.split("\n")) if match]
    return list(dict.fromkeys(found))


def execute(text, folder, timeout=60):
    """Run a deck's text in folder with the project's .spiceinit and return what ngspice printed.

    Any ngspice error, failed measure, non-zero exit or time-out raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / 'run.sp'}: ngspice took longer than {timeout} s") from None
    output = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(output)

    found = problems(output)
    if done.returncode != 0:
        found.append(f"exit code {done.returncode}")
    if found:
        raise SpiceError(f"{folder / 'run.sp'}: " + "; ".join(found[:4]))
    return done.stdout


def run(deck, folder, corner="tt", temp=27, vdd=1.2, seed=None, netlists=(), extra=(), want=(), timeout=60, kit=None):
    """Run deck (a Path or its text) at a corner in folder, and return {name: value}.

    netlists are included ahead of the deck, extra lines go after it, and every name in want must be printed.
    Any ngspice error, failed measure, missing or non-finite wanted value or time-out raises SpiceError.
    """
    title, cards = body(deck)
    for path in netlists:
        if not Path(path).is_file():
            raise SpiceError(f"no netlist at {path}")

    lines = [title, *header(corner, temp, vdd, seed, kit)]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += [*cards, *extra, ".end"]
    figures = values(execute("\n".join(lines) + "\n", folder, timeout))
    missing = [name for name in want if not math.isfinite(figures.get(name.lower(), math.nan))]
    if missing:
        raise SpiceError(f"{Path(folder) / 'run.sp'}: no value printed for {', '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m douse.spice.run")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, action="append", default=[])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--timeout", type=float, default=60)
    args = parser.parse_args(argv)
    try:
        figures = run(args.deck, args.folder, args.corner, args.temp, args.vdd, args.seed, args.netlist, timeout=args.timeout)
    except SpiceError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
