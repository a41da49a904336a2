"""Every drawn cell of the modulator."""

from pathlib import Path

from douse.layout import clkgen, comparator


def write_all(spec, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return {spec.cell("cmp"): comparator.write(spec, out), spec.cell("clk"): clkgen.write(spec, out)}
