import math
from dataclasses import replace

import pytest

from douse.model.integrator import Integrator, ModelError, Ota, remaining
from douse.model.settling_check import (BENCH, LINEAR, PHASE, SLEWING, Settling, agrees, check, deck, parse,
                                        simulate)
from douse.spice.run import SpiceError

GAP = 40e-9


def integrator(unity_hz, gm1_over_gm3):
    ota = Ota(dc_gain_db=80, unity_hz=unity_hz, gm1_over_gm3=gm1_over_gm3, slew_v_per_s=1e6)
    return Integrator(cs=4e-12, ci=16e-12, cp=0.5e-12, ota=ota)


def doubled(circuit):
    return replace(circuit, ota=replace(circuit.ota, unity_hz=2 * circuit.ota.unity_hz))


# name: (integrator, input, DAC level, tolerance)
CASES = {
    "linear_zero": (integrator(0.8e6, 0.55), 0.05, 0.0, LINEAR),
    "linear_no_zero": (integrator(0.6e6, 0.0), -0.05, 0.0, LINEAR),
    "slewing_zero": (integrator(0.8e6, 0.55), -0.9, 1.5, SLEWING),
    "slewing_no_zero": (integrator(0.6e6, 0.0), -0.9, 1.5, SLEWING),
    "slewing_dsm2": (integrator(1.5e6, 0.55), 0.6, -0.6, SLEWING),
}
LINEAR_CASES = ("linear_zero", "linear_no_zero")


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settling")
    found = {}

    def settle(name):
        if name not in found:
            circuit, signal, dac, _ = CASES[name]
            found[name] = check(circuit, signal, dac, folder / name)
        return found[name]

    return settle


# model against ngspice

@pytest.mark.spice
@pytest.mark.parametrize("name", CASES)
def test_model_agrees_with_ngspice(settled, name):
    settling = settled(name)
    tolerance = CASES[name][3]
    print(f"{name}: step {settling.step:+.4g} V, model {settling.model:+.5e} V, ngspice {settling.spice:+.5e} V, "
          f"ratio {settling.ratio:.4f}")
    assert math.copysign(1, settling.spice) == math.copysign(1, settling.step)
    assert agrees(settling, tolerance)


@pytest.mark.spice
@pytest.mark.parametrize("name", LINEAR_CASES)
def test_linear_cases_settle_linearly_and_far_above_the_floor(settled, name):
    circuit = CASES[name][0]
    settling = settled(name)
    assert abs(settling.step) * circuit.pole < 0.05 * circuit.ota.slew_v_per_s
    assert 1e-3 < settling.spice / settling.step < 1e-2


@pytest.mark.spice
@pytest.mark.parametrize("name", [name for name in CASES if name not in LINEAR_CASES])
def test_slewing_cases_slew(settled, name):
    circuit = CASES[name][0]
    assert abs(settled(name).step) * circuit.pole > 1.5 * circuit.ota.slew_v_per_s


# faults the comparison must catch

@pytest.mark.spice
@pytest.mark.parametrize("name", ["linear_zero", "slewing_zero"])
def test_doubled_unity_in_the_bench_is_caught(settled, tmp_path, name):
    circuit, signal, dac, tolerance = CASES[name]
    fast = check(doubled(circuit), signal, dac, tmp_path)
    assert not agrees(Settling(fast.step, settled(name).model, fast.spice), tolerance)


@pytest.mark.spice
@pytest.mark.parametrize("name", ["linear_zero", "slewing_zero"])
def test_doubled_unity_in_the_model_is_caught(settled, name):
    circuit, _, _, tolerance = CASES[name]
    settling = settled(name)
    fast = doubled(circuit)
    model = remaining(settling.step, fast.pole, fast.lead, fast.ota.slew_v_per_s, PHASE)
    assert not agrees(Settling(settling.step, model, settling.spice), tolerance)


@pytest.mark.spice
@pytest.mark.parametrize("read", [-GAP, 0.0], ids=["phase_1_end", "phase_2_start"])
@pytest.mark.parametrize("name", ["linear_zero", "slewing_zero"])
def test_output_read_at_a_wrong_edge_is_caught(tmp_path, name, read):
    circuit, signal, dac, tolerance = CASES[name]
    assert not agrees(check(circuit, signal, dac, tmp_path, read=read), tolerance)


@pytest.mark.spice
@pytest.mark.parametrize("name", ["linear_zero", "slewing_zero"])
def test_step_of_the_wrong_sign_is_caught(settled, name):
    settling = settled(name)
    assert not agrees(Settling(settling.step, -settling.model, settling.spice), CASES[name][3])


# tolerance

@pytest.mark.parametrize("tolerance", [LINEAR, SLEWING])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ratio_just_inside_and_just_past_the_tolerance(tolerance, sign):
    spice = sign * 1e-4
    assert agrees(Settling(sign, spice * tolerance / 1.001, spice), tolerance)
    assert agrees(Settling(sign, spice / tolerance * 1.001, spice), tolerance)
    assert not agrees(Settling(sign, spice * tolerance * 1.001, spice), tolerance)
    assert not agrees(Settling(sign, spice / tolerance / 1.001, spice), tolerance)


@pytest.mark.parametrize("tolerance", [1.0, 0.5, math.nan])
def test_tolerance_of_at_most_one_is_refused(tolerance):
    with pytest.raises(ModelError):
        agrees(Settling(1.0, 1e-4, 1e-4), tolerance)


def test_zero_ngspice_error_is_refused():
    with pytest.raises(SpiceError, match="no settling error"):
        agrees(Settling(1.0, 1e-4, 0.0), LINEAR)


# printed values and failed runs

PRINTED = """
  Measurements for Transient Analysis

out_read            =  1.245258e-02
out_final           =  1.249840e-02
remaining           =  4.58186e-05
"""


def test_printed_values_are_read():
    figures = parse(PRINTED)
    assert figures["remaining"] == pytest.approx(4.58186e-05, rel=1e-12)
    assert figures["out_final"] == pytest.approx(1.249840e-02, rel=1e-12)


@pytest.mark.parametrize("text", [
    PRINTED.replace("4.58186e-05", "4.58186e-0x5"),
    PRINTED.replace("remaining           =  4.58186e-05\n", ""),
    PRINTED.replace("=  1.249840e-02", "1.249840e-02"),
    PRINTED.replace("4.58186e-05", "failed"),
    PRINTED.replace("4.58186e-05", "nan"),
    "",
], ids=["garbled_number", "missing_line", "missing_sign", "failed", "nan", "empty"])
def test_garbled_or_missing_value_raises(text):
    with pytest.raises(SpiceError):
        parse(text)


def test_ngspice_error_in_the_output_raises():
    with pytest.raises(SpiceError, match="Timestep too small"):
        parse(PRINTED + "doAnalyses: TRAN:  Timestep too small; time = 1.973e-06\n")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="not installed"):
        simulate(deck(*CASES["linear_zero"][:3]), tmp_path / "run")


@pytest.mark.spice
def test_failed_run_raises(tmp_path):
    text = deck(*CASES["linear_zero"][:3]).replace("cint sum out {ci}", "cint sum out {cint}")
    with pytest.raises(SpiceError, match="Undefined parameter"):
        simulate(text, tmp_path)


@pytest.mark.spice
def test_read_past_the_run_raises(tmp_path):
    with pytest.raises(SpiceError, match="out_read failed"):
        check(*CASES["linear_zero"][:3], tmp_path, read=100e-6)


@pytest.mark.spice
def test_time_out_raises(tmp_path):
    with pytest.raises(SpiceError, match="longer than"):
        simulate(deck(*CASES["linear_zero"][:3]), tmp_path, timeout=0.001)


# deck

def test_deck_carries_the_case():
    text = deck(*CASES["slewing_dsm2"][:3], read=-GAP)
    assert "unity=1500000 " in text
    assert "vin=0.59999999999999998 vdac=-0.59999999999999998" in text
    assert "tread=-4.0000000000000001e-08 " in text


@pytest.mark.parametrize("old, new", [("tread=1.913u ", ""), ("ca=1p", "ca=1p gain=1e4")], ids=["lost", "doubled"])
def test_bench_without_exactly_one_value_card_is_refused(tmp_path, old, new):
    text = BENCH.read_text()
    assert old in text
    bench = tmp_path / "bench.spice"
    bench.write_text(text.replace(old, new, 1))
    with pytest.raises(SpiceError, match="times, not once"):
        deck(*CASES["linear_zero"][:3], bench=bench)


def test_missing_bench_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no bench"):
        deck(*CASES["linear_zero"][:3], bench=tmp_path / "none.spice")


@pytest.mark.parametrize("field, value", [("unity_hz", math.inf), ("slew_v_per_s", math.inf), ("dc_gain_db", math.inf),
                                          ("slew_v_per_s", 0.0), ("gm1_over_gm3", -0.1), ("gm1_over_gm3", math.nan)])
def test_case_the_bench_cannot_hold_is_refused(field, value):
    circuit = CASES["linear_zero"][0]
    with pytest.raises(ModelError):
        deck(replace(circuit, ota=replace(circuit.ota, **{field: value})), 0.05, 0.0)
