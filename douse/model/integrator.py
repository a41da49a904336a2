"""One switched-capacitor integrator: its finite-gain update and its settling in a phase of given length."""

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    """Figures of an OTA as the behavioural loop sees them.

    unity_hz is the unity-gain frequency with the integration-phase load, gm1_over_gm3 places the left-half-plane
    zero of the modified cascode compensation at unity_hz / gm1_over_gm3 (0 puts it at infinity), slew and range
    are differential, and the noise figures are input-referred and differential.
    """

    dc_gain_db: float = math.inf
    unity_hz: float = math.inf
    gm1_over_gm3: float = 0.0
    slew_v_per_s: float = math.inf
    range_v: float = math.inf
    white_v2_per_hz: float = 0.0
    flicker_corner_hz: float = 0.0
    noise_bandwidth_hz: float = 0.0

    @property
    def gain(self):
        return 10 ** (self.dc_gain_db / 20)


@dataclass(frozen=True)
class Integrator:
    """A delaying integrator: cs samples in phase 1 and dumps into ci in phase 2, cp loads the summing node."""

    cs: float
    ci: float
    cp: float
    ota: Ota

    @property
    def beta(self):
        return self.ci / (self.ci + self.cs + self.cp)

    @property
    def pole(self):
        """Closed-loop pole in rad/s of the integration phase, which the zero at gm3/Cc slows."""
        unity = 2 * math.pi * self.ota.unity_hz
        return self.beta * unity / (1 + self.beta * self.ota.gm1_over_gm3)

    @property
    def lead(self):
        """Share of a step still to settle after the zero's initial jump, 1 - pole / zero."""
        if self.ota.gm1_over_gm3 == 0 or math.isinf(self.ota.unity_hz):
            return 1.0
        zero = 2 * math.pi * self.ota.unity_hz / self.ota.gm1_over_gm3
        return 1 - self.pole / zero

    def static(self):
        """(hold, gain) of y[n+1] = hold y[n] + gain (cs/ci) (input - dac) for an OTA of finite DC gain."""
        gain = self.ota.gain
        if math.isinf(gain):
            return 1.0, 1.0
        spread = 1 + 1 / (gain * self.beta)
        return (1 + (1 + self.cp / self.ci) / gain) / spread, 1 / spread


def remaining(step, pole, lead, slew, time):
    """Part of a differential output step not yet reached after time, with the same sign as step.

    A step that the linear response would take faster than slew first slews until the linear decay is no faster
    than slew, and the rest then settles at the closed-loop pole, less the zero's jump.
    """
    if not slew > 0:
        raise ModelError(f"a slew rate is above 0 V/s, not {slew!r}")
    if math.isinf(pole):
        return 0.0
    size = abs(step)
    if size * pole <= slew:
        return step * lead * math.exp(-pole * time)
    slewing = (size - slew / pole) / slew
    if slewing >= time:
        return math.copysign(size - slew * time, step)
    return math.copysign(slew / pole * lead * math.exp(-pole * (time - slewing)), step)


def ktc(temp_c, capacitance):
    """Differential kT/C noise power of one capacitor pair sampled in both phases, 4kT/C."""
    if not capacitance > 0:
        raise ModelError(f"a sampling capacitor is above 0 F, not {capacitance!r}")
    return 4 * BOLTZMANN * (temp_c + 273.15) / capacitance
