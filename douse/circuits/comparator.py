"""StrongARM comparator with an NMOS input pair, a NAND set-reset latch and output buffers."""

from douse.circuits.netlist import Mos, NetlistError, Subckt, check

PORTS = ["INP", "INN", "CLK", "DOUT", "DOUTB", "VDD", "VSS"]
GROUPS = ("input", "tail", "latch_n", "latch_p", "precharge", "nand_n", "nand_p", "buffer_n", "buffer_p")
# PMOS that sit off with gate at source in one clock phase or one logic state
OFF_PMOS = ("MLP1", "MLP2", "MPRE1", "MPRE2", "MPRE3", "MPRE4",
            "MNA1P", "MNA1Q", "MNA2P", "MNA2Q", "MINV1P", "MINV2P")


def sizes(spec):
    record = spec.section("comparator")
    found = {}
    for group in GROUPS:
        entry = record.get(group)
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), (int, float)) for key in ("w", "l", "nf")):
            raise NetlistError(f"{spec.path}: [comparator] {group} needs w, l and nf")
        found[group] = (float(entry["w"]), float(entry["l"]), int(entry["nf"]))
    return found


def comparator(spec):
    size = sizes(spec)
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"

    def mos(name, device, d, g, s, group, dummy=False):
        w, l, nf = size[group]
        b = "VSS" if device == n else "VDD"
        return Mos(name, device, d, g, s, b, w, l, 1 if dummy else nf, group, dummy)

    devices = [
        # latch front end
        mos("MTAIL", n, "tail", "CLK", "VSS", "tail"),
        mos("MIN1", n, "x1", "INP", "tail", "input"),
        mos("MIN2", n, "x2", "INN", "tail", "input"),
        mos("MDUM1", n, "tail", "tail", "tail", "input", dummy=True),
        mos("MDUM2", n, "tail", "tail", "tail", "input", dummy=True),
        mos("MLN1", n, "outn", "outp", "x1", "latch_n"),
        mos("MLN2", n, "outp", "outn", "x2", "latch_n"),
        mos("MLP1", p, "outn", "outp", "VDD", "latch_p"),
        mos("MLP2", p, "outp", "outn", "VDD", "latch_p"),
        mos("MPRE1", p, "outn", "CLK", "VDD", "precharge"),
        mos("MPRE2", p, "outp", "CLK", "VDD", "precharge"),
        mos("MPRE3", p, "x1", "CLK", "VDD", "precharge"),
        mos("MPRE4", p, "x2", "CLK", "VDD", "precharge"),
        # set-reset latch, q = nand(outn, qb), qb = nand(outp, q)
        mos("MNA1P", p, "q", "outn", "VDD", "nand_p"),
        mos("MNA1Q", p, "q", "qb", "VDD", "nand_p"),
        mos("MNA1N1", n, "q", "outn", "na1", "nand_n"),
        mos("MNA1N2", n, "na1", "qb", "VSS", "nand_n"),
        mos("MNA2P", p, "qb", "outp", "VDD", "nand_p"),
        mos("MNA2Q", p, "qb", "q", "VDD", "nand_p"),
        mos("MNA2N1", n, "qb", "outp", "na2", "nand_n"),
        mos("MNA2N2", n, "na2", "q", "VSS", "nand_n"),
        # buffers
        mos("MINV1P", p, "DOUT", "qb", "VDD", "buffer_p"),
        mos("MINV1N", n, "DOUT", "qb", "VSS", "buffer_n"),
        mos("MINV2P", p, "DOUTB", "q", "VDD", "buffer_p"),
        mos("MINV2N", n, "DOUTB", "q", "VSS", "buffer_n"),
    ]
    subckt = Subckt(spec.cell("cmp"), list(PORTS), devices)
    check(subckt, OFF_PMOS)
    return subckt
