"""The second-order loop of dsm2, period by period, with the integrators' non-idealities.

Both integrators are delaying. In phase 1 the comparator decides on y2, the first integrator samples u and the
second samples y1. In phase 2 both DACs follow the decision and both integrators settle, so that
y1 += c1 (u - v) - g y2 and y2 += c2 y1 - b2 v with every effect off. Cg (g = 0 in the plain loop) samples the
same held y2 that the comparator decides on and dumps beside the DAC charge. Voltages are differential.
"""

import math
from dataclasses import dataclass, fields, replace

import numpy as np

from douse.model import noise
from douse.model.integrator import ModelError, ktc, remaining

# Step of the table of the second integrator's sampling residue against y1
RESIDUE_STEP = 0.002


@dataclass(frozen=True)
class Effects:
    gain: bool = True
    bandwidth: bool = True
    slew: bool = True
    range: bool = True
    ktc: bool = True
    ota_noise: bool = True
    switches: bool = True

    @classmethod
    def ideal(cls):
        return cls(**{field.name: False for field in fields(cls)})

    def only(self, *names):
        """These effects on and every other off."""
        if unknown := sorted(set(names) - {field.name for field in fields(self)}):
            raise ModelError(f"no effect named {', '.join(unknown)}")
        return replace(Effects.ideal(), **{name: True for name in names})


@dataclass(frozen=True)
class Conditions:
    """Where the loop runs: temperature, the OTA output ranges (differential half-width, V) and the on-resistance of
    each sampling gate against signal voltage, {gate: (vsig, ohm)}."""

    temp_c: float = 27.0
    ranges: tuple = (math.inf, math.inf)
    resistance: dict = None


@dataclass(frozen=True)
class Run:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray

    def largest(self):
        """Largest |y1| and |y2| in V, differential."""
        return float(np.max(np.abs(self.y1))), float(np.max(np.abs(self.y2)))


def tone(plan, frequency, amplitude=None, count=None):
    """(bin, u) of a coherent sine in V differential; amplitude is a share of full scale."""
    from douse.model.spectrum import coherent_bin

    count = count or plan.count
    amplitude = plan.amplitude if amplitude is None else amplitude
    index = coherent_bin(frequency, plan.fs, count)
    return index, amplitude * plan.vref * np.sin(2 * np.pi * index * np.arange(count) / count)


def _resistance(conditions, name):
    curves = conditions.resistance or {}
    if name not in curves:
        raise ModelError(f"the switch effect needs the on-resistance of the gate {name!r}; the conditions give "
                         f"{', '.join(curves) or 'none'}")
    vsig, ohm = (np.asarray(values, dtype=float) for values in curves[name])
    if len(vsig) < 2 or len(vsig) != len(ohm) or not np.all(np.diff(vsig) > 0) or not np.all(ohm > 0):
        raise ModelError(f"the on-resistance of {name!r} must be rising voltages with positive resistances")
    return vsig, ohm


def _residue(plan, conditions, stage, level):
    """Share of the previous voltage left on a sampling capacitor pair after phase 1, against the differential
    signal level; each half settles through its input gate at vcm +- level / 2 and its VCMI gate."""
    integrator = getattr(plan, stage)
    gates = plan.switches[stage]
    vsig, ohm = _resistance(conditions, gates["input_switch"])
    vcmi_vsig, vcmi_ohm = _resistance(conditions, gates["vcmi_switch"])
    halves = [plan.vcm + level / 2, plan.vcm - level / 2]
    if np.min(halves) < vsig[0] or np.max(halves) > vsig[-1]:
        raise ModelError(f"a {stage} input of {np.max(np.abs(level)):.3g} V puts a gate outside the "
                         f"{vsig[0]:g} V to {vsig[-1]:g} V of its on-resistance curve")
    common = float(np.interp(plan.vcmi, vcmi_vsig, vcmi_ohm))
    shares = [np.exp(-plan.phase / ((np.interp(half, vsig, ohm) + common) * integrator.cs)) for half in halves]
    return (shares[0] + shares[1]) / 2


def _settling(integrator, effects):
    """(pole, lead, slew) of an integrator under the effects; an infinite pole settles at once."""
    if not effects.bandwidth:
        return math.inf, 1.0, math.inf
    return integrator.pole, integrator.lead, integrator.ota.slew_v_per_s if effects.slew else math.inf


def run(plan, u, effects=Effects(), conditions=Conditions(), seed=None):
    """Run the loop on u (V differential, one value per period) and return the bits and both states."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not len(u) or not np.all(np.isfinite(u)):
        raise ModelError("the input is a 1-D array of finite voltages")
    if not math.isfinite(plan.g):
        raise ModelError(f"the Cg coefficient g must be a finite number, not {plan.g!r}")
    count = len(u)
    seed = plan.seed if seed is None else seed
    generators = noise.streams(seed)
    first, second = plan.int1, plan.int2

    # Sampling of the first integrator
    share1 = np.zeros(count)
    if effects.switches:
        share1 = _residue(plan, conditions, "int1", u)
        vsig, _ = _resistance(conditions, plan.switches["int2"]["input_switch"])
        reach = 2 * min(plan.vcm - vsig[0], vsig[-1] - plan.vcm)
        levels = np.arange(-reach, reach + RESIDUE_STEP / 2, RESIDUE_STEP)
        levels = levels[np.abs(levels) <= reach]
        table2 = _residue(plan, conditions, "int2", levels).tolist()
        low2, last2 = float(levels[0]), len(levels) - 1

    # Input-referred noise of each integrator
    temp = conditions.temp_c
    noise1 = np.zeros(count)
    noise2 = np.zeros(count)
    dac2 = np.zeros(count)
    if effects.ktc:
        noise1 += noise.white(generators["ktc1"], count, ktc(temp, first.cs))
        noise2 += noise.white(generators["ktc2"], count, ktc(temp, second.cs))
        dac2 += noise.white(generators["dac2"], count, ktc(temp, plan.cdac2))
    if effects.ota_noise:
        noise1 += (1 + first.cp / first.cs) * noise.ota(generators, "1", first.ota, count, plan.fs)
        noise2 += (1 + second.cp / second.cs) * noise.ota(generators, "2", second.ota, count, plan.fs)

    hold1, gain1 = first.static() if effects.gain else (1.0, 1.0)
    hold2, gain2 = second.static() if effects.gain else (1.0, 1.0)
    pole1, lead1, slew1 = _settling(first, effects)
    pole2, lead2, slew2 = _settling(second, effects)
    range1, range2 = conditions.ranges if effects.range else (math.inf, math.inf)
    if not (range1 > 0 and range2 > 0):
        raise ModelError(f"an OTA output range is above 0 V, not {conditions.ranges!r}")

    c1, c2, b2, vref, phase = plan.c1, plan.c2, plan.b2, plan.vref, plan.phase
    # Kept apart from gain1 c1 so that g = 0 subtracts an exact zero and leaves the plain loop bit for bit
    feedback = gain1 * plan.g
    inputs, shares, noises1, noises2, dacs2 = u.tolist(), share1.tolist(), noise1.tolist(), noise2.tolist(), dac2.tolist()
    bits, states1, states2 = [0.0] * count, [0.0] * count, [0.0] * count
    switching = effects.switches
    y1 = y2 = 0.0
    previous = -1.0
    for n in range(count):
        v = 1.0 if y2 >= 0 else -1.0
        bits[n], states1[n], states2[n] = v, y1, y2
        x = inputs[n]

        # First integrator
        sampled = x + (vref * previous - x) * shares[n] + noises1[n]
        target = hold1 * y1 + gain1 * c1 * (sampled - vref * v) - feedback * y2
        error = remaining(target - y1, pole1, lead1, slew1, phase)
        held = y1

        # Second integrator, which sampled y1 while the first one held
        if switching:
            place = (held - low2) / RESIDUE_STEP
            index = int(place)
            if not 0 <= index < last2:
                raise ModelError(f"y1 = {held:.3g} V lies outside the second integrator's residue table")
            share = table2[index] + (table2[index + 1] - table2[index]) * (place - index)
            sampled2 = held * (1 - share) + noises2[n]
        else:
            sampled2 = held + noises2[n]
        target2 = hold2 * y2 + gain2 * (c2 * sampled2 - b2 * (vref * v + dacs2[n]))
        error2 = remaining(target2 - y2, pole2, lead2, slew2, phase)

        y1 = min(max(target - error, -range1), range1)
        y2 = min(max(target2 - error2, -range2), range2)
        previous = v

    return Run(np.array(bits), np.array(states1), np.array(states2))
