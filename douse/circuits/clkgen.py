"""Non-overlapping two-phase clock generator with delayed phases, complements and the comparator strobe."""

import math
import numbers

from douse.circuits.netlist import Mos, NetlistError, Subckt, check

PORTS = ["CLK", "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "STROBE", "VDD", "VSS"]
OUTPUTS = PORTS[1:10]
GROUPS = ("input", "nor", "delay", "predriver", "driver")
SIZE_KEYS = ("n_w", "n_l", "p_w", "p_l")
STAGE_KEYS = ("delayed_stages", "gap_stages")

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"


def _size(where, entry):
    if not isinstance(entry, dict) or sorted(entry) != sorted(SIZE_KEYS):
        raise NetlistError(f"{where} must be a table of {', '.join(SIZE_KEYS)}, not {entry!r}")
    for key in SIZE_KEYS:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise NetlistError(f"{where} {key} must be a length in um above 0, not {value!r}")
    return {key: float(entry[key]) for key in SIZE_KEYS}


def record(spec):
    """({group: sizes}, {stage count name: count}) of [clkgen]."""
    entry = spec.table.get("clkgen")
    if not isinstance(entry, dict):
        raise NetlistError(f"{spec.path}: no [clkgen] sizing record")
    sizes = {group: _size(f"{spec.path} [clkgen] {group}", entry.get(group)) for group in GROUPS}
    stages = {}
    for key in STAGE_KEYS:
        value = entry.get(key)
        # Each line must keep its sense, so it holds an even number of inverters
        if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
            raise NetlistError(f"{spec.path} [clkgen] {key} must be an even whole number of at least 2, not {value!r}")
        stages[key] = value
    return sizes, stages


class _Builder:
    def __init__(self, sizes):
        self.sizes = sizes
        self.devices = []

    def inverter(self, name, a, y, group):
        size = self.sizes[group]
        self.devices += [Mos(f"M{name}N", N, y, a, "VSS", "VSS", size["n_w"], size["n_l"]),
                         Mos(f"M{name}P", P, y, a, "VDD", "VDD", size["p_w"], size["p_l"])]

    def nor(self, name, a, b, y, group="nor"):
        size = self.sizes[group]
        stack = f"{name.lower()}_s"
        # Each pair is drawn on one strip, the NMOS sharing y and the PMOS the node between them
        self.devices += [Mos(f"M{name}NA", N, y, a, "VSS", "VSS", size["n_w"], size["n_l"], shared=("d",)),
                         Mos(f"M{name}NB", N, y, b, "VSS", "VSS", size["n_w"], size["n_l"], shared=("d",)),
                         Mos(f"M{name}PA", P, stack, a, "VDD", "VDD", size["p_w"], size["p_l"], shared=("d",)),
                         Mos(f"M{name}PB", P, y, b, stack, "VDD", size["p_w"], size["p_l"], shared=("s",))]

    def line(self, name, a, y, count):
        nodes = [a] + [f"{name.lower()}_{index}" for index in range(1, count)] + [y]
        for index in range(count):
            self.inverter(f"{name}{index + 1}", nodes[index], nodes[index + 1], "delay")


def clkgen(spec):
    """The clock generator: a cross-coupled NOR pair whose feedback runs through two delay lines per phase.

    Phase k's NOR output ak feeds the line to dk (the delayed copy) and on to fk, which holds the other phase's NOR
    low, so the other phase rises only once the delayed copy has fallen. The delayed phase is ak or dk, so it rises
    with its phase and falls a line later.
    """
    sizes, stages = record(spec)
    build = _Builder(sizes)
    build.inverter("IN1", "CLK", "clkb", "input")
    build.inverter("IN2", "clkb", "clki", "input")
    build.nor("NA1", "clkb", "f2", "a1")
    build.nor("NA2", "clki", "f1", "a2")

    for k in (1, 2):
        a, d, f, e = f"a{k}", f"d{k}", f"f{k}", f"e{k}"
        build.line(f"DL{k}", a, d, stages["delayed_stages"])
        build.line(f"GL{k}", d, f, stages["gap_stages"])
        build.nor(f"NO{k}", a, d, e)

        # phase and complement, one stage apart
        build.inverter(f"PA{k}", a, f"pa{k}", "predriver")
        build.inverter(f"PB{k}", f"pa{k}", f"pb{k}", "predriver")
        build.inverter(f"DP{k}", f"pa{k}", f"P{k}", "driver")
        build.inverter(f"DPB{k}", f"pb{k}", f"P{k}B", "driver")

        # delayed phase and complement from the OR of the phase and its delayed copy
        build.inverter(f"PD{k}", e, f"pd{k}", "predriver")
        build.inverter(f"PE{k}", f"pd{k}", f"pe{k}", "predriver")
        build.inverter(f"DPD{k}", f"pe{k}", f"P{k}D", "driver")
        build.inverter(f"DPDB{k}", f"pd{k}", f"P{k}DB", "driver")

    # strobe at the start of phase 1, on its own predriver so that it loads no phase
    build.inverter("PS", "a1", "ps", "predriver")
    build.inverter("DS", "ps", "STROBE", "driver")

    subckt = Subckt(spec.cell("clk"), list(PORTS), build.devices)
    check(subckt, [one.name for one in build.devices if one.device == P])
    return subckt


# Load of each output

def _number(where, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or (
            positive and value <= 0) or value < 0:
        raise NetlistError(f"{where} must be a number{' above 0' if positive else ''}, not {value!r}")
    return float(value)


def _load_record(spec):
    entry = spec.table.get("clkgen", {}).get("load") if isinstance(spec.table.get("clkgen"), dict) else None
    if not isinstance(entry, dict):
        raise NetlistError(f"{spec.path}: no [clkgen.load] record")
    return entry


def loads(spec):
    """{output: fF} that the bench puts on each output, from [clkgen.load] load_ff."""
    where = f"{spec.path} [clkgen.load] load_ff"
    found = _load_record(spec).get("load_ff")
    if not isinstance(found, dict):
        raise NetlistError(f"{where} must be a table of the outputs' loads")
    if sorted(found) != sorted(OUTPUTS):
        raise NetlistError(f"{where} must give {', '.join(OUTPUTS)}, not {', '.join(found)}")
    return {output: _number(f"{where} {output}", found[output]) for output in OUTPUTS}


def _gates(spec):
    """[(output, device, w, l, count, serves)] of the planned gates that the outputs drive."""
    entry = _load_record(spec)
    where = f"{spec.path} [clkgen.load]"
    found = []
    switches, strobe = entry.get("switches"), entry.get("strobe")
    if not isinstance(switches, list) or not switches or not isinstance(strobe, list) or not strobe:
        raise NetlistError(f"{where} must list its switches and the strobe's gates")
    for index, item in enumerate(switches):
        place = f"{where} switches[{index}]"
        if not isinstance(item, dict) or sorted(item) != ["count", "n", "p", "phase", "serves"]:
            raise NetlistError(f"{place} must hold phase, count, n, p and serves, not {item!r}")
        if item["phase"] not in ("P1", "P1D", "P2", "P2D"):
            raise NetlistError(f"{place} phase must be P1, P1D, P2 or P2D, not {item['phase']!r}")
        count = item["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise NetlistError(f"{place} count must be a whole number of at least 1, not {count!r}")
        for side, device, output in (("n", N, item["phase"]), ("p", P, item["phase"] + "B")):
            size = item[side]
            if not isinstance(size, list) or len(size) != 2:
                raise NetlistError(f"{place} {side} must be [w, l] in um, not {size!r}")
            found.append((output, device, _number(f"{place} {side} w", size[0]), _number(f"{place} {side} l", size[1]),
                          count, item["serves"]))
    for index, item in enumerate(strobe):
        place = f"{where} strobe[{index}]"
        if not isinstance(item, dict) or sorted(item) != ["count", "device", "l", "serves", "w"]:
            raise NetlistError(f"{place} must hold device, w, l, count and serves, not {item!r}")
        if item["device"] not in (N, P):
            raise NetlistError(f"{place} device must be {N} or {P}, not {item['device']!r}")
        count = item["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise NetlistError(f"{place} count must be a whole number of at least 1, not {count!r}")
        found.append(("STROBE", item["device"], _number(f"{place} w", item["w"]), _number(f"{place} l", item["l"]),
                      count, item["serves"]))
    return found


def estimate(spec, tables, corner="tt", temp=27.0):
    """{output: fF}: the planned gates' capacitance at full gate drive with source and drain together, from the gm/ID
    tables, plus the record's wiring on each output."""
    entry = _load_record(spec)
    wiring = _number(f"{spec.path} [clkgen.load] wiring_ff", entry.get("wiring_ff"))
    vdd = float(spec.section("supply")["vdd"])
    found = {output: wiring for output in OUTPUTS}
    for output, device, w, l, count, _ in _gates(spec):
        # The tables hold a 1 um finger; a gate's capacitance scales with its width
        per_um = float(tables.at(device, corner, temp, 1.0, l, vdd, 0.0)["cgg"])
        found[output] += per_um * w * count * 1e15
    return found


def main(argv=None):
    import argparse
    from pathlib import Path

    from douse import spec as specification
    from douse.gmid import table

    parser = argparse.ArgumentParser(prog="python -m douse.circuits.clkgen",
                                     description="print the load estimate of each output as the sizing record holds it")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--tables", type=Path, default=Path("build/gmid"))
    args = parser.parse_args(argv)
    found = estimate(specification.load(args.spec), table.load(args.tables))
    print("load_ff = {" + ", ".join(f"{output} = {value:.1f}" for output, value in found.items()) + "}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
