import copy
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.benches import clocks, point
from douse.benches.point import BenchError
from douse.circuits import clkgen, netlist
from douse.circuits.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
PERIOD = 1000e-9
NS = 1e-9


@pytest.fixture
def spec():
    return specification.load(SPEC)


def changed(spec, change):
    table = copy.deepcopy(spec.table)
    change(table["clkgen"])
    return specification.Spec(spec.path, table)


# circuit

def test_every_pmos_is_one_micron_long_and_listed_off(spec):
    cell = clkgen.clkgen(spec)
    pmos = [one for one in cell.devices if one.polarity == "p"]
    assert pmos and all(one.l >= 1.0 for one in pmos)
    assert {one.device for one in cell.devices} == {"nfet_01v8_lvt", "pfet_01v8_lvt"}
    assert all(one.l >= 0.35 for one in cell.devices)


def test_pmos_just_under_one_micron_is_refused(spec):
    short = changed(spec, lambda table: table["driver"].update(p_l=0.99))
    with pytest.raises(NetlistError, match="PMOS that sits off needs L of at least 1.0 um"):
        clkgen.clkgen(short)


def test_nmos_just_under_the_floor_is_refused(spec):
    short = changed(spec, lambda table: table["delay"].update(n_l=0.349))
    with pytest.raises(NetlistError, match="under the minimum 0.35 um"):
        clkgen.clkgen(short)


@pytest.mark.parametrize("count", [3, 0, 2.0, "4", True])
def test_odd_or_garbled_line_is_refused(spec, count):
    odd = changed(spec, lambda table: table.update(gap_stages=count))
    with pytest.raises(NetlistError, match="gap_stages must be an even whole number"):
        clkgen.clkgen(odd)


def test_missing_group_and_record_are_refused(spec):
    with pytest.raises(NetlistError, match="predriver must be a table"):
        clkgen.clkgen(changed(spec, lambda table: table.pop("predriver")))
    table = copy.deepcopy(spec.table)
    table.pop("clkgen")
    with pytest.raises(NetlistError, match=r"no \[clkgen\] sizing record"):
        clkgen.clkgen(specification.Spec(spec.path, table))


def test_lines_hold_the_record_s_stage_counts(spec):
    cell = clkgen.clkgen(spec)
    names = [one.name for one in cell.devices]
    for prefix, key in (("MDL1", "delayed_stages"), ("MGL2", "gap_stages")):
        stages = {name[len(prefix):-1] for name in names if name.startswith(prefix)}
        assert len(stages) == spec.table["clkgen"][key]


def test_each_output_has_one_driver(spec):
    cell = clkgen.clkgen(spec)
    text = netlist.spice(cell, ["test"])
    for output in clkgen.OUTPUTS:
        drains = [one for one in cell.devices if one.d == output]
        assert sorted(one.polarity for one in drains) == ["n", "p"], output
    assert text.startswith("* test\n.subckt dsm2_clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD VSS")


# load estimate

def test_record_holds_the_estimate(spec, tables):
    estimate = clkgen.estimate(spec, tables)
    record = clkgen.loads(spec)
    for output in clkgen.OUTPUTS:
        assert record[output] == pytest.approx(estimate[output], abs=0.06), output


def test_estimate_of_one_gate_is_its_table_capacitance(spec, tables):
    table = copy.deepcopy(spec.table)
    table["clkgen"]["load"]["switches"] = [{"phase": "P1", "count": 3, "n": [2.0, 0.35], "p": [4.0, 1.0], "serves": "x"}]
    table["clkgen"]["load"]["strobe"] = [{"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "count": 1, "serves": "y"}]
    table["clkgen"]["load"]["wiring_ff"] = 10.0
    found = clkgen.estimate(specification.Spec(spec.path, table), tables)
    n = float(tables.at("nfet_01v8_lvt", "tt", 27.0, 1.0, 0.35, 1.2, 0.0)["cgg"]) * 1e15
    assert found["P1"] == pytest.approx(10 + 3 * 2 * n)
    assert found["P2"] == pytest.approx(10)
    # about 2 fF/um for a 0.35 um gate, so a factor of two in the table's reading would show
    assert 1.5 < n < 3.0
    assert found["P1B"] > found["P1"]


@pytest.mark.parametrize("change, message", [
    (lambda load: load["load_ff"].pop("P2D"), "must give"),
    (lambda load: load["load_ff"].update(P1=-1.0), "P1 must be a number above 0"),
    (lambda load: load["load_ff"].update(P1="1p"), "P1 must be a number above 0"),
    (lambda load: load["switches"][0].update(phase="P3"), "phase must be P1, P1D, P2 or P2D"),
    (lambda load: load["switches"][0].update(count=0), "count must be a whole number"),
    (lambda load: load["switches"][0].update(n=[1.0]), r"n must be \[w, l\]"),
    (lambda load: load["strobe"][0].update(device="nokit_fet"), "device must be"),
    (lambda load: load.pop("wiring_ff"), "wiring_ff must be a number"),
])
def test_garbled_load_record_is_refused(spec, tables, change, message):
    table = copy.deepcopy(spec.table)
    change(table["clkgen"]["load"])
    garbled = specification.Spec(spec.path, table)
    with pytest.raises(NetlistError, match=message):
        clkgen.loads(garbled)
        clkgen.estimate(garbled, tables)


# edges

def square(times, rising_first, end, step=0.1 * NS, edge=1 * NS):
    """A 0 to 1 V wave with a straight edge of 1 ns centred on each of times, starting low if rising_first."""
    grid = np.arange(0, end, step)
    level = np.full_like(grid, 0.0 if rising_first else 1.0)
    state = not rising_first
    for when in times:
        state = not state
        ramp = np.clip((grid - when) / edge + 0.5, 0, 1)
        level = np.where(grid >= when - edge / 2, ramp if state else 1 - ramp, level)
    return grid, level


def stand_in(gap12, gap21, delayed=3.0, strobe=0.5, drop=None):
    """Edges of two periods of a clock generator with the given gaps (ns) after each CLK edge; drop takes the third
    edge of one signal away."""
    period = PERIOD / NS
    clock_edges = [period / 2 * k for k in range(1, 5)]
    waves = {"clk": []}
    names = {name: [] for name in clocks.SIGNALS if name != "clk"}
    for index, when in enumerate(clock_edges):
        rising = index % 2 == 0
        waves["clk"].append(when)
        ending, starting = ("2", "1") if rising else ("1", "2")
        gap = gap21 if rising else gap12
        opens = when + 2
        names[f"p{ending}"].append(opens)
        names[f"p{ending}b"].append(opens)
        names[f"p{ending}d"].append(opens + delayed)
        names[f"p{ending}db"].append(opens + delayed)
        closes = opens + delayed + gap
        for name in (f"p{starting}", f"p{starting}b", f"p{starting}d", f"p{starting}db"):
            names[name].append(closes)
        if starting == "1":
            names["strobe"].append(closes + strobe)
        else:
            names["strobe"].append(closes)
    waves.update(names)
    edges = {}
    for name, times in waves.items():
        if name == drop:
            times = times[:2] + times[3:]
        starts_high = name in ("p2", "p2d", "p1b", "p1db")
        rising_first = not starts_high
        grid, level = square([t * NS for t in times], rising_first, 2.2 * PERIOD)
        edges[name] = [clocks.Edge(name, rising, time) for time, rising in clocks.crossings(grid, level, 0.5)]
    return edges


def test_known_gaps_give_the_shortest_and_the_longest():
    found = clocks.figures(stand_in(7.0, 12.0), PERIOD, 0.0, 2.1 * PERIOD)
    assert found["nonoverlap_min_ns"] == pytest.approx(7.0, abs=1e-6)
    assert found["nonoverlap_max_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["gap_12_min_ns"] == pytest.approx(7.0, abs=1e-6)
    assert found["gap_21_min_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["p1d_after_p1_ns"] == pytest.approx(3.0, abs=1e-6)
    assert found["strobe_after_p1_ns"] == pytest.approx(0.5, abs=1e-6)


def test_gaps_in_the_other_order_swap_their_transitions():
    found = clocks.figures(stand_in(12.0, 7.0), PERIOD, 0.0, 2.1 * PERIOD)
    assert found["nonoverlap_min_ns"] == pytest.approx(7.0, abs=1e-6)
    assert found["nonoverlap_max_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["gap_12_min_ns"] == pytest.approx(12.0, abs=1e-6)
    assert found["gap_21_min_ns"] == pytest.approx(7.0, abs=1e-6)


def test_delayed_copy_that_opens_first_reads_negative():
    found = clocks.figures(stand_in(7.0, 12.0, delayed=-1.0), PERIOD, 0.0, 2.1 * PERIOD)
    assert found["p1d_after_p1_ns"] == pytest.approx(-1.0, abs=1e-6)


def test_overlapping_phases_give_a_negative_gap():
    found = clocks.figures(stand_in(-2.0, 12.0), PERIOD, 0.0, 2.1 * PERIOD)
    assert found["nonoverlap_min_ns"] == pytest.approx(-2.0, abs=1e-6)
    lines = clocks.report(found)
    assert lines[0] == "nonoverlap_ns = -2"
    assert float(lines[0].split("=")[1]) < 5


@pytest.mark.parametrize("signal", ["p1db", "p2", "strobe"])
def test_missing_edge_fails(signal):
    with pytest.raises(BenchError, match=f"{signal} has no (rising|falling) edge"):
        clocks.figures(stand_in(7.0, 12.0, drop=signal), PERIOD, 0.0, 2.1 * PERIOD)


def test_glitch_is_refused():
    edges = stand_in(7.0, 12.0)
    first = edges["p1"][1]
    edges["p1"].insert(2, clocks.Edge("p1", False, first.time + 5 * NS))
    edges["p1"].insert(2, clocks.Edge("p1", True, first.time + 4 * NS))
    with pytest.raises(BenchError, match="p1 has 2 falling edges"):
        clocks.figures(edges, PERIOD, 0.0, 2.1 * PERIOD)


def test_window_with_one_direction_only_is_refused():
    with pytest.raises(BenchError, match="no handover in one of the two directions"):
        clocks.figures(stand_in(7.0, 12.0), PERIOD, 0.0, 0.6 * PERIOD)


def test_crossings_are_interpolated_and_sensed():
    found = clocks.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.25)
    assert found == [(0.25, True), (2.75, False)]


@pytest.mark.parametrize("time, wave", [([0.0, 1.0], [0.0]), ([0.0, 0.0, 1.0], [0, 1, 0]), ([0.0, 1.0], [0.0, np.nan])])
def test_garbled_waveform_is_refused(time, wave):
    with pytest.raises(BenchError):
        clocks.crossings(time, wave, 0.5)


# bench

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("clkgen") / "dsm2_clkgen.spice"
    path.write_text(netlist.spice(clkgen.clkgen(specification.load(SPEC)), ["test"]))
    return path


def test_bench_at_tt_on_the_schematic(schematic, tmp_path):
    spec = specification.load(SPEC)
    found = clocks.run(point.at("tt", 27, 1.2, schematic, tmp_path), spec)
    assert 5 < found["nonoverlap_min_ns"] <= found["nonoverlap_max_ns"] < 40
    assert found["p1d_after_p1_ns"] > 1 and found["p2d_after_p2_ns"] > 1
    assert found["strobe_after_p2_ns"] > 1
    assert 0 < found["i_avg_ua"] < 5


def test_average_current_agrees_with_the_switched_charge(schematic, tmp_path, spec):
    """The loads alone take C V f; the generator's own gates and crowbar add to it, but not a factor of two."""
    found = clocks.run(point.at("tt", 27, 1.2, schematic, tmp_path), spec)
    switched = sum(clkgen.loads(spec).values()) * 1e-15 * 1.2 * float(spec.section("modulator")["fs_hz"]) * 1e6
    assert switched < found["i_avg_ua"] < 2 * switched


def test_bench_fails_on_a_missing_raw(schematic, tmp_path):
    spec = specification.load(SPEC)
    deck = tmp_path / "clocks.sp"
    deck.write_text(clocks.DECK.read_text().replace("write clocks.raw", "write other.raw"))
    with pytest.raises(BenchError, match="no raw file"):
        clocks.run(point.at("tt", 27, 1.2, schematic, tmp_path / "run"), spec, deck=deck)
