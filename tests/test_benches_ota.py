import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from douse import spec as specification
from douse.benches import ota, point
from douse.benches.__main__ import capacitors, main
from douse.benches.point import BenchError
from douse.circuits import cells
from douse.spice.run import SpiceError, header, values

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
FIRST_FEEDBACK = ROOT / "tests" / "faults" / "ota2_first_feedback.patch"
PERIOD = 1 / 256e3

# Most the start-up's nodes may differ from the continuous-time loops' at tt, 27 C, V
SAME_NODES_V = 5e-3


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


@pytest.fixture(scope="module")
def netlists(spec, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    written = cells.netlists(spec)
    for name in ("dsm2_ota1", "dsm2_ota1_plain", "dsm2_ota2"):
        (folder / f"{name}.spice").write_text(written[name])
    return folder


# Pole pairs

def pz_print(pair, dominant=-1.2e2):
    """A .pz print with a dominant pole, one complex pair, a far pole and a common-mode pole met by a zero."""
    return "\n".join([
        "No. of Data Rows : 1",
        f"pole(1) = {dominant:.10e},0.0000000000e+00",
        f"pole(2) = {pair.real:.10e},{pair.imag:.10e}",
        f"pole(3) = {pair.real:.10e},{-pair.imag:.10e}",
        "pole(4) = -9.0000000000e+08,0.0000000000e+00",
        "pole(5) = -3.0000000000e+06,0.0000000000e+00",
        "zero(1) = -3.0000000000e+06,0.0000000000e+00",
        "zero(2) = 8.0000000000e+08,0.0000000000e+00", ""])


LOW = complex(-4e7, 9e7)
HIGH = complex(-3e7, 1.6e8)


def test_pair_is_read_from_a_pz_print():
    pair = ota.pair_of(pz_print(HIGH))
    assert pair.complex and pair.natural_hz == pytest.approx(abs(HIGH) / (2 * math.pi), rel=1e-9)


@pytest.mark.parametrize("modified, plain, higher", [(HIGH, LOW, 1), (LOW, HIGH, 0)])
def test_higher_pair_is_named_in_both_orders(modified, plain, higher):
    figures = ota.pair_figures(ota.pair_of(pz_print(modified)), ota.pair_of(pz_print(plain)))
    assert figures["modified_higher"] == higher
    assert figures["pair_mhz"] == pytest.approx(abs(modified) / (2 * math.pi) / 1e6, rel=1e-9)
    assert figures["plain_pair_mhz"] == pytest.approx(abs(plain) / (2 * math.pi) / 1e6, rel=1e-9)
    assert figures["pair_ratio"] == pytest.approx(abs(modified) / abs(plain), rel=1e-9)


def test_equal_pairs_are_not_higher():
    pair = ota.pair_of(pz_print(LOW))
    assert ota.pair_figures(pair, pair)["modified_higher"] == 0


GAVE_UP = "Warning: Pole-zero iteration limit reached; giving up after 724 trials\n"


@pytest.mark.parametrize("text, error", [
    ("pole(1) = -1.2e+02,0.0\npole(2) = -4.0e+07,0.0\npole(3) = -5.0e+07,0.0\npole(4) = -9.0e+08,0.0\n", BenchError),
    ("pole(1) = -1.2e+02,0.0\npole(2) = -9.0e+08,0.0\n", SpiceError),
    (pz_print(LOW) + GAVE_UP, SpiceError),
    (pz_print(LOW).replace("pole(2) = -4.0000000000e+07", "pole(2) = -4.0000000000e+07j"), SpiceError),
    (pz_print(complex(-4e7, 1e8)), SpiceError),
    ("", SpiceError),
], ids=["real_pair_only", "two_poles", "iteration_limit", "garbled", "starting_guess", "empty"])
def test_missing_pair_or_failed_pz_fails(text, error):
    assert text != pz_print(LOW)
    with pytest.raises(error):
        ota.pair_of(text)


# Open-loop response

FREQUENCIES = np.logspace(-1, 9, 1001)


def printed(frequencies, response):
    """ngspice's print of the real and the imaginary part, each broken into two pages."""
    text = ["op printout", "v(o1p) = 5.287e-01"]
    for name, part in (("gain_re", response.real), ("gain_im", response.imag)):
        rows = [f"{index}\t{frequency:.10e}\t{value:.10e}\t" for index, (frequency, value)
                in enumerate(zip(frequencies, part))]
        furniture = ["\f", f"Index   frequency       {name}", "-" * 80]
        page = len(rows) // 2
        text += [*furniture, *rows[:page], *furniture, *rows[page:], ""]
    return "\n".join(text)


def two_poles(frequencies, gain=1000.0, first_hz=1e3, second_hz=2e6):
    s = 1j * np.asarray(frequencies)
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_known_response_gives_its_gain_unity_and_margin():
    figures = ota.ac_figures(printed(FREQUENCIES, two_poles(FREQUENCIES)))
    crossing = brentq(lambda f: abs(two_poles(f)) - 1, 1e5, 1e7)
    margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 2e6))
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_poles(0.1))), abs=1e-6)
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)


def peaking(margins):
    """A response that falls through unity, rises above it and falls again, with these phase margins (deg) at
    its three crossings (10^5.667, 10^6.667 and 10^7.1 Hz)."""
    logs = np.log10(FREQUENCIES)
    decibels = np.interp(logs, [-1, 5, 6, 7, 7.5, 9], [60, 20, -10, 5, -20, -60])
    places = [5 + 2 / 3, 6 + 2 / 3, 7.1]
    phase = np.interp(logs, [-1, 4, places[0] - 0.2, places[0] + 0.2, places[1] - 0.2, places[1] + 0.2,
                             places[2] - 0.05, places[2] + 0.05, 9],
                      [0, -90, *[margin - 180 for margin in margins for _ in (0, 1)], -200])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(80, 30, 60), (30, 80, 60), (60, 80, 30)])
def test_least_margin_over_every_crossing_is_taken(margins):
    figures = ota.ac_figures(printed(FREQUENCIES, peaking(margins)))
    assert figures["pm_deg"] == pytest.approx(30, abs=1e-6)
    assert figures["ugf_mhz"] == pytest.approx(10 ** (5 + 2 / 3) / 1e6, rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\n3\t", "\n3\tgarbled\t", 1),
    lambda text: text.replace("gain_im", "gain_phase"),
    lambda text: text.replace("\n7\t", "\n8\t", 1),
    lambda text: "",
], ids=["garbled_row", "no_imaginary_table", "skipped_row", "empty"])
def test_unreadable_response_fails(edit):
    text = printed(FREQUENCIES, two_poles(FREQUENCIES))
    assert edit(text) != text
    with pytest.raises((BenchError, SpiceError)):
        ota.ac_figures(edit(text))


@pytest.mark.parametrize("response", [two_poles(FREQUENCIES, gain=0.5), two_poles(FREQUENCIES, second_hz=1e12) * 1e6],
                         ids=["starts_below_unity", "never_crosses"])
def test_response_without_a_unity_crossing_fails(response):
    with pytest.raises(BenchError):
        ota.ac_figures(printed(FREQUENCIES, response))


def test_common_modes_are_read_against_their_targets():
    nodes = {"o1p": 0.531, "o1n": 0.529, "vo1": 0.5287, "outp": 0.61, "outn": 0.588, "vcm": 0.6}
    assert ota.common_modes(nodes) == pytest.approx({"o1_cm_mv": 1.3, "out_cm_mv": -1.0})


# Start-up

def startup(out_last, o1_last, out_from=5, o1_from=5, periods=20, per_period=200):
    """A start-up record: both common modes 0.5 V off until their period, then 5 mV, and out_last and -o1_last
    over the last tenth of the last period, where its second phase ends."""
    time = np.linspace(0, periods * PERIOD, periods * per_period + 1)
    out_cm = np.where(time < out_from * PERIOD, 0.5, 0.005)
    o1_cm = np.where(time < o1_from * PERIOD, -0.5, -0.005)
    tail = time > (periods - 0.1) * PERIOD
    out_cm[tail], o1_cm[tail] = out_last, -o1_last
    return ota.Startup(time, out_cm, o1_cm, {})


@pytest.mark.parametrize("error, settled", [(0.01999, True), (0.02001, False)])
@pytest.mark.parametrize("side", ["out", "o1"])
def test_start_up_just_inside_and_just_past_20_mv(error, settled, side):
    record = startup(error, 0.01) if side == "out" else startup(0.01, error)
    figures = ota.startup_figures(record, PERIOD, 20)
    assert figures[f"{side}_cm_error_mv"] == pytest.approx(error * 1e3, rel=1e-9)
    assert figures[f"{'o1' if side == 'out' else 'out'}_cm_error_mv"] == pytest.approx(10, rel=1e-9)
    if settled:
        assert figures["settle_periods"] == pytest.approx(5.5, abs=0.01)
    else:
        assert figures["settle_periods"] > 20


@pytest.mark.parametrize("out_from, o1_from", [(5, 8), (8, 5)])
def test_settling_waits_for_the_later_common_mode(out_from, o1_from):
    figures = ota.startup_figures(startup(0.01, 0.01, out_from, o1_from), PERIOD, 20)
    assert figures["settle_periods"] == pytest.approx(8.5, abs=0.01)


def test_spike_after_a_switch_edge_is_printed_and_not_judged():
    record = startup(0.01, 0.01)
    spike = np.abs(record.time - (19.5 + 0.01) * PERIOD) < 0.005 * PERIOD
    record.o1_cm[spike] = 0.1
    figures = ota.startup_figures(record, PERIOD, 20)
    assert figures["o1_cm_error_mv"] == pytest.approx(10) and figures["o1_cm_peak_mv"] == pytest.approx(100)
    assert figures["settle_periods"] == pytest.approx(5.5, abs=0.01)


def test_phase_ends_fall_just_before_each_edge():
    ends = ota.phase_ends(PERIOD, 2)
    assert ends == pytest.approx(np.array([0.5, 1, 1.5, 2]) * PERIOD - ota.SAMPLE_BEFORE_END)


def write_raw(path, names, columns):
    lines = ["Title: stand-in start-up", "Date: Thu Jan  1 00:00:00 1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(columns[0])):
        lines.append(f" {row}\t{columns[0][row]:.17g}")
        lines += [f"\t{column[row]:.17g}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


NAMES = ["time", "out_cm", "o1_cm", "v(o1p)", "v(o1n)", "v(outp)", "v(outn)"]


def raw_columns(periods=20):
    time = np.linspace(0, periods * PERIOD, periods * 50 + 1)
    return [time, 0.002 + 0 * time, -0.003 + 0 * time, 0.527 + 0 * time, 0.529 + 0 * time, 0.601 + 0 * time,
            0.603 + 0 * time]


def test_start_up_record_is_read_with_its_nodes(tmp_path):
    write_raw(tmp_path / "startup.raw", NAMES, raw_columns())
    record = ota.startup_record(tmp_path / "startup.raw", PERIOD, 20)
    assert record.nodes == pytest.approx({"o1p": 0.527, "o1n": 0.529, "outp": 0.601, "outn": 0.603})
    figures = ota.startup_figures(record, PERIOD, 20)
    assert figures == pytest.approx({"out_cm_error_mv": 2, "o1_cm_error_mv": 3, "out_cm_peak_mv": 2,
                                     "o1_cm_peak_mv": 3, "settle_periods": 0})


def _nan(columns):
    columns[2][7] = math.nan
    return columns


@pytest.mark.parametrize("write", [
    lambda path: None,
    lambda path: path.write_text("Title: stand-in\nNo. Variables: 7\nVariables:\n"),
    lambda path: write_raw(path, NAMES[:2] + NAMES[3:], raw_columns()[:2] + raw_columns()[3:]),
    lambda path: write_raw(path, NAMES, _nan(raw_columns())),
    lambda path: write_raw(path, NAMES, raw_columns(periods=19)),
], ids=["missing", "garbled", "no_o1_cm", "not_finite", "short_run"])
def test_missing_or_garbled_start_up_record_fails(tmp_path, write):
    write(tmp_path / "startup.raw")
    with pytest.raises(BenchError):
        ota.startup_record(tmp_path / "startup.raw", PERIOD, 20)


# Point and records

def environment(tmp_path, netlist, temp=27, vdd=1.2, header_temp=27, header_vdd=1.2):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.option seed=1\n.temp {header_temp}\n.param vdd={header_vdd}\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}


def test_point_is_read_from_signoff(tmp_path, netlists):
    found = point.from_environment(environment(tmp_path, netlists / "dsm2_ota1.spice"))
    assert (found.process, found.temp, found.vdd) == ("tt", 27.0, 1.2)
    assert ".temp 27" in found.header and found.folder == (tmp_path / "run").resolve()


@pytest.mark.parametrize("change", [
    {"header_temp": 125}, {"header_vdd": 1.14}, {"temp": "hot"},
], ids=["other_temperature", "other_supply", "garbled_temperature"])
def test_header_that_disagrees_with_the_point_fails(tmp_path, netlists, change):
    with pytest.raises(BenchError):
        point.from_environment(environment(tmp_path, netlists / "dsm2_ota1.spice", **change))


@pytest.mark.parametrize("name", point.ENVIRONMENT)
def test_missing_signoff_variable_fails(tmp_path, netlists, name):
    told = environment(tmp_path, netlists / "dsm2_ota1.spice")
    del told[name]
    with pytest.raises(BenchError, match=name):
        point.from_environment(told)


def test_header_without_temperature_fails(tmp_path, netlists):
    told = environment(tmp_path, netlists / "dsm2_ota1.spice")
    Path(told["SIGNOFF_HEADER"]).write_text(".param vdd=1.2\n")
    with pytest.raises(BenchError, match=".temp"):
        point.from_environment(told)


def test_setup_reads_the_row_of_the_point(spec):
    found = point.setup(spec, "ss", 125, 1.14)
    row = next(entry for entry in spec.table["sizing"]["ota1"]["points"]
               if entry["corner"] == "ss" and entry["temp"] == 125)
    assert (found.vcmi, found.vbp2, found.vbn3) == (row["vcmi"], row["vbp2"], row["vbn3"])
    assert found.load == pytest.approx(spec.table["allocation"]["ota1"]["load_integrate_pf"] * 1e-12, rel=1e-12)
    assert found.fs == spec.table["modulator"]["fs_hz"]


@pytest.mark.parametrize("old, new, where", [
    ("vbp2 = 0.27241\n", "", ("tt", -40, 1.2)),
    ("vbn3 = 0.89235", "vbn3 = -0.89235", ("tt", -40, 1.2)),
    ('corner = "tt"\ntemp = 27', 'corner = "tt"\ntemp = 28', ("tt", 27, 1.2)),
], ids=["no_vbp2", "negative_vbn3", "no_row"])
def test_setup_without_its_row_or_value_fails(edited, old, new, where):
    with pytest.raises(BenchError):
        point.setup(edited(SPEC, old, new), *where)


def test_replica_of_a_stack_is_diode_connected_and_fed_from_ground(spec):
    m7 = point.setup(spec, "tt", 27, 1.2).devices["M7"]
    lines = point.replica(m7, "vbp7")
    assert lines[0].startswith("Xvbp7_replica_1 vbp7 vbp7 vbp7_replica_1 vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 "
                               "ad=1.14 as=1.14 pd=8.57 ps=8.57")
    assert lines[m7.series - 1].startswith(f"Xvbp7_replica_{m7.series} vbp7_replica_{m7.series - 1} vbp7 vdd vdd ")
    assert lines[-1] == f"Ivbp7_replica vbp7 0 {m7.current:.6g}"
    assert point.replica(point.setup(spec, "tt", 27, 1.2).devices["M5"], "vo1")[-1].startswith("Ivo1_replica vdd vo1 ")


def test_plain_run_places_the_plain_cell(spec, netlists, tmp_path):
    here = point.at("tt", 27, 1.2, netlists / "dsm2_ota1.spice", tmp_path)
    found = point.setup(spec, "tt", 27, 1.2)
    text = point.compose(ota.BENCHES / "pz_compare.sp", here, found, [netlists / "dsm2_ota1_plain.spice"],
                         found.plain_cell, {"cmfb1_held": 0.35, "cmfb2_held": 0.65})
    placed = [line for line in text.split("\n") if line.startswith("xdut ")]
    assert len(placed) == 1 and placed[0].split()[-1] == "dsm2_ota1_plain"
    assert ".param cmfb1_held=0.35" in text and ".param vbp2=0.38107" in text


def test_deck_without_its_instance_fails(spec, netlists, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("no instance\nVDD vdd 0 {vdd}\n.end\n")
    here = point.at("tt", 27, 1.2, netlists / "dsm2_ota1.spice", tmp_path)
    with pytest.raises(BenchError):
        point.compose(deck, here, point.setup(spec, "tt", 27, 1.2), [], "dsm2_ota1_plain")


def test_cell_with_other_ports_fails(tmp_path):
    path = tmp_path / "dsm2_ota1.spice"
    path.write_text(".subckt dsm2_ota1 " + " ".join(point.PORTS[::-1]) + "\n.ends dsm2_ota1\n")
    with pytest.raises(BenchError, match="ports"):
        point.check_cell(path, "dsm2_ota1")


def test_runner_without_signoff_prints_no_figure(capsys):
    assert main(["ota_ac", "--spec", str(SPEC)], environment={}) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


# ngspice at tt, 27 C

def runner(bench, netlists, tmp_path, capsys, name="ota1", corner="tt", temp=27, vdd=1.2, spec=SPEC):
    """The figures that the runner prints for bench on OTA name at one point (tt, 27 C unless told), with the
    project's header in place of signoff's."""
    path = tmp_path / "header.spice"
    path.write_text("\n".join(header(corner, temp, vdd)) + "\n")
    told = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(path),
            "SIGNOFF_NETLIST": str(netlists / f"dsm2_{name}.spice"), "SIGNOFF_CORNER": corner,
            "SIGNOFF_PROCESS": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}
    done = main([bench, "--ota", name, "--spec", str(spec), "--netlists", str(netlists)], environment=told)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert done == 0, captured.err
    return values(captured.out)


@pytest.mark.spice
def test_ota_ac_at_tt(netlists, tmp_path, capsys):
    figures = runner("ota_ac", netlists, tmp_path, capsys)
    assert sorted(figures) == sorted(["dc_gain_db", "ugf_mhz", "pm_deg", "o1_cm_mv", "out_cm_mv"])
    assert figures["dc_gain_db"] >= 60
    # The loops' copies have the switched-capacitor loops' own gain of 1, so the replicas' error shows here
    assert abs(figures["o1_cm_mv"]) < 20 and abs(figures["out_cm_mv"]) < 20


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss douse:proof:pz-compare: ngspice's .pz gives up on dsm2_ota1 "
                   "(pole-zero iteration limit reached)")
def test_pz_compare_at_tt(netlists, tmp_path, capsys):
    figures = runner("pz_compare", netlists, tmp_path, capsys)
    assert figures["modified_higher"] == 1


@pytest.mark.spice
def test_ota_startup_at_tt(netlists, tmp_path, capsys):
    figures = runner("ota_startup", netlists, tmp_path, capsys)
    assert figures["out_cm_error_mv"] <= 20 and figures["o1_cm_error_mv"] <= 20
    assert figures["settle_periods"] <= 20


# With 2/0.35 um PMOS control gates the output common mode of the second OTA ran 465 mV under VCM here
@pytest.mark.spice
def test_second_ota_holds_its_output_common_mode_at_fs_125_c(netlists, tmp_path, capsys):
    figures = runner("ota_startup", netlists, tmp_path, capsys, "ota2", "fs", 125, 1.2)
    assert figures["out_cm_error_mv"] <= 20


def test_first_feedback_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in FIRST_FEEDBACK.read_text().split("\n", 1)[0].lower()


@pytest.mark.spice
def test_planted_first_feedback_fails_the_second_ota_at_fs_125_c(tmp_path, capsys):
    copy = tmp_path / "specs" / "dsm2.toml"
    copy.parent.mkdir()
    copy.write_text(SPEC.read_text())
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(tmp_path), "-i", str(FIRST_FEEDBACK)],
                   stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=60)
    written = tmp_path / "netlists"
    written.mkdir()
    (written / "dsm2_ota2.spice").write_text(cells.netlists(specification.load(copy))["dsm2_ota2"])
    figures = runner("ota_startup", written, tmp_path, capsys, "ota2", "fs", 125, 1.2, copy)
    assert figures["out_cm_error_mv"] > 100


def test_second_ota_runs_only_the_start_up(netlists, tmp_path, capsys):
    told = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(netlists / "dsm2_ota2.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    (tmp_path / "header.spice").write_text("\n".join(header("tt", 27, 1.2)) + "\n")
    assert main(["ota_ac", "--ota", "ota2", "--spec", str(SPEC), "--netlists", str(netlists)], environment=told) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ota1 only" in captured.err


def test_unknown_ota_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["ota_startup", "--ota", "ota3", "--spec", str(SPEC)], environment={})


@pytest.mark.spice
def test_start_up_lands_on_the_continuous_time_operating_point(spec, netlists, tmp_path):
    found = point.setup(spec, "tt", 27, 1.2)
    loop = ota.ota_ac(point.at("tt", 27, 1.2, netlists / "dsm2_ota1.spice", tmp_path / "ac"), found)
    settled = ota.ota_startup(point.at("tt", 27, 1.2, netlists / "dsm2_ota1.spice", tmp_path / "startup"), found,
                              periods=60)
    for node in ota.NODES:
        print(f"{node}: continuous-time loops {loop.nodes[node]:.5f} V, start-up after 60 periods "
              f"{settled.nodes[node]:.5f} V")
    assert all(abs(settled.nodes[node] - loop.nodes[node]) <= SAME_NODES_V for node in ota.NODES)


@pytest.mark.spice
def test_ngspice_error_fails_the_run(spec, netlists, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((ota.BENCHES / "ota_ac.sp").read_text().replace("CLOADN outn 0 {cload}", "CLOADN outn 0 {cload_n}"))
    here = point.at("tt", 27, 1.2, netlists / "dsm2_ota1.spice", tmp_path / "run")
    with pytest.raises(SpiceError):
        ota.ota_ac(here, point.setup(spec, "tt", 27, 1.2), deck)


@pytest.mark.spice
def test_ota_noise_at_tt(netlists, tmp_path, capsys):
    figures = runner("ota_noise", netlists, tmp_path, capsys)
    assert sorted(figures) == sorted(["vn_uv", "white_nv_rthz", "flicker_corner_hz", "o1_cm_mv", "out_cm_mv"])
    assert 0 < figures["vn_uv"] < 10


@pytest.mark.parametrize("old, new", [("cs1 = 49", "cs1 = \"49\""), ("unit_ff = 53.282", "unit_ff = -53.282"),
                                      ("ci1 = 196\n", "\n")])
def test_garbled_capacitor_record_fails(edited, old, new):
    with pytest.raises(BenchError):
        capacitors(edited(SPEC, old, new))


# Pictures

def test_plots_of_stand_in_runs_are_written(tmp_path):
    from douse.benches import plots

    run = tmp_path / "spec" / "ota_startup" / "tt_temp_27"
    run.mkdir(parents=True)
    write_raw(run / "startup.raw", NAMES, raw_columns())
    assert plots.startup(tmp_path / "spec", tmp_path, fs=1 / PERIOD).stat().st_size > 0
    with pytest.raises(BenchError):
        plots.spectra(tmp_path / "spec", tmp_path)


def test_plots_without_runs_fail(tmp_path, capsys):
    from douse.benches import plots

    (tmp_path / "spec" / "ota_startup").mkdir(parents=True)
    assert plots.main([str(tmp_path / "spec"), "--out", str(tmp_path)]) == 2
    assert "no run" in capsys.readouterr().err
