import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from douse import spec as specification
from douse.budget.record import unit_capacitance
from douse.circuits import netlist, ota
from douse.circuits.netlist import Capacitor, Instance, Mos, NetlistError
from douse.gmid import switches
from douse.ota import feedback
from douse.ota.errors import OtaError

SPEC = Path(__file__).resolve().parents[1] / "specs" / "dsm2.toml"
FEMTO = 1e-15
FS = 256e3


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


# Choices

@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_choices_are_read(spec, name):
    sides, gates = feedback.choices(spec, name)
    record = spec.table["ota"][name]["feedback"]
    assert sides["first"] == (record["first"]["sense_um"], record["first"]["refresh_um"])
    assert sides["output"] == (record["output"]["sense_um"], record["output"]["refresh_um"])
    for kind in feedback.GATES:
        gate = gates[kind]
        assert (gate.n.w, gate.n.l, gate.p.w, gate.p.l) == tuple(record[kind][key] for key in feedback.SWITCH_KEYS)


@pytest.mark.parametrize("old, new", [
    ("first = {sense_um = 4.0, refresh_um = 12.0}", "first = {sense_um = 4.0}"),
    ("first = {sense_um = 4.0, refresh_um = 12.0}", "first = {sense_um = 4.0, refresh_um = -12.0}"),
    ("first = {sense_um = 4.0, refresh_um = 12.0}", "first = {sense_um = 4.0, refresh_um = \"12\"}"),
    ("first = {sense_um = 4.0, refresh_um = 12.0}", "first = {sense_um = 4.0, refresh_um = 12.0, hold_um = 1.0}"),
    ("output = {sense_um = 7.0, refresh_um = 10.0}\nswitch", "switch"),
    ("control = {n_w = 1.0, n_l = 0.35, p_w = 2.0, p_l = 0.35}\n\n[ota.ota2]", "\n[ota.ota2]"),
    ("control = {n_w = 1.0, n_l = 0.35, p_w = 2.0, p_l = 0.35}\n\n[ota.ota2]",
     "control = {n_w = 1.0, n_l = 0.35, p_w = 2.0}\n\n[ota.ota2]"),
    ("control = {n_w = 1.0, n_l = 0.35, p_w = 2.0, p_l = 0.35}\n\n[ota.ota2]",
     "control = {n_w = 1.0, n_l = 0.35, p_w = 2.0, p_l = 0.35, nf = 2}\n\n[ota.ota2]"),
    ("[ota.ota1.feedback]", "[ota.ota1.loops]"),
])
def test_garbled_choices_are_refused(edited, old, new):
    with pytest.raises(OtaError):
        feedback.choices(edited(SPEC, old, new), "ota1")


# What a loop gives

def loop(sense=10 * FEMTO, refresh=30 * FEMTO, gates=400 * FEMTO):
    return feedback.Loop("first", "M7", 2.0, 4.0, sense, refresh, gates)


def test_share_periods_and_step_follow_their_closed_forms():
    found = loop()
    assert found.share == pytest.approx(0.75)
    # 0.6 V falls under 20 mV after n periods of 1/4 left each: 0.25^3 = 0.0156 > 1/30, 0.25^3 * 0.25 < 1/30
    assert found.periods == 3
    assert found.step(1.2) == pytest.approx(2 * 30 * 1.2 / (400 + 80))


def test_equal_capacitors_halve_the_error_each_period():
    found = loop(20 * FEMTO, 20 * FEMTO)
    assert found.share == pytest.approx(0.5)
    assert found.periods == math.ceil(math.log(30) / math.log(2))


# Switch settling

def test_switch_just_inside_its_phase_passes_and_just_past_is_refused():
    phase = 1 / (2 * FS) - feedback.GAP
    refresh = 200 * FEMTO
    edge = phase / (feedback.SETTLE_TAUS * refresh)
    settle, found = feedback.settling(edge * 0.999, refresh, FS, "case")
    assert found == pytest.approx(phase) and settle == pytest.approx(0.999 * phase)
    with pytest.raises(OtaError, match="over the"):
        feedback.settling(edge * 1.001, refresh, FS, "case")


@pytest.mark.parametrize("resistance, refresh, fs", [(0.0, 1e-13, FS), (math.nan, 1e-13, FS), (1e5, -1e-13, FS),
                                                     (1e5, 1e-13, "fast"), (None, 1e-13, FS)])
def test_meaningless_switch_figures_fail(resistance, refresh, fs):
    with pytest.raises(OtaError):
        feedback.settling(resistance, refresh, fs, "case")


# Settling through both gates at each point's own levels

@dataclass(frozen=True)
class Level:
    corner: str
    temp: float
    nodes: dict

    @property
    def label(self):
        return f"{self.corner}, {self.temp:g} C"


def gates_of(spec, name="ota2"):
    return feedback.choices(spec, name)[1]


COLD = Level("ss", -40.0, {"out": 0.6, "cmfb2": 0.43})
WARM = Level("tt", 27.0, {"out": 0.6, "cmfb2": 0.7})


@pytest.mark.parametrize("order", [(COLD, WARM), (WARM, COLD)])
def test_slowest_point_is_picked_in_either_order(tables, spec, order):
    found = feedback.slowest_refresh(tables, gates_of(spec), 200 * FEMTO, ("out", "cmfb2"), order, FS, "case")
    assert found.label == "ss, -40 C"


def test_series_resistance_is_both_gates_at_their_own_levels(tables, spec):
    gates = gates_of(spec)
    found = feedback.slowest_refresh(tables, gates, 200 * FEMTO, ("out", "cmfb2"), [COLD], FS, "case")
    switch = switches.resistance(tables, gates["switch"], "ss", -40.0, 0.6)
    control = switches.resistance(tables, gates["control"], "ss", -40.0, 0.43)
    assert found.resistance == pytest.approx(switch + control, rel=1e-12)
    assert found.settle == pytest.approx(feedback.SETTLE_TAUS * (switch + control) * 200 * FEMTO, rel=1e-12)
    # The control gate alone at the typical point's control level, but at ss and -40 C, would be far slower
    assert switches.resistance(tables, gates["control"], "ss", -40.0, 0.7) > 5 * control


def test_refresh_too_large_for_its_gates_is_refused_with_its_point(tables, spec):
    gates = gates_of(spec)
    resistance = feedback.slowest_refresh(tables, gates, 200 * FEMTO, ("out", "cmfb2"), [COLD], FS, "case").resistance
    edge = (1 / (2 * FS) - feedback.GAP) / (feedback.SETTLE_TAUS * resistance)
    feedback.slowest_refresh(tables, gates, edge * 0.999, ("out", "cmfb2"), [COLD, WARM], FS, "case")
    with pytest.raises(OtaError, match="ss, -40 C"):
        feedback.slowest_refresh(tables, gates, edge * 1.001, ("out", "cmfb2"), [WARM, COLD], FS, "case")


@pytest.mark.parametrize("points", [[], [Level("ss", -40.0, {"out": 0.6})], [Level("ss", -40.0, {"out": 0.6,
                                                                                                  "cmfb2": 1.5})]])
def test_missing_points_or_levels_fail(tables, spec, points):
    with pytest.raises(OtaError):
        feedback.slowest_refresh(tables, gates_of(spec), 200 * FEMTO, ("out", "cmfb2"), points, FS, "case")


# Record

@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_sizing_record_states_the_loads_and_settling(spec, name):
    record = spec.table["sizing"][name]["feedback"]
    for loop in ("first", "output"):
        entry = record[loop]
        assert entry["sense_ff"] == pytest.approx(unit_capacitance(entry["sense_um"]) / FEMTO, rel=1e-4)
        assert entry["refresh_ff"] == pytest.approx(unit_capacitance(entry["refresh_um"]) / FEMTO, rel=1e-4)
        assert entry["load_integrate_ff"] == pytest.approx(entry["sense_ff"] + entry["refresh_ff"], rel=1e-4)
        assert entry["load_hold_ff"] == pytest.approx(entry["sense_ff"], rel=1e-4)
        assert entry["settle_ns"] < entry["phase_ns"]
        assert entry["settle_ns"] == pytest.approx(feedback.SETTLE_TAUS * entry["resistance_kohm"] * entry["refresh_ff"]
                                                   * 1e-3, rel=1e-3)
    assert record["first"]["control"] == "M7" and record["output"]["control"] == "M6"


# Netlist

@pytest.fixture(scope="module")
def cell(spec):
    return ota.cell(spec, "ota1")


def test_cell_places_core_and_both_loops_with_the_ports_in_order(cell):
    assert cell.name == "dsm2_ota1"
    assert cell.ports == ota.PORTS
    placed = {one.name: one for one in cell.devices}
    assert set(placed) == {"CORE", "CM1", "CM2"}
    assert placed["CORE"].cell.name == "dsm2_ota1_core" and placed["CORE"].nets == tuple(ota.CORE_PORTS)
    # The first-stage loop senses O1P and O1N and drives CMFB1, which is the M7 gates; the output loop drives M6
    assert placed["CM1"].nets[:5] == ("O1P", "O1N", "CMFB1", "VO1", "VBP7")
    assert placed["CM2"].nets[:5] == ("OUTP", "OUTN", "CMFB2", "VCM", "VBP6")
    core = placed["CORE"].cell
    assert {one.g for one in core.devices if isinstance(one, Mos) and one.group.startswith("M7")} == {"CMFB1"}
    assert {one.g for one in core.devices if isinstance(one, Mos) and one.group.startswith("M6")} == {"CMFB2"}
    assert {one.g for one in core.devices if isinstance(one, Mos) and one.group.startswith("M4")} == {"VBN4"}


def test_loop_switches_join_the_refresh_capacitors_in_the_right_phase(spec, cell):
    first = next(one for one in cell.devices if one.name == "CM1").cell
    record = spec.table["sizing"]["ota1"]["feedback"]["first"]
    capacitors = {one.name: one for one in first.devices if isinstance(one, Capacitor)}
    assert {(one.a, one.b) for name, one in capacitors.items() if name.startswith("CS")} == {("SP", "CTRL"),
                                                                                           ("SN", "CTRL")}
    assert all(one.w == record["sense_um"] for name, one in capacitors.items() if name.startswith("CS"))
    assert all(one.w == record["refresh_um"] for name, one in capacitors.items() if name.startswith("CR"))
    joins = {(one.nets[0], one.nets[1], one.nets[2]) for one in first.devices if isinstance(one, Instance)}
    assert joins == {("rp_top", "TARGET", "P1"), ("rp_bottom", "BIAS", "P1"), ("rn_top", "TARGET", "P1"),
                     ("rn_bottom", "BIAS", "P1"), ("rp_top", "SP", "P2"), ("rp_bottom", "CTRL", "P2"),
                     ("rn_top", "SN", "P2"), ("rn_bottom", "CTRL", "P2")}
    # Each gate takes its phase on the NMOS and the complement on the PMOS
    assert all(one.nets[3] == one.nets[2] + "B" for one in first.devices if isinstance(one, Instance))


def test_written_cell_holds_each_subcircuit_once(cell):
    text = netlist.spice(cell, ["test"])
    names = [line.split()[1] for line in text.split("\n") if line.startswith(".subckt")]
    assert names == ["dsm2_ota1_core", "dsm2_ota1_tg", "dsm2_ota1_tg_control", "dsm2_ota1_cm1", "dsm2_ota1_cm2",
                     "dsm2_ota1"]


def test_control_gates_join_the_bias_and_control_sides(spec):
    sizes = spec.table["sizing"]["ota2"]["feedback"]
    for loop in ota.cell(spec, "ota2").devices[1:]:
        placed = {one.name: one for one in loop.cell.devices if isinstance(one, Instance)}
        for name, one in placed.items():
            kind = "control" if one.nets[1] in ("BIAS", "CTRL") else "switch"
            assert one.cell.name == f"dsm2_ota2_tg{'_control' if kind == 'control' else ''}", name
            n, p = one.cell.devices
            assert (n.w, n.l, p.w, p.l) == tuple(sizes[kind][key] for key in feedback.SWITCH_KEYS), name
        assert sorted(name for name, one in placed.items() if one.cell.name.endswith("_control")) == \
            ["T2", "T4", "T6", "T8"]


def test_plain_twin_carries_the_same_feedback_under_its_own_names(spec):
    plain = ota.cell(spec, "ota1", "plain")
    assert plain.name == "dsm2_ota1_plain"
    assert {one.cell.name for one in plain.devices} == {"dsm2_ota1_plain_core", "dsm2_ota1_plain_cm1",
                                                        "dsm2_ota1_plain_cm2"}


def test_missing_feedback_record_is_refused(edited):
    changed = edited(SPEC, "[sizing.ota1.feedback]", "[sizing.ota1.loops]")
    with pytest.raises(NetlistError, match="feedback"):
        ota.cell(changed, "ota1")


def test_instance_with_the_wrong_net_count_is_refused(cell):
    core = next(one for one in cell.devices if one.name == "CORE").cell
    broken = netlist.Subckt("broken", ["A"], [Instance("X1", core, ("A",))])
    with pytest.raises(NetlistError, match="nets for the"):
        netlist.check(broken)
