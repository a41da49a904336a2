"""StrongARM comparator with an NMOS input pair, a NAND set-reset latch and output buffers."""

import math

from douse.circuits.netlist import Mos, NetlistError, Subckt, check

PORTS = ["INP", "INN", "CLK", "DOUT", "DOUTB", "VDD", "VSS"]
GROUPS = ("input", "tail", "latch_n", "latch_p", "precharge", "nand_n", "nand_p", "buffer_n", "buffer_p")
# PMOS that sit off with gate at source in one clock phase or one logic state
OFF_PMOS = ("MLP1", "MLP2", "MPRE1", "MPRE2", "MPRE3", "MPRE4",
            "MNA1P", "MNA1Q", "MNA2P", "MNA2Q", "MINV1P", "MINV2P")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sizes(spec):
    record = spec.section("comparator")
    if not isinstance(record, dict):
        raise NetlistError(f"{spec.path}: [comparator] must be a table, not {record!r}")
    found = {}
    for group in GROUPS:
        entry = record.get(group)
        if entry is None:
            raise NetlistError(f"{spec.path}: [comparator] has no {group}")
        if not isinstance(entry, dict):
            raise NetlistError(f"{spec.path}: [comparator] {group} must be a table with w, l and nf, not {entry!r}")
        for key in ("w", "l"):
            if not _number(entry.get(key)) or entry[key] <= 0:
                raise NetlistError(f"{spec.path}: [comparator] {group}.{key} must be a length in um above zero, not {entry.get(key)!r}")
        nf = entry.get("nf")
        if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
            raise NetlistError(f"{spec.path}: [comparator] {group}.nf must be a whole number of at least 1, not {nf!r}")
        found[group] = (float(entry["w"]), float(entry["l"]), nf)
    # The pair is drawn A A B B B B A A, so each side has a multiple of four fingers.
    if found["input"][2] % 4:
        raise NetlistError(f"{spec.path}: [comparator] input.nf must be a multiple of 4, not {found['input'][2]}")
    return found


def comparator(spec):
    size = sizes(spec)
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"

    def mos(name, device, d, g, s, group, dummy=False, shared=()):
        w, l, nf = size[group]
        b = "VSS" if device == n else "VDD"
        return Mos(name, device, d, g, s, b, w, l, 1 if dummy else nf, group, dummy, shared)

    devices = [
        # latch front end
        mos("MTAIL", n, "tail", "CLK", "VSS", "tail"),
        # The pair's row is dummy A A B B B B A A dummy, so every source strip of the pair lies between two gates
        # and each dummy shares one strip with the pair.
        mos("MIN1", n, "x1", "INP", "tail", "input", shared=("s",)),
        mos("MIN2", n, "x2", "INN", "tail", "input", shared=("s",)),
        mos("MDUM1", n, "tail", "tail", "tail", "input", dummy=True, shared=("d",)),
        mos("MDUM2", n, "tail", "tail", "tail", "input", dummy=True, shared=("d",)),
        mos("MLN1", n, "outn", "outp", "x1", "latch_n"),
        mos("MLN2", n, "outp", "outn", "x2", "latch_n"),
        mos("MLP1", p, "outn", "outp", "VDD", "latch_p"),
        mos("MLP2", p, "outp", "outn", "VDD", "latch_p"),
        mos("MPRE1", p, "outn", "CLK", "VDD", "precharge"),
        mos("MPRE2", p, "outp", "CLK", "VDD", "precharge"),
        mos("MPRE3", p, "x1", "CLK", "VDD", "precharge"),
        mos("MPRE4", p, "x2", "CLK", "VDD", "precharge"),
        # set-reset latch, q = nand(outn, qb), qb = nand(outp, q)
        # outn and outp drive the lower NMOS of each stack. There both sit on with source and drain at VSS during
        # precharge, whatever the latch holds, so their gates load outn and outp alike. With outn and outp on the
        # upper NMOS the offset at tt was 5.3 mV, and here it is -0.3 mV.
        mos("MNA1P", p, "q", "outn", "VDD", "nand_p"),
        mos("MNA1Q", p, "q", "qb", "VDD", "nand_p"),
        mos("MNA1N1", n, "na1", "outn", "VSS", "nand_n"),
        mos("MNA1N2", n, "q", "qb", "na1", "nand_n"),
        mos("MNA2P", p, "qb", "outp", "VDD", "nand_p"),
        mos("MNA2Q", p, "qb", "q", "VDD", "nand_p"),
        mos("MNA2N1", n, "na2", "outp", "VSS", "nand_n"),
        mos("MNA2N2", n, "qb", "q", "na2", "nand_n"),
        # buffers
        mos("MINV1P", p, "DOUT", "qb", "VDD", "buffer_p"),
        mos("MINV1N", n, "DOUT", "qb", "VSS", "buffer_n"),
        mos("MINV2P", p, "DOUTB", "q", "VDD", "buffer_p"),
        mos("MINV2N", n, "DOUTB", "q", "VSS", "buffer_n"),
    ]
    subckt = Subckt(spec.cell("cmp"), list(PORTS), devices)
    check(subckt, OFF_PMOS)
    return subckt
