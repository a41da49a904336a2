"""ngspice raw files, binary or ASCII, with any number of plots."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


_DATA = re.compile(rb"\n(Binary|Values):\n")


class RawError(Exception):
    pass


@dataclass
class Plot:
    name: str
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None


def _name(text):
    # ngspice wraps saved device parameters as i(@m...[id]) or v(@m...[vth]) in the file
    match = re.fullmatch(r"[iv]\((@.*)\)", text)
    return (match[1] if match else text).lower()


def _header(path, number, text):
    head, names, lines = {}, [], text.split("\n")
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = lines[index + 1:]
            break
        head[key.strip()] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: plot {number} does not state its size") from None
    if "complex" in head.get("Flags", ""):
        raise RawError(f"{path}: plot {number} is complex, which Douse does not read")
    names = [line.split() for line in names if line.strip()]
    if len(names) != count or any(len(words) < 3 for words in names):
        raise RawError(f"{path}: plot {number} lists {len(names)} readable variables, not {count}")
    return head.get("Plotname", ""), [_name(words[1]) for words in names], count, points


def read(path):
    """Every plot in the file, in order. A short, garbled or complex file raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    blob = path.read_bytes()
    plots, at, seen = [], 0, {}
    while at < len(blob):
        number = len(plots) + 1
        mark = _DATA.search(blob, at)
        if not mark:
            raise RawError(f"{path}: plot {number} has no data")
        place, word = mark.start(), mark[0]
        # Plots written in a loop repeat one header but for its date, so each distinct header is read once.
        header = re.sub(rb"(?m)^Date:.*$", b"", blob[at:place])
        if header not in seen:
            seen[header] = _header(path, number, header.decode("ascii", "replace"))
        name, names, count, points = seen[header]
        at = place + len(word)
        if word == b"\nBinary:\n":
            size = count * points * 8
            if at + size > len(blob):
                raise RawError(f"{path}: plot {number} is cut short")
            data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=at).reshape(points, count).copy()
            at += size
        else:
            end = blob.find(b"\nTitle:", at)
            end = len(blob) if end < 0 else end + 1
            if not blob[at:end].endswith(b"\n"):
                raise RawError(f"{path}: plot {number} is cut short")
            words = blob[at:end].split()
            at = end
            if len(words) != points * (count + 1):
                raise RawError(f"{path}: plot {number} holds {len(words)} words, not {points * (count + 1)}")
            try:
                rows = np.array(words, dtype=object).reshape(points, count + 1)
                data = rows[:, 1:].astype(float)
            except ValueError:
                raise RawError(f"{path}: plot {number} holds a value that is no number") from None
        plots.append(Plot(name, list(names), data))
        while at < len(blob) and blob[at:at + 1] in (b"\n", b"\r"):
            at += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
