"""Settling error of one integrator step from the behavioural model and from ngspice on an ideal-OTA bench."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from douse.model.integrator import Integrator, ModelError, remaining
from douse.spice.run import SpiceError, execute, problems, values

BENCH = Path(__file__).resolve().parents[2] / "benches" / "ideal_integrator.spice"
PHASE = 1.913e-6
PRINTED = ("out_read", "out_final", "remaining")

# A step far below the slewing knee sees the same one-pole loop in the bench and in remaining(). The 80 dB of gain,
# the tanh's curvature, the 1 ns edges and ngspice's own error part them by under 0.2 % together.
LINEAR = 1.02

# remaining() slews at a hard limit, while a tanh leaves slewing gradually. Without the zero, x = pole error / slew
# follows sinh x = sinh x0 exp(-pole t) in the tanh, so after a long slew its error is e/2 times the hard limit's.
SLEWING = math.e / 2


@dataclass(frozen=True)
class Settling:
    """The part of step not yet reached at the end of phase 2, final value less output, from both sources."""

    step: float
    model: float
    spice: float

    @property
    def ratio(self):
        if self.spice == 0:
            raise SpiceError("ngspice left no settling error to compare against")
        return self.model / self.spice


def agrees(settling, tolerance):
    """True when both errors have the same sign and their ratio lies within a factor of tolerance."""
    if not tolerance > 1:
        raise ModelError(f"a tolerance on a ratio is above 1, not {tolerance!r}")
    return 1 / tolerance <= settling.ratio <= tolerance


def deck(integrator, signal, dac, phase=PHASE, read=None, bench=BENCH):
    """The bench's text with the values of one case, the output read at read into phase 2 (phase by default)."""
    ota = integrator.ota
    figures = {"unity": ota.unity_hz, "slew": ota.slew_v_per_s, "gain": ota.gain, "tphase": phase}
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the ideal-OTA bench needs a finite {name} above 0, not {value!r}")
    if not (integrator.cs > 0 and integrator.ci > 0 and 0 <= integrator.cp < math.inf):
        raise ModelError(f"the bench needs cs and ci above 0 F and a finite cp of at least 0 F, not {integrator!r}")
    if not 0 <= ota.gm1_over_gm3 < math.inf:
        raise ModelError(f"gm1_over_gm3 is finite and at least 0, not {ota.gm1_over_gm3!r}")
    read = phase if read is None else read
    if not all(map(math.isfinite, (integrator.cs, integrator.ci, signal, dac, read))):
        raise ModelError(f"input {signal!r}, DAC level {dac!r} and read time {read!r} are finite")

    figures.update(cs=integrator.cs, ci=integrator.ci, cp=integrator.cp, vin=signal, vdac=dac,
                   ratio=ota.gm1_over_gm3, tread=read, maxstep=1 / (200 * integrator.pole))
    bench = Path(bench)
    if not bench.is_file():
        raise SpiceError(f"no bench at {bench}")
    lines = bench.read_text().split("\n")

    # A bench that lost or doubled a parameter is refused, because ngspice would run it on another value.
    for name, value in figures.items():
        card = re.compile(rf"(?<=\s){name}=(\{{[^}}]*\}}|\S+)")
        count = 0
        for index, line in enumerate(lines):
            if line.lower().startswith(".param"):
                lines[index], found = card.subn(f"{name}={value:.17g}", line)
                count += found
        if count != 1:
            raise SpiceError(f"{bench} sets {name} {count} times, not once")
    return "\n".join(lines)


def parse(text):
    """{name: value} of what the bench printed, raising SpiceError on any error or a missing value."""
    found = problems(text)
    if found:
        raise SpiceError("; ".join(found[:4]))
    figures = values(text)
    missing = [name for name in PRINTED if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def simulate(text, folder, timeout=60):
    """Run a deck's text in folder and return what parse finds in its output."""
    output = execute(text, folder, timeout)
    try:
        return parse(output)
    except SpiceError as error:
        raise SpiceError(f"{Path(folder) / 'run.sp'}: {error}") from None


def check(integrator: Integrator, signal, dac, folder, phase=PHASE, read=None, timeout=60):
    """Settling of the step cs/ci (signal - dac) from remaining() and from the bench run in folder."""
    step = integrator.cs / integrator.ci * (signal - dac)
    model = remaining(step, integrator.pole, integrator.lead, integrator.ota.slew_v_per_s, phase)
    figures = simulate(deck(integrator, signal, dac, phase, read), folder, timeout)
    return Settling(step, model, figures["remaining"])
