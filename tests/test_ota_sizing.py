import dataclasses
import itertools
import math
import re
from pathlib import Path

import pytest

from douse import spec as specification
from douse.budget.record import unit_capacitance
from douse.circuits import cells
from douse.circuits.netlist import CAP_SIDE, NetlistError
from douse.model import swing
from douse.ota import build, design, headroom, sizing
from douse.ota.errors import OtaError
from douse.ota.headroom import HeadroomError
from douse.spice.run import run

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
TEXT = SPEC.read_text()
NETLISTS = ROOT / "netlists"
MILLI = 1e-3
OTA_CELLS = ("dsm2_ota1", "dsm2_ota2", "dsm2_ota1_plain")


def block(text, start, stop):
    """text from the first start up to, not including, the next stop."""
    first = text.index(start)
    return text[first:text.index(stop, first)]


def record_line(role):
    """One device's line of [sizing.ota1.devices] as committed."""
    devices = block(TEXT, "[sizing.ota1.devices]", "\n\n")
    return next(line for line in devices.split("\n") if line.startswith(f"{role} = "))


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


@pytest.fixture(scope="module")
def sized(tables, spec):
    """ota1 sized, balanced and checked as design_ota does it, ahead of the ngspice step."""
    rules = design.rules(spec)
    common = build.vcm(spec)
    found = sizing.size(tables, design.targets(spec, "ota1"), design.choices(spec, "ota1"), rules)
    candidates = list(itertools.islice(sizing.candidates(tables, rules.finger, found.device("M5").width,
                                                         rules.least_width), build.M5_CANDIDATES))
    found = headroom.balance(tables, found, rules, common, candidates)
    return rules, found, headroom.check(tables, found, rules, common), common


def least(points):
    return min(points, key=lambda point: point.worst[1])


def at(points, corner, temp):
    return next(point for point in points if point.corner == corner and math.isclose(point.temp, temp))


# Headroom refusal

def test_margin_just_past_the_least_is_refused_with_device_point_and_shortfall(tables, sized):
    rules, ota, points, common = sized
    point = least(points)
    role, room = point.worst
    # The rule margin that leaves exactly zero at that device and point
    exact = rules.margin + room
    past = dataclasses.replace(rules, margin=exact + MILLI)
    with pytest.raises(HeadroomError) as caught:
        headroom.check(tables, ota, past, common)
    message = str(caught.value)
    print(f"least margin {room * 1e3:.2f} mV: {role} at {point.label}; refused with {past.margin:g} V: {message}")
    entry = f"{role} at {point.corner}, {point.temp:g} C"
    short = re.search(rf"{re.escape(entry)}, [^;]*? (\d+\.\d) mV short", message)
    assert short, message
    assert float(short[1]) == pytest.approx(1.0, abs=0.05)

    moved = headroom.operating(tables, ota, past, point.corner, point.temp, point.vdd, common)
    assert moved.nodes == pytest.approx(point.nodes, abs=1e-9)
    assert moved.devices[role].margin == pytest.approx(-MILLI, abs=1e-9)


def test_margin_just_inside_the_least_is_accepted(tables, sized):
    rules, ota, points, common = sized
    point = least(points)
    role, room = point.worst
    inside = dataclasses.replace(rules, margin=rules.margin + room - MILLI)
    found = headroom.check(tables, ota, inside, common)
    again = least(found)
    assert (again.corner, again.temp, again.worst[0]) == (point.corner, point.temp, role)
    assert again.worst[1] == pytest.approx(MILLI, abs=1e-9)
    for before, after in zip(points, found):
        assert after.nodes == pytest.approx(before.nodes, abs=1e-9)


# VCMI ceiling at a fast hot point

def test_vcmi_just_over_the_ceiling_at_fs_125_is_refused(tables, sized):
    rules, ota, points, common = sized
    assert ("fs", 125.0) in rules.fast_hot
    vcmi = at(points, "fs", 125.0).nodes["vcmi"]
    past = dataclasses.replace(rules, vcmi_max=vcmi - MILLI)
    with pytest.raises(HeadroomError) as caught:
        headroom.check(tables, ota, past, common)
    message = str(caught.value)
    print(f"VCMI at fs, 125 C {vcmi:.4f} V: {message}")
    assert re.search(r"VCMI at fs, 125 C, [\d.]+ V is [\d.]+ V, 1\.0 mV over", message), message
    # Every other VCMI lies more than a millivolt lower, and no device margin moved
    assert message.count("VCMI at") == 1
    assert "short" not in message


def test_vcmi_just_under_the_ceiling_at_fs_125_is_accepted(tables, sized):
    rules, ota, points, common = sized
    vcmi = at(points, "fs", 125.0).nodes["vcmi"]
    inside = dataclasses.replace(rules, vcmi_max=vcmi + MILLI)
    point = at(headroom.check(tables, ota, inside, common), "fs", 125.0)
    assert point.nodes["vcmi"] == pytest.approx(vcmi, abs=1e-12)
    assert point.window[1] == pytest.approx(vcmi + MILLI, abs=1e-12)
    assert headroom.slack(point, inside) == pytest.approx(MILLI, abs=1e-9)


# Least picks

def stand_in(margins, order, corner="tt", temp=27.0, vcmi=0.4):
    devices = {role: headroom.Bias(role, 0.5, 0.3, 0.0, 0.1, margins[role], 1e-6, *[0.0] * 7) for role in order}
    return headroom.Operating(corner, temp, 1.2, {"vcmi": vcmi}, devices, (0.2, 0.6), (0.1, 1.1), ())


@pytest.mark.parametrize("order", [("M1", "M3"), ("M3", "M1")])
def test_worst_and_slack_pick_the_least_in_either_order(spec, order):
    rules = design.rules(spec)
    margins = {"M1": 0.012, "M3": 0.031}
    point = stand_in(margins, order)
    assert point.worst == ("M1", 0.012)
    assert headroom.slack(point, rules) == pytest.approx(0.012)

    # Near the ceiling at a fast hot point, and near ground anywhere
    hot = stand_in(margins, order, "fs", 125.0, vcmi=rules.vcmi_max - 0.005)
    assert headroom.slack(hot, rules) == pytest.approx(0.005)
    assert headroom.slack(stand_in(margins, order, vcmi=0.004), rules) == pytest.approx(0.004)
    # The same VCMI at a point that is not fast and hot is held by the devices only
    assert headroom.slack(stand_in(margins, order, "tt", 125.0, vcmi=rules.vcmi_max - 0.005), rules) == \
        pytest.approx(0.012)


# Targets out of reach

def test_gm5_far_above_reach_names_the_gm_and_device(tables, spec, monkeypatch):
    # The search stops at 40 fingers instead of 400 to keep the run short. In weak inversion a 3 uA branch gives
    # I/(n UT), under 120 uS even at -40 C, so 500 uS stays out of reach at either count.
    monkeypatch.setattr(sizing, "MAX_FINGERS", 40)
    targets = dataclasses.replace(design.targets(spec, "ota1"), gm5=500e-6)
    with pytest.raises(OtaError, match=r"driver: a gm of 500 uS lies outside the tables' range for nfet_01v8_lvt "
                                       r"at L = 0.5 um") as caught:
        sizing.size(tables, targets, design.choices(spec, "ota1"), design.rules(spec))
    most = float(re.search(r"the most found is ([\d.]+) uS", str(caught.value))[1])
    assert most < 100


def test_gm_id_above_what_the_tail_reaches_is_refused(tables, edited):
    spec = edited(SPEC, 'tail = {device = "pfet_01v8_lvt", l = 2.0, gm_id = 10.0}',
                  'tail = {device = "pfet_01v8_lvt", l = 2.0, gm_id = 30.0}')
    with pytest.raises(OtaError, match=r"\[ota.ota1\] tail: gm/ID = 30 /V is above the largest that pfet_01v8_lvt "
                                       r"reaches at L = 2 um"):
        sizing.size(tables, design.targets(spec, "ota1"), design.choices(spec, "ota1"), design.rules(spec))


# Budget record and choices

ALLOCATION = block(TEXT, "# >>> generated by `make allocation`", "# >>> generated by `make sizing`")


@pytest.mark.parametrize("old, new, message", [
    (ALLOCATION, "", "no budget record ([allocation])"),
    ("gm1_us = 15.544\n", "", "[allocation.ota1] has no gm1_us"),
    ("gm1_us = 15.544", 'gm1_us = "15.544"', "[allocation.ota1] gm1_us must be a number, not '15.544'"),
    ("beta_hold = 0.95475", "beta_hold = 1.2", "beta_hold = 1.2 is a feedback factor and cannot exceed 1"),
    ("pair_drop = 0.25", "pair_drop = 0.25\nswing = 0.4", "[ota] has unknown keys swing"),
    ("finger_um = 4.0\n", "", "[ota] has no finger_um"),
    ("least_width_um = 1.0\n", "", "[ota] has no least_width_um"),
    ("least_width_um = 1.0", "least_width_um = 8.0", "the tables hold no finger width of 8 um or more"),
    ('budget = "int1"', 'budget = "int1"\nstages = 2', "[ota.ota1] has unknown keys stages"),
    ('gm_id = 20.0, body = "source"', 'gm_id = 20.0, body = "well"',
     "[ota.ota1] cascode_p body must be one of rail, source, not 'well'"),
    ('driver = {device = "nfet_01v8_lvt", l = 0.5}', 'driver = {device = "nfet_01v8", l = 0.5}',
     "[ota.ota1] driver device must be one of"),
], ids=["no allocation", "no gm1", "gm1 text", "beta_hold", "unknown top key", "no finger", "no least width",
        "least width over the tables", "unknown ota1 key", "body", "device"])
def test_missing_or_garbled_record_is_refused(tables, edited, tmp_path, old, new, message):
    spec = edited(SPEC, old, new)
    with pytest.raises(OtaError, match=re.escape(message)):
        build.design_ota(tables, spec, "ota1", tmp_path / "out")


# Netlists

def instances(text):
    return [line for line in text.split("\n") if line.startswith("X")]


def words(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


@pytest.fixture(scope="module")
def written(spec):
    return cells.netlists(spec)


def test_committed_netlists_are_what_the_writer_gives(written):
    assert set(OTA_CELLS) <= set(written)
    for name, text in written.items():
        assert (NETLISTS / f"{name}.spice").read_text() == text, name


def test_plain_twin_differs_only_in_name_and_cc_return(written):
    modified, plain = written["dsm2_ota1"].split("\n"), written["dsm2_ota1_plain"].split("\n")
    assert len(modified) == len(plain)
    returns = 0
    for ours, theirs in zip(modified, plain):
        if ours == theirs:
            continue
        if theirs.replace("dsm2_ota1_plain", "dsm2_ota1") == ours:
            continue
        first, second = ours.split(), theirs.split()
        assert first[0].startswith("XCC") and first[0] == second[0], (ours, theirs)
        side = first[0][3]
        assert (first[2], second[2]) == (f"y{side}", f"x{side}")
        assert first[:2] + first[3:] == second[:2] + second[3:]
        returns += 1
    squares = [line for line in instances(written["dsm2_ota1"]) if line.startswith("XCC")]
    assert squares and returns == len(squares)
    assert {line[3] for line in squares} == {"a", "b"}


def test_no_instance_carries_m(written):
    for name, text in written.items():
        for line in instances(text):
            assert not re.search(r"(^|\s)m\s*=", line, re.I), (name, line)


def test_cc_squares_lie_inside_the_kit_sides_and_make_the_budget_cc(written, spec):
    for name, cell in (("ota1", "dsm2_ota1"), ("ota2", "dsm2_ota2"), ("ota1", "dsm2_ota1_plain")):
        squares = [line for line in instances(written[cell]) if "cap_mim_m3_1" in line]
        assert squares, cell
        for line in squares:
            sides = words(line)
            assert CAP_SIDE[0] <= float(sides["W"]) <= CAP_SIDE[1], line
            assert CAP_SIDE[0] <= float(sides["L"]) <= CAP_SIDE[1], line
            assert float(sides["W"]) == float(sides["L"]), line
        wanted = spec.table["allocation"][name]["cc_pf"] * 1e-12
        for side in ("a", "b"):
            total = sum(unit_capacitance(float(words(line)["W"])) for line in squares if line.startswith(f"XCC{side}_"))
            print(f"{cell} side {side}: Cc {total * 1e12:.4f} pF against {wanted * 1e12:.4f} pF")
            assert total == pytest.approx(wanted, rel=0.005)


SIZING_OTA1 = block(TEXT, "[sizing.ota1]", "[sizing.ota2]")


@pytest.mark.parametrize("old, new, message", [
    (SIZING_OTA1, "", "no sizing record [sizing.ota1]"),
    (record_line("M3") + "\n", "", "[sizing.ota1] devices has no M3"),
    (record_line("M5"), re.sub(r"nf = \d+", "nf = 0", record_line("M5")),
     "[sizing.ota1] devices M5 nf must be a whole number of at least 1, not 0"),
    (record_line("M0"), record_line("M0").replace('body = "rail"', 'body = "well"'),
     "[sizing.ota1] devices M0 body must be rail or source, not 'well'"),
    (re.search(r"cc = \{[^\n]*\}\n", SIZING_OTA1)[0], "", "[sizing.ota1] has no cc"),
    (record_line("M6"), record_line("M6").replace("pfet_01v8_lvt", "nfet_01v8"),
     "[sizing.ota1] devices M6 device must be one of"),
], ids=["no record", "no M3", "nf 0", "body", "no cc", "device"])
def test_garbled_sizing_record_stops_the_netlist_writer(edited, old, new, message):
    spec = edited(SPEC, old, new)
    with pytest.raises(NetlistError, match=re.escape(message)):
        cells.netlists(spec)


# Sizing record

@pytest.mark.spice
def test_committed_sizing_record_is_what_a_fresh_build_writes(tmp_path):
    results, seconds = build.build(specification.load(SPEC), tmp_path, ROOT / "build" / "gmid")
    written = (tmp_path / "sizing.toml").read_text()
    print(f"build took {seconds:.1f} s")
    committed = build.committed_record(TEXT)
    assert committed is not None
    assert committed == written


def test_record_without_its_end_marker_is_refused(tmp_path):
    cut = TEXT.replace(build.END, "# end")
    with pytest.raises(OtaError, match="no end marker"):
        build.committed_record(cut)
    with pytest.raises(OtaError, match="no end marker"):
        build.replace_record(cut, build.committed_record(TEXT))

    spec, record = tmp_path / "dsm2.toml", tmp_path / "sizing.toml"
    spec.write_text(TEXT)
    record.write_text(build.committed_record(TEXT).replace(build.END, ""))
    with pytest.raises(OtaError, match="is not a whole sizing record"):
        build.refresh(spec, record)
    assert spec.read_text() == TEXT


# Targets and currents

def test_sizing_meets_every_gm_target_at_125_c(sized, spec):
    _, _, points, _ = sized
    targets = design.targets(spec, "ota1")
    hot = [point for point in points if math.isclose(point.temp, 125.0)]
    assert len(hot) == 5
    for point in hot:
        for role, wanted in (("M1", targets.gm1), ("M3", targets.gm3), ("M5", targets.gm5)):
            found = point.devices[role].gm
            print(f"{role} at {point.label}: gm {found * 1e6:.2f} uS against {wanted * 1e6:.2f} uS")
            assert found >= wanted, f"{role} at {point.label}: {found * 1e6:.2f} uS under {wanted * 1e6:.2f} uS"


@pytest.mark.parametrize("name", ["ota1", "ota2"])
def test_amplifier_devices_are_no_narrower_than_the_least_width(spec, tables, name):
    least = spec.table["ota"]["least_width_um"]
    assert min(tables.grid["widths"]) < least
    assert all(device["w"] >= least for device in spec.table["sizing"][name]["devices"].values())


def test_every_device_carries_its_budget_current(sized, spec):
    _, ota, points, _ = sized
    targets = design.targets(spec, "ota1")
    first, extra, second = targets.input_side, targets.extra_side, targets.second_side
    wanted = {"M0": 2 * first, "M1": first, "M2": first, "M3": first + extra, "M4": first + extra, "M7": extra,
              "M5": second, "M6": second}
    assert set(ota.devices) == set(wanted)
    for role, current in wanted.items():
        assert ota.device(role).current == pytest.approx(current, rel=1e-12), role
        for point in points:
            assert point.devices[role].current == pytest.approx(current, rel=1e-12), (role, point.label)


# Stack equivalence

@pytest.mark.spice
def test_m4_stack_reads_as_one_device_at_sixteen_times_the_current(tables, sized, written, tmp_path):
    rules, ota, points, _ = sized
    point = at(points, "tt", 27.0)
    device = ota.device("M4")
    assert device.series == 16
    drain = point.nodes["y"]
    predicted = headroom.bias(tables, device, "tt", 27.0, drain, 0.0, rules.margin).vgs

    # The drawn stack of one side with its drain held at y. A unity mirror of the drain current pulls on the gate
    # against a source of the M4 current, which acts as a diode connection with the drain moved to y.
    drawn = [line for line in instances(written["dsm2_ota1"]) if line.startswith("XM4a_")]
    assert len(drawn) == 16 * device.nf
    nodes = {"ya": "d", "VBN4": "g", "VSS": "0"}
    cards = []
    for line in drawn:
        fields = line.split()
        cards.append(" ".join([fields[0], *(nodes.get(net, net) for net in fields[1:5]), *fields[5:]]))
    deck = "\n".join(["M4 stack of dsm2_ota1 at its current", *cards, f"vd d 0 dc {drain:.6f}",
                      f"iref 0 g dc {device.current:.6e}", "fmirror g 0 vd -1",
                      ".control", "op", "print v(g)", "print i(vd)", "quit", ".endc"])
    found = run(deck, tmp_path / "stack", "tt", 27.0, point.vdd, want=("v(g)", "i(vd)"))
    measured = found["v(g)"]
    print(f"M4 stack at {device.current * 1e6:.4f} uA, drain {drain:.4f} V, tt, 27 C: gate-source voltage "
          f"{predicted:.4f} V from the tables, {measured:.4f} V from ngspice, {(measured - predicted) * 1e3:+.1f} mV")
    assert -found["i(vd)"] == pytest.approx(device.current, rel=1e-4)
    assert measured == pytest.approx(predicted, abs=10 * MILLI)


# Output range

def test_record_output_range_follows_m5_m6_and_the_swing_check_reads_it(sized, spec):
    rules, _, points, _ = sized
    rows = spec.table["sizing"]["ota1"]["points"]
    assert len(rows) == len(points)
    for point in points:
        row = next(row for row in rows if row["corner"] == point.corner and math.isclose(row["temp"], point.temp))
        low = point.devices["M5"].vdsat + rules.margin
        high = point.vdd - point.devices["M6"].vdsat - rules.margin
        assert point.output == pytest.approx((low, high), abs=1e-12)
        assert (row["out_low"], row["out_high"]) == pytest.approx((low, high), abs=1e-4), point.label

        reach = swing.output_range(spec, point.corner, point.temp)
        assert (reach.low, reach.high) == (row["out_low"], row["out_high"])
        assert reach.differential == pytest.approx(2 * min(high - reach.vcm, reach.vcm - low), abs=2e-4)


# Noise bandwidth of the closed loop, which sets the sampled white noise (second review of the OTA)

def test_noise_bandwidth_of_one_closed_loop_pole_is_pi_over_2_times_it():
    gain, pole_hz = 1e4, 100.0
    found = build.noise_bandwidth(lambda frequencies: gain / (1 + 1j * frequencies / pole_hz))
    assert found == pytest.approx(math.pi / 2 * pole_hz * (1 + gain), rel=5e-3)


def test_noise_bandwidth_agrees_with_the_budget_formula():
    from douse.budget.integrator import noise_bandwidth

    beta, unity, zero = 0.77, 2 * math.pi * 1.17e6, 2 * math.pi * 3.0e6
    upper = 4 * unity

    def loop(frequencies):
        s = 2j * math.pi * frequencies
        return beta * unity * (1 + s / zero) / (s * (1 + s / upper))

    pole = beta * unity / (1 + beta * unity / zero)
    assert build.noise_bandwidth(loop) == pytest.approx(noise_bandwidth(pole, zero, upper, beta, unity), rel=0.01)


@pytest.mark.parametrize("loop, words", [
    (lambda frequencies: 1e4 / (1 + 1j * frequencies / 100.0) * math.nan, "finite"),
    (lambda frequencies: 1e4 + 0 * frequencies, "not fallen off"),
    (lambda frequencies: [1.0, 2.0], "finite"),
])
def test_loop_without_a_noise_bandwidth_fails(loop, words):
    with pytest.raises(OtaError, match=words):
        build.noise_bandwidth(loop)


@pytest.mark.xfail(strict=True, reason="listed miss douse:ota:noise-bandwidth: the sized first OTA's closed loop has "
                                       "2.01 MHz to 2.04 MHz of noise bandwidth at 125 C against the 1.92 MHz booked")
def test_noise_bandwidth_at_125_c_is_within_the_allocation():
    spec = specification.load(SPEC)
    booked = spec.table["allocation"]["ota1"]["noise_bandwidth_mhz"]
    found = {(row["corner"], row["temp"]): row["noise_bandwidth_mhz"] for row in spec.table["sizing"]["ota1"]["points"]
             if row["temp"] == 125}
    print(f"booked {booked} MHz; the model at 125 C: {found}")
    assert len(found) == 5
    assert max(found.values()) <= booked
