import math
import time
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.benches import noise as bench
from douse.circuits.netlist import Mos, cards
from douse.model.integrator import BOLTZMANN
from douse.ota import noise
from douse.ota.errors import OtaError
from douse.ota.headroom import Bias, Operating
from douse.ota.sizing import Device
from douse.spice.run import body, execute, run

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
DECK = ROOT / "benches" / "ota_noise.sp"
NETLIST = ROOT / "build" / "netlists" / "dsm2_ota1.spice"
BAND = bench.BAND_HZ[1] - bench.BAND_HZ[0]


def sweep(start=1.0, stop=1e7, per_decade=50):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def printed(frequencies, densities):
    """A density table as ngspice prints it with nobreak set."""
    lines = ["Note: Simulation executed", "            Noise Spectral Density Curves", "-" * 80,
             "Index   frequency       inoise_spectrum", "-" * 80]
    lines += [f"{index}\t{frequency:.10e}\t{density:.10e}\t"
              for index, (frequency, density) in enumerate(zip(frequencies, densities))]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def knee(frequencies, white=40e-9, corner=1500.0):
    """Density of W + K/f with its corner (density squared twice W) at corner."""
    return np.sqrt(white ** 2 * (1 + corner / np.asarray(frequencies)))


# Integration

def test_flat_density_integrates_to_density_times_root_band():
    frequencies = sweep()
    found = bench.integrate(frequencies, np.full(frequencies.size, 50e-9))
    assert math.sqrt(found) == pytest.approx(50e-9 * math.sqrt(990.0), rel=1e-9)


@pytest.mark.parametrize("grid", [(1.0, 1e7, 50), (1.37, 2e6, 37)], ids=["on the edges", "between the edges"])
def test_one_over_f_density_integrates_to_its_closed_form(grid):
    frequencies = sweep(*grid)
    constant = 2e-12
    found = bench.integrate(frequencies, np.sqrt(constant / frequencies))
    assert found == pytest.approx(constant * math.log(100.0), rel=1e-3)


def test_band_edges_are_interpolated_as_a_power_of_f():
    # Three points straddling each edge, f^-2 in power: the trapezoid on the edge values alone
    frequencies = np.array([5.0, 20.0, 500.0, 2000.0])
    densities = 1 / frequencies
    found = bench.integrate(frequencies, densities)
    expected = np.trapezoid([1e-2, 1 / 400, 1 / 250000, 1e-6], [10.0, 20.0, 500.0, 1000.0])
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, stop, covered", [
    (10.0, 1e7, True), (10.0 * (1 + 1e-6), 1e7, False), (1.0, 1000.0, True), (1.0, 1000.0 * (1 - 1e-6), False),
])
def test_table_must_cover_the_band(start, stop, covered):
    frequencies = np.geomspace(start, stop, 200)
    densities = np.full(frequencies.size, 50e-9)
    if covered:
        bench.integrate(frequencies, densities)
    else:
        with pytest.raises(bench.NoiseError, match="does not cover the band"):
            bench.integrate(frequencies, densities)


# White floor and corner

def test_corner_of_a_known_white_plus_one_over_f_is_found():
    frequencies = sweep()
    densities = knee(frequencies)
    white = bench.floor(frequencies, densities)
    assert white == pytest.approx(40e-9, rel=2e-3)
    assert bench.corner(frequencies, densities, white) == pytest.approx(1500.0, rel=1e-2)


def test_figures_of_a_printed_table():
    frequencies = sweep()
    densities = knee(frequencies)
    found = bench.figures(printed(frequencies, densities))
    expected = 40e-9 ** 2 * (BAND + 1500.0 * math.log(100.0))
    assert found["vn_uv"] == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-3)
    assert found["white_nv_rthz"] == pytest.approx(40.0, rel=2e-3)
    assert found["flicker_corner_hz"] == pytest.approx(1500.0, rel=1e-2)


@pytest.mark.parametrize("low, high", [(2e4, 5e5), (5e5, 2e4)])
def test_floor_takes_the_least_density_in_both_orders(low, high):
    frequencies = sweep()
    densities = np.full(frequencies.size, 60e-9)
    densities[np.argmin(abs(frequencies - low))] = 45e-9
    densities[np.argmin(abs(frequencies - high))] = 50e-9
    assert bench.floor(frequencies, densities) == pytest.approx(45e-9)


def test_floor_ignores_points_just_outside_its_span():
    frequencies = np.array([1.0, 9.99e3, 1e4, 1e5, 1e6, 1.001e6, 1e7])
    densities = np.array([1e-6, 10e-9, 50e-9, 45e-9, 48e-9, 10e-9, 10e-9])
    assert bench.floor(frequencies, densities) == pytest.approx(45e-9)


def test_floor_span_must_be_covered():
    frequencies = np.geomspace(1.0, 0.999e6, 300)
    with pytest.raises(bench.NoiseError, match="floor's span"):
        bench.floor(frequencies, knee(frequencies))


def test_density_without_a_corner_in_the_sweep_fails():
    frequencies = sweep()
    flat = np.full(frequencies.size, 40e-9)
    with pytest.raises(bench.NoiseError, match="no flicker corner"):
        bench.corner(frequencies, flat, 40e-9)
    # Starting just past twice the floor does find one
    just = flat.copy()
    just[0] = 40e-9 * math.sqrt(2) * (1 + 1e-6)
    assert bench.corner(frequencies, just, 40e-9) == pytest.approx(frequencies[0], rel=1e-3)
    with pytest.raises(bench.NoiseError, match="stays above"):
        bench.corner(frequencies, knee(frequencies), 1e-9)
    with pytest.raises(bench.NoiseError, match="no flicker corner"):
        bench.figures(printed(frequencies, flat))


# Reading the table

def test_table_is_read_back():
    frequencies = sweep()
    found, densities = bench.table(printed(frequencies, knee(frequencies)))
    assert np.allclose(found, frequencies, rtol=1e-9)
    assert np.allclose(densities, knee(frequencies), rtol=1e-9)


@pytest.mark.parametrize("start, stop", [(10.0 * (1 + 1e-6), 1e7), (1.0, 999.0)], ids=["starts above", "stops short"])
def test_printed_table_short_of_the_band_fails(start, stop):
    frequencies = np.geomspace(start, stop, 300)
    with pytest.raises(bench.NoiseError, match="does not cover"):
        bench.figures(printed(frequencies, knee(frequencies)))


@pytest.mark.parametrize("row, words", [
    ("57\t1.2e+01\tabc", "unreadable row"),
    ("57\t1.2e+01", "unreadable row"),
    ("57\t1.2e+01\t3e-08\t4e-08", "unreadable row"),
    ("58\t1.2e+01\t3e-08", "jumps"),
    ("57\t1.2e+01\t-3e-08", "holds"),
    ("57\t1.2e+01\tnan", "holds"),
    ("x57\t1.2e+01\t3e-08", "carries on"),
    ("", "carries on"),
])
def test_garbled_line_fails(row, words):
    frequencies = sweep()
    lines = printed(frequencies, knee(frequencies)).split("\n")
    position = lines.index(next(line for line in lines if line.startswith("57\t")))
    lines[position] = row
    with pytest.raises(bench.NoiseError, match=words):
        bench.figures("\n".join(lines))


def test_missing_or_repeated_table_fails():
    text = printed(sweep(), knee(sweep()))
    with pytest.raises(bench.NoiseError, match="0 tables"):
        bench.figures(text.replace("inoise_spectrum", "onoise_spectrum"))
    with pytest.raises(bench.NoiseError, match="2 tables"):
        bench.figures(text + text)
    with pytest.raises(bench.NoiseError, match="0 tables"):
        bench.figures("")


def test_command_line_prints_figures_and_fails_on_a_missing_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(printed(sweep(), knee(sweep())))
    assert bench.main([str(path)]) == 0
    assert "flicker_corner_hz = " in capsys.readouterr().out
    assert bench.main([str(tmp_path / "none.log")]) == 1


# Hand sum

class Tables:
    """Fixed per-finger figures at any bias, recording what was asked."""

    grid = {"vds": [0.0, 1.26]}

    def __init__(self, figures):
        self.figures = figures
        self.asked = []

    def bias(self, device, corner, temp, w, l, current, vds, vsb=0.0, noise=False):
        self.asked.append({"device": device, "w": w, "l": l, "current": current, "vds": vds, "vsb": vsb,
                           "noise": noise})
        return dict(self.figures[device])


def bias(role, gm, vsb=0.0):
    return Bias(role, 0.5, 0.3, vsb, 0.1, 0.1, 1e-6, gm, 1e-9, 0.0, 1e-15, 1e-15, 1e-16, 1e-16)


def test_hand_sum_of_a_made_up_device_set_gives_its_closed_form():
    # Per finger: white 1e-26, 2e-26 and 3e-26 A2/Hz, flicker falling as 1/f (M1) and 1/f^0.8 (M4 and M7)
    figures = {"pfet_01v8_lvt": {"gm": 2e-6, "sid_white": 1e-26, "sid_flicker_10": 1e-22, "sid_flicker_1k": 1e-24},
               "nfet_01v8_lvt": {"gm": 4e-6, "sid_white": 2e-26, "sid_flicker_10": 4e-22,
                                 "sid_flicker_1k": 4e-22 / 100 ** 0.8}}
    tables = Tables(figures)
    devices = {"M1": Device("M1", "pfet_01v8_lvt", 4.0, 1.0, 8, 1e-6, 1, "rail"),
               "M4": Device("M4", "nfet_01v8_lvt", 4.0, 4.0, 2, 1.5e-6, 4, "rail"),
               "M7": Device("M7", "nfet_01v8_lvt", 2.0, 4.0, 3, 0.5e-6, 2, "rail")}
    # M1's body sits at the rail, so its gm differs from the look-up at vsb = 0 (8 fingers of 2 uS)
    gm1 = 15e-6
    operating = Operating("tt", 27.0, 1.2, {}, {"M1": bias("M1", gm1, vsb=0.4), "M4": bias("M4", 2e-6),
                                                "M7": bias("M7", 6e-6)}, (0, 1), (0, 1), ())
    found = noise.total(tables, devices, operating)

    def power(at_10, alpha):
        return at_10 * 10 ** alpha * (1000 ** (1 - alpha) - 10 ** (1 - alpha)) / (1 - alpha) if alpha != 1 \
            else at_10 * 10 * math.log(100)

    scale = (gm1 / 16e-6) ** 2
    white = {"M1": 8 * 1e-26 * scale, "M4": 2 / 4 * 2e-26, "M7": 3 / 2 * 2e-26}
    flicker = {"M1": 8 * power(1e-22, 1.0) * scale, "M4": 2 / 64 * power(4e-22, 0.8),
               "M7": 3 / 8 * power(4e-22, 0.8)}
    for role in noise.ROLES:
        assert found.parts[role].white == pytest.approx(2 * white[role] / gm1 ** 2, rel=1e-9)
        assert found.parts[role].flicker == pytest.approx(2 * flicker[role] / gm1 ** 2, rel=1e-9)
    expected = 2 * (sum(white.values()) * BAND + sum(flicker.values())) / gm1 ** 2
    assert found.in_band == pytest.approx(expected, rel=1e-9)
    assert found.vn_uv == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-9)

    # A stack is read as one finger at N times its current, every device with its body at its source
    assert [ask["current"] for ask in tables.asked] == pytest.approx([1e-6 / 8, 4 * 1.5e-6 / 2, 2 * 0.5e-6 / 3])
    assert all(ask["vsb"] == 0.0 and ask["noise"] for ask in tables.asked)


def test_hand_sum_without_m7_leaves_it_out_and_without_m4_fails():
    figures = {"pfet_01v8_lvt": {"gm": 2e-6, "sid_white": 1e-26, "sid_flicker_10": 1e-22, "sid_flicker_1k": 1e-24}}
    devices = {"M1": Device("M1", "pfet_01v8_lvt", 4.0, 1.0, 1, 1e-6),
               "M4": Device("M4", "pfet_01v8_lvt", 4.0, 4.0, 1, 1e-6)}
    operating = Operating("tt", 27.0, 1.2, {}, {"M1": bias("M1", 2e-6), "M4": bias("M4", 2e-6)}, (0, 1), (0, 1), ())
    assert set(noise.total(Tables(figures), devices, operating).parts) == {"M1", "M4"}
    del devices["M4"]
    with pytest.raises(OtaError, match="needs M4"):
        noise.total(Tables(figures), devices, operating)


@pytest.mark.parametrize("value", [0.0, -1e-26, math.nan, math.inf])
def test_hand_sum_refuses_a_density_that_is_not_positive(value):
    with pytest.raises(OtaError, match="M4 white density"):
        noise.referred("M4", value, 1e-22, 1e-24, 1e-6)


def test_hand_sum_on_the_tables_at_tt(tables):
    found = noise.point(tables, specification.load(SPEC), "tt", 27.0, 1.2)
    print(f"hand sum at tt, 27 C: {found.vn_uv:.3f} uVrms, white {math.sqrt(found.white) * 1e9:.1f} nV/sqrt(Hz), "
          + ", ".join(f"{role} {part.in_band:.3g} V2" for role, part in found.parts.items()))
    assert set(found.parts) == set(noise.ROLES)
    assert all(part.flicker > 0 and part.white > 0 for part in found.parts.values())


@pytest.mark.parametrize("old, new, words", [
    ('M5 = {device = "nfet_01v8_lvt"', 'M9 = {device = "nfet_01v8_lvt"', "has no M5"),
    ('nf = 32, series = 1', 'nf = 0, series = 1', "nf must be a whole number"),
    ('l = 4, nf = 5, series = 16', 'l = 4, nf = 5, series = 1.5', "series must be a whole number"),
    ('current_ua = 0.93908, body = "rail"', 'current_ua = -0.93908, body = "rail"', "current_ua must be a positive"),
    ('current_ua = 1.8782, body = "rail"', 'current_ua = 1.8782, body = "well"', "body must be one of"),
])
def test_garbled_sizing_record_fails(edited, old, new, words):
    with pytest.raises(OtaError, match=words):
        noise.devices(edited(SPEC, old, new))


# Budget record and agreement

def record(white=64.0, flicker=1.7e-11, thermal=5.8e-12, band=1000.0):
    table = {"modulator": {"band_hz": band},
             "allocation": {"ota1": {"white_nv_rthz": white, "flicker_v2": flicker},
                            "noise_v2": {"ota1_thermal_in_band": thermal}}}
    return specification.Spec(Path("made-up.toml"), table)


def test_booked_noise_is_referred_back_to_the_ota_input():
    found = noise.booked(record())
    spread = 5.8e-12 / (64e-9 ** 2 * 1000.0)
    assert found["spread_squared"] == pytest.approx(spread)
    assert found["white"] == pytest.approx(64e-9 ** 2 * BAND)
    assert found["flicker"] == pytest.approx(1.7e-11 / spread)


def test_booked_noise_with_a_missing_or_impossible_figure_fails():
    with pytest.raises(OtaError, match="flicker_v2"):
        noise.booked(record(flicker=None))
    with pytest.raises(OtaError, match="cannot lie below 1"):
        noise.booked(record(thermal=0.99 * 64e-9 ** 2 * 1000.0))
    noise.booked(record(thermal=64e-9 ** 2 * 1000.0))


@pytest.mark.parametrize("simulated, agreed", [
    (1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False),
    (math.sqrt(2), False), (1 / math.sqrt(2), False), (2.0, False), (0.5, False),
])
def test_agreement_is_a_ratio_either_way(simulated, agreed):
    assert noise.agrees(1.0, simulated) is agreed
    assert noise.agrees(simulated, 1.0) is agreed


def test_agreement_refuses_a_figure_that_is_not_positive():
    with pytest.raises(OtaError):
        noise.agrees(1.0, 0.0)
    with pytest.raises(OtaError):
        noise.agrees(math.nan, 1.0)


# ngspice

@pytest.mark.spice
def test_resistor_with_noisy_zero_adds_no_noise(tmp_path):
    # 1 kohm to the source with noisy=0 above 1 kohm to ground: only the lower resistor's noise, halved, is left
    deck = "\n".join(["noisy=0 on a resistor", "v1 in 0 dc 0 ac 1", "r1 in out 1k noisy=0", "r2 out 0 1k",
                      ".control", "noise v(out) v1 lin 2 1k 2k", "setplot noise1", "print onoise_spectrum",
                      ".endc", ".end"])
    text = execute(deck, tmp_path)
    frequencies, densities = bench.table(text.replace("onoise_spectrum", "inoise_spectrum"))
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1000.0) / 2
    assert densities == pytest.approx([expected, expected], rel=1e-4)


def parameters(spec, corner="tt", temp=27.0, vdd=1.2):
    """The point's values as the runner writes them, VCMI and the cascode gates from the sizing record's row."""
    rows = [row for row in spec.table["sizing"]["ota1"]["points"] if row.get("corner") == corner
            and math.isclose(row.get("temp", math.nan), temp) and math.isclose(row.get("vdd", math.nan), vdd)]
    if len(rows) != 1:
        pytest.fail(f"the sizing record has {len(rows)} rows at {corner}, {temp:g} C, {vdd:g} V, not one")
    if missing := [key for key in ("vcmi", "vbp2", "vbn3") if key not in rows[0]]:
        pytest.fail(f"the sizing record's row at {corner}, {temp:g} C has no {', '.join(missing)}")
    row = rows[0]
    allocation = spec.table["allocation"]
    unit = allocation["capacitors"]["unit_ff"] * 1e-15
    return [f".param vcmi={row['vcmi']:.6g} vcm={spec.table['levels']['vcm']:.6g}",
            f".param vbp2={row['vbp2']:.6g} vbn3={row['vbn3']:.6g}",
            f".param cs1={allocation['capacitors']['cs1'] * unit:.6g} ci1={allocation['capacitors']['ci1'] * unit:.6g}",
            f".param cload={allocation['ota1']['load_integrate_pf'] * 1e-12:.6g}"]


def replicas(spec):
    """Diode-connected copies of M0, M4, M6, M7 and M5, each fed by an ideal source at its own current."""
    devices = spec.table["sizing"]["ota1"]["devices"]
    lines = []
    for role, node in (("M0", "vbp0"), ("M4", "vbn4"), ("M6", "vbp6"), ("M7", "vbp7"), ("M5", "vo1")):
        entry = devices[role]
        rail = "vdd" if entry["device"].startswith("pfet") else "0"
        nodes = [node] + [f"{node}_{index}" for index in range(1, entry["series"])] + [rail]
        for index in range(entry["series"]):
            lines += cards(Mos(f"R{role}_{index + 1}", entry["device"], nodes[index], node, nodes[index + 1], rail,
                               entry["w"], entry["l"], entry["nf"]))
        current = entry["current_ua"] * 1e-6
        lines.append(f"I{role} {node} 0 {current:.6g}" if rail == "vdd" else f"I{role} vdd {node} {current:.6g}")
    return lines


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no cell netlist at {NETLIST}; write it with make netlists")
    spec = specification.load(SPEC)
    title, cards = body(DECK)
    text = "\n".join([title, *parameters(spec), *replicas(spec), *cards])
    folder = tmp_path_factory.mktemp("ota_noise")
    started = time.monotonic()
    found = run(text, folder, "tt", 27, 1.2, netlists=[NETLIST], want=["o1_cm_mv", "out_cm_mv"], timeout=120)
    seconds = time.monotonic() - started
    figures = bench.figures((folder / "run.log").read_text())
    print(f"ota_noise at tt, 27 C in {seconds:.2f} s: " + ", ".join(f"{key} {value:.4g}" for key, value in
                                                                   figures.items()))
    return spec, found, figures


@pytest.mark.spice
def test_bench_sits_at_its_operating_point(simulated):
    _, found, _ = simulated
    assert abs(found["o1_cm_mv"]) < 5 and abs(found["out_cm_mv"]) < 5


@pytest.mark.spice
def test_bench_agrees_with_the_hand_sum(simulated, tables):
    spec, _, figures = simulated
    hand = noise.point(tables, spec, "tt", 27.0, 1.2)
    print(f"bench {figures['vn_uv']:.3f} uVrms against the hand sum's {hand.vn_uv:.3f} uVrms, ratio "
          f"{figures['vn_uv'] / hand.vn_uv:.3f}")
    assert noise.agrees(hand.vn_uv, figures["vn_uv"])


@pytest.mark.spice
def test_bench_agrees_with_the_budget(simulated):
    spec, _, figures = simulated
    booked = noise.booked(spec)
    predicted = math.sqrt(booked["white"] + booked["flicker"]) * 1e6
    print(f"bench {figures['vn_uv']:.3f} uVrms against the budget's {predicted:.3f} uVrms at the OTA input, ratio "
          f"{figures['vn_uv'] / predicted:.3f}")
    assert noise.agrees(predicted, figures["vn_uv"])
