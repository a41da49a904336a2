import math
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.circuits import netlist, ota
from douse.ota import polezero, proof
from douse.ota.errors import OtaError
from douse.spice.run import SpiceError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
FORMS = ("modified", "plain")
# Most a bench loop may leave its common mode from its target, V
SETTLED_V = 1e-3


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


@pytest.fixture(scope="module")
def record(spec):
    return proof.load(spec)


@pytest.fixture(scope="module")
def simulated(spec, record, tmp_path_factory):
    """Each ngspice run once, in a folder of its own, on netlists written from the current record."""
    folder = tmp_path_factory.mktemp("ota_spice")
    paths = {}
    for form in FORMS:
        cell = ota.core(spec, record.name, form)
        paths[form] = folder / f"{cell.name}.spice"
        paths[form].write_text(netlist.spice(cell, [f"{cell.name}: written from {SPEC.name} for the ngspice proofs"]))
    found = {}

    def simulate(name):
        if name not in found:
            try:
                if name == "loop":
                    found[name] = proof.operate(record, record.cell, paths["modified"], folder / "loop")
                elif name.startswith("fit "):
                    form = name.split()[1]
                    cell = record.cell if form == "modified" else record.plain_cell
                    found[name] = proof.fitted(record, cell, paths[form], folder / f"fit_{form}", simulate("loop"))
                else:
                    cell = record.cell if name == "modified" else record.plain_cell
                    found[name] = proof.pole_zero(record, cell, paths[name], folder / name, simulate("loop"))
            except (SpiceError, OtaError) as error:
                found[name] = error
        if isinstance(found[name], Exception):
            raise found[name]
        return found[name]

    return simulate


def compared(name, predicted, simulated, unit=""):
    print(f"{name}: record {predicted:.5g}{unit}, ngspice {simulated:.5g}{unit}, ratio {simulated / predicted:.4f}")


def listed(name, roots):
    print(f"{name}: " + ", ".join(f"{root.real:.4e}{root.imag:+.4e}j" for root in roots))


# Proof 1: operating point and unity-gain frequency

@pytest.mark.spice
@pytest.mark.parametrize("role", proof.ROLES)
def test_device_current_agrees_with_the_record(record, simulated, role):
    predicted = record.devices[role].current
    current = simulated("loop").current[role]
    compared(f"{role} drain current ({record.instance(role)})", predicted * 1e6, current * 1e6, " uA")
    assert proof.within(predicted, current, proof.FIGURE_TOLERANCE)


@pytest.mark.spice
@pytest.mark.parametrize("role", proof.GM_ROLES)
def test_gm_agrees_with_the_record(record, simulated, role):
    predicted = record.predicted[f"gm{role[1]}_us"] * 1e-6
    gm = simulated("loop").gm[role]
    compared(f"gm of {role} ({record.instance(role)})", predicted * 1e6, gm * 1e6, " uS")
    assert proof.within(predicted, gm, proof.FIGURE_TOLERANCE)


@pytest.mark.spice
def test_open_unity_frequency_agrees_with_the_record(record, simulated):
    predicted = record.predicted["open_unity_mhz"] * 1e6
    found = simulated("loop").unity_hz
    compared("open-loop unity-gain frequency", predicted / 1e6, found / 1e6, " MHz")
    assert proof.within(predicted, found, proof.FIGURE_TOLERANCE)


@pytest.mark.spice
def test_bench_loops_settle(record, simulated):
    loop = simulated("loop")
    nodes = loop.nodes
    first = (nodes["o1p"] + nodes["o1n"]) / 2 - nodes["replica"]
    output = (nodes["outp"] + nodes["outn"]) / 2 - record.vcm
    print(f"first-stage common mode less the replica gate {first * 1e3:+.3f} mV, output common mode less VCM "
          f"{output * 1e3:+.3f} mV")
    compared("DC gain (not judged)", record.predicted["dc_gain_db"], loop.dc_gain_db, " dB")
    for name in ("cmfb1", "cmfb2"):
        compared(f"{name.upper()} where its loop settled (not judged)", record.predicted[f"{name}_v"],
                 loop.cmfb[name], " V")
    assert abs(first) < SETTLED_V and abs(output) < SETTLED_V


# Proof 2: .pz of both compensations

@pytest.mark.xfail(strict=True, reason="listed miss: ngspice's .pz gives up (iteration limit) on the kit netlists of "
                                       "both compensations; the fitted AC response stands in")
@pytest.mark.spice
def test_modified_cascode_pair_lies_above_the_plain_one(simulated):
    found = {}
    for form in FORMS:
        result = simulated(form)
        listed(f"{form} poles", result.poles)
        listed(f"{form} zeros", result.zeros)
        listed(f"{form} poles at the differential output", result.differential)
        print(f"{form} pair {result.pair.poles[1]:.4e}, {result.pair.natural_hz / 1e6:.4g} MHz")
        found[form] = result.pair
    assert proof.higher(found) == "modified"


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice's .pz gives up (iteration limit) on the kit netlists of "
                                       "both compensations; the fitted AC response stands in")
@pytest.mark.spice
@pytest.mark.parametrize("form", FORMS)
def test_pair_agrees_with_the_record(record, simulated, form):
    predicted = record.pair_hz if form == "modified" else record.plain_pair_hz
    found = simulated(form).pair.natural_hz
    compared(f"{form} pair natural frequency", predicted / 1e6, found / 1e6, " MHz")
    assert proof.within(predicted, found, proof.PAIR_TOLERANCE)


# Stand-in for proof 2: pole fits of the open-loop response

@pytest.mark.spice
def test_fitted_modified_cascode_pair_lies_above_the_plain_one(record, simulated):
    found = {}
    for form in FORMS:
        result = simulated(f"fit {form}")
        for fit in result.fits:
            print(f"{form}, {fit.rows} rows at tolerance {fit.tolerance:g} ({fit.terms} terms), poles and weights")
            for index in np.argsort(np.abs(fit.poles)):
                pole = fit.poles[index]
                print(f"  {pole.real:.4e}{pole.imag:+.4e}j ({abs(pole) / (2 * math.pi) / 1e6:.4g} MHz), "
                      f"weight {fit.weights[index]:.3g}")
            listed("  kept", fit.kept)
            print(f"  pair {fit.pair.poles[1]:.4e}, {fit.pair.natural_hz / 1e6:.5g} MHz")
        print(f"{form} fits agree to {result.spread:.2e}")
        found[form] = result.pair
    compared("modified over plain pair", record.pair_hz / record.plain_pair_hz,
             found["modified"].natural_hz / found["plain"].natural_hz)
    assert proof.higher(found) == "modified"


@pytest.mark.spice
@pytest.mark.parametrize("form", FORMS)
def test_fitted_pair_agrees_with_the_record(record, simulated, form):
    predicted = record.pair_hz if form == "modified" else record.plain_pair_hz
    found = simulated(f"fit {form}").pair.natural_hz
    compared(f"{form} fitted pair natural frequency", predicted / 1e6, found / 1e6, " MHz")
    assert proof.within(predicted, found, proof.PAIR_TOLERANCE)


# The pair's peak in the open-loop gain, which sets the hold phase's margin (second review of the OTA, E1)

# Above the zero at gm3/Cc (3.3 MHz at tt, 27 C), where the loop gain levels off and the pair peaks
PEAK_FROM_HZ = 5e6
PEAK_DB = 1.0


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="listed miss douse:ota:model-peak: the pole-zero model puts the open-loop "
                                       "peak about 2 dB under ngspice's")
def test_open_loop_peak_agrees_with_the_model(record, simulated):
    found_db, found_hz = proof.peak(*simulated("fit modified").response, PEAK_FROM_HZ)
    predicted_db, predicted_hz = record.predicted["open_peak_db"], record.predicted["open_peak_mhz"] * 1e6
    print(f"open-loop peak with the integrating load: model {predicted_db:.2f} dB at {predicted_hz / 1e6:.1f} MHz, "
          f"ngspice {found_db:.2f} dB at {found_hz / 1e6:.1f} MHz")
    assert abs(found_db - predicted_db) <= PEAK_DB


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_peak_is_the_larger_of_two_in_either_order(order):
    frequencies = np.array([1e6, 1e7, 2e7, 3e7, 4e7])
    heights = {1: 0.5, 2: 0.8}
    gains = np.array([10.0, heights[order[0]], 0.1, heights[order[1]], 0.05])
    found_db, found_hz = proof.peak(frequencies, gains, 5e6)
    assert found_db == pytest.approx(20 * math.log10(0.8))
    assert found_hz == (1e7 if order[0] == 2 else 3e7)


def test_peak_below_the_lower_edge_is_not_taken():
    assert proof.peak(np.array([1e6, 1e7, 2e7, 4e7]), np.array([10.0, 0.3, 0.5, 0.1]), 5e6)[1] == 2e7


@pytest.mark.parametrize("frequencies, gains", [
    ([1e6, 1e7, 2e7, 4e7], [1.0, 0.3, 0.5, 0.9]),
    ([1e6, 2e6, 3e6], [1.0, 0.5, 0.2]),
    ([1e6, 1e7, 2e7, 4e7], [1.0, math.nan, 0.5, 0.1]),
    ([1e6, 2e7, 1e7, 4e7], [1.0, 0.3, 0.5, 0.1]),
    ([1e6, 1e7, 2e7], [1.0, 0.3, 0.5, 0.1]),
], ids=["still rising", "too short", "nan", "falling frequency", "unequal lengths"])
def test_response_without_a_peak_fails(frequencies, gains):
    with pytest.raises(OtaError):
        proof.peak(np.array(frequencies), np.array(gains), 5e6)


# Record

def test_record_is_read(spec, record):
    sizing = spec.table["sizing"]["ota1"]
    assert (record.cell, record.plain_cell) == (sizing["cell"], sizing["plain_cell"])
    assert record.load == pytest.approx(spec.table["allocation"]["ota1"]["load_integrate_pf"] * 1e-12, rel=1e-12)
    assert record.vcm == spec.table["levels"]["vcm"]
    for role, entry in sizing["devices"].items():
        assert record.devices[role].current == pytest.approx(entry["current_ua"] * 1e-6, rel=1e-12)
        assert record.devices[role].series == entry["series"]
    # The proof runs the amplifier alone, so its pairs are the predicted ones without the feedback's load
    predicted = sizing["predicted"]
    assert (record.pair_hz, record.plain_pair_hz) == pytest.approx((predicted["pair_mhz"] * 1e6,
                                                                    predicted["plain_pair_mhz"] * 1e6))


def test_instances_are_named_as_the_netlist_writer_names_them(spec, record):
    names = {device.name for device in ota.core(spec, record.name).devices}
    for role in record.devices:
        assert record.instance(role)[1:].upper() in {name.upper() for name in names}
    fingers = record.devices["M1"].nf
    assert fingers > 1
    assert record.probes("M1", "gm") == [f"@m.xota.xm1a_{index}.msky130_fd_pr__pfet_01v8_lvt[gm]"
                                         for index in range(fingers)]
    assert record.probes("M5", "id") == ["@m.xota.xm5a.msky130_fd_pr__nfet_01v8_lvt[id]"]


@pytest.mark.parametrize("old, new", [("open_unity_mhz = ", "open_unity_ghz = "),
                                      ("plain_pair_mhz = 16.121", "plain_pair_mhz = -16.121"),
                                      ("load_integrate_pf = ", "load_integrate_nf = "),
                                      ('[[sizing.ota1.points]]\ncorner = "tt"\ntemp = 27',
                                       '[[sizing.ota1.points]]\ncorner = "tt"\ntemp = 28')])
def test_record_without_a_figure_is_refused(edited, old, new):
    with pytest.raises(OtaError):
        proof.load(edited(SPEC, old, new))


# Decks

def test_bench_drives_every_bias_port_and_closes_both_loops_with_gain(record):
    text, probes = proof.bench(record, record.cell, gain=50.0)
    lines = text.split("\n")
    predicted = record.predicted
    for port in ("VBP0", "VBP2", "VBN3", "VBN4"):
        assert f"{port} {port.lower()} 0 {predicted[port.lower() + '_v']:.6g}" in lines
    assert sum(line.startswith(("VINP inp 0 DC", "VINN inn 0 DC")) and f" {predicted['vcmi_v']:.6g} " in line
               for line in lines) == 2
    assert f"BCMFB1 cmfb1 0 V = {predicted['cmfb1_v']:.6g} + 50 * ((v(o1p) + v(o1n)) / 2 - v(replica))" in lines
    assert f"BCMFB2 cmfb2 0 V = {predicted['cmfb2_v']:.6g} + 50 * ((v(outp) + v(outn)) / 2 - {record.vcm:.6g})" \
        in lines
    assert f"IREPLICA vdd replica {record.devices['M5'].current:.6g}" in lines
    m5 = record.devices["M5"]
    assert any(line.startswith(f"XREPLICA_1 replica replica vss vss sky130_fd_pr__{m5.device} L={m5.l:g} "
                               f"W={m5.w:g} nf=1 ") for line in lines)
    assert any("bench only" in line for line in lines)
    fingers = {role: device.nf for role, device in record.devices.items()}
    assert len(probes) == sum(fingers.values()) + sum(fingers[role] for role in proof.GM_ROLES)


@pytest.mark.parametrize("gain", [0.0, -100.0, math.nan])
def test_loop_without_restoring_gain_is_refused(record, gain):
    with pytest.raises(OtaError):
        proof.bench(record, record.cell, gain)


def test_pole_zero_deck_holds_the_gates_to_ten_digits(record):
    text = proof.pole_zero_deck(record, record.plain_cell, {"cmfb1": 0.65206801816, "cmfb2": 0.65537331919})
    lines = text.split("\n")
    assert "VCMFB1 cmfb1 0 6.5206801816e-01" in lines and "VCMFB2 cmfb2 0 6.5537331919e-01" in lines
    assert "pz inp inn outp outn vol pz" in lines
    assert not any(line.startswith("VINP") for line in lines)


def test_response_deck_drives_the_pz_bench_and_prints_both_parts(record):
    held = {"cmfb1": 0.65206801816, "cmfb2": 0.65537331919}
    lines = proof.response_deck(record, record.cell, held).split("\n")
    shared = set(proof.pole_zero_deck(record, record.cell, held).split("\n"))
    for line in ("VCMFB1 cmfb1 0 6.5206801816e-01", "VCMFB2 cmfb2 0 6.5537331919e-01",
                 f"VINN inn 0 {record.predicted['vcmi_v']:.6g}", f"CLOADP outp 0 {record.load:.6g}",
                 f"CLOADN outn 0 {record.load:.6g}"):
        assert line in lines and line in shared
    assert "VDRIVE inp inn DC 0 AC 1" in lines
    assert "ac dec 100 1 1e+09" in lines
    assert "print gain_re" in lines and "print gain_im" in lines
    assert not any(line.startswith(("RINP", "pz ")) for line in lines)


# .pz prints

PZ_PRINT = """No. of Data Rows : 1
pole(1) = -2.0000000000e+08,0.0000000000e+00
pole(2) = -4.0000000000e+07,1.5000000000e+08
pole(3) = -4.0000000000e+07,-1.500000000e+08
pole(4) = -3.0000000000e+03,0.0000000000e+00
pole(5) = -1.0000000000e+02,0.0000000000e+00
zero(1) = -1.0000000001e+02,0.0000000000e+00
zero(2) = 6.0000000000e+10,0.0000000000e+00
"""


def test_pole_print_is_read_back():
    poles, zeros = proof.roots(PZ_PRINT)
    assert poles.tolist() == [-2e8, complex(-4e7, 1.5e8), complex(-4e7, -1.5e8), -3e3, -1e2]
    assert zeros.tolist() == [pytest.approx(-1.0000000001e2, rel=1e-12), 6e10]


def test_common_mode_pole_met_by_a_zero_is_dropped_and_the_pair_taken():
    poles, zeros = proof.roots(PZ_PRINT)
    kept = proof.differential(poles, zeros)
    assert len(kept) == 4 and set(kept.tolist()) == {-3e3, complex(-4e7, -1.5e8), complex(-4e7, 1.5e8), -2e8}
    pair = polezero.pair(kept)
    assert pair.complex and pair.natural_hz == pytest.approx(math.hypot(4e7, 1.5e8) / (2 * math.pi), rel=1e-12)


@pytest.mark.parametrize("offset, dropped", [(0.9e-6, True), (1.1e-6, False)])
def test_doublet_is_dropped_only_within_the_share(offset, dropped):
    kept = proof.differential([-1e8, -3e3, -2e7, -5e7], [-2e7 * (1 + offset)])
    assert (-2e7 not in kept.tolist()) == dropped


@pytest.mark.parametrize("pole", [0.0, 1e6, complex(1e6, 2e8)])
def test_pole_outside_the_left_half_plane_fails(pole):
    with pytest.raises(SpiceError, match="left half plane"):
        proof.differential([-3e3, -1e8, pole], [])


GIVE_UP = "Warning: Pole-zero iteration limit reached; giving up after 519 trials\n"
ABORTED = "doAnalyses: The input signal is shorted on the way to the output\npz simulation(s) aborted\n"


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 1\n",
    PZ_PRINT.replace("pole(3) = -4.0000000000e+07,-1.500000000e+08", "pole(3) = -4.0000000000e+07"),
    PZ_PRINT.replace("pole(2) = -4.0000000000e+07,1.5000000000e+08", "pole(2) = -4.0000000000e+07,1.5e+08j"),
    PZ_PRINT.replace("pole(4)", "pole(6)"),
    PZ_PRINT.replace("pole(5) = -1.0000000000e+02", "pole(5) = nan"),
    "pole(1) = -3.0000000000e+03,0.0000000000e+00\npole(2) = -2.0000000000e+08,0.0000000000e+00\n",
    PZ_PRINT + GIVE_UP,
    GIVE_UP + PZ_PRINT,
    ABORTED,
    PZ_PRINT + "Warning: Pole-zero converging to numerical aberrations; giving up after 90 trials\n",
    PZ_PRINT.replace("1.5000000000e+08", "1.0000000000e+08").replace("1.500000000e+08", "1.000000000e+08"),
], ids=["no_poles", "no_imaginary_part", "garbled_number", "skipped_index", "not_finite", "two_poles",
        "iteration_limit_after", "iteration_limit_before", "pz_aborted", "aberrations", "unconverged_guess"])
def test_failed_or_garbled_pole_print_fails(text):
    with pytest.raises(SpiceError):
        proof.roots(text)


# Pairs

LOW_PAIR = [complex(-4e7, 9e7), complex(-4e7, -9e7)]
HIGH_PAIR = [complex(-3e7, 1.6e8), complex(-3e7, -1.6e8)]


@pytest.mark.parametrize("order", [LOW_PAIR + HIGH_PAIR, HIGH_PAIR + LOW_PAIR])
def test_pair_of_two_complex_pairs_is_the_lower_in_either_order(order):
    pair = polezero.pair([-3e3, *order, -5e8])
    assert pair.natural_hz == pytest.approx(abs(LOW_PAIR[0]) / (2 * math.pi), rel=1e-12)


def test_higher_pair_is_found_in_both_orders():
    low, high = polezero.pair([-3e3, *LOW_PAIR]), polezero.pair([-3e3, *HIGH_PAIR])
    assert proof.higher({"modified": high, "plain": low}) == "modified"
    assert proof.higher({"plain": low, "modified": high}) == "modified"
    assert proof.higher({"modified": low, "plain": high}) == "plain"
    assert proof.higher({"plain": high, "modified": low}) == "plain"


def test_equal_pairs_decide_nothing():
    pair = polezero.pair([-3e3, *LOW_PAIR])
    with pytest.raises(SpiceError):
        proof.higher({"modified": pair, "plain": pair})


# AC table and unity crossing

FREQUENCIES = np.logspace(-1, 9, 1001)

def one_pole(frequencies, gain=1000.0, pole_hz=1e3):
    return gain / np.sqrt(1 + (np.asarray(frequencies) / pole_hz) ** 2)


def printed(frequencies, gains, name="gain"):
    rows = [f"{index}\t{frequency:.10e}\t{gain:.10e}\t" for index, (frequency, gain)
            in enumerate(zip(frequencies, gains))]
    page = len(rows) // 2
    furniture = ["\f", f"Index   frequency       {name}", "-" * 80]
    return "\n".join(["No. of Data Rows : 1", "v(outp) = 6.0e-01", "", *furniture, *rows[:page], *furniture,
                      *rows[page:], "Note: Simulation executed from .control section", ""])


def test_ac_table_is_read_across_page_breaks():
    found, gains = proof.ac_table(printed(FREQUENCIES, one_pole(FREQUENCIES)), "gain")
    assert found == pytest.approx(FREQUENCIES, rel=1e-9)
    assert gains == pytest.approx(one_pole(FREQUENCIES), rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\n3\t", "\n3\tgarbled\t", 1),
    lambda text: text.replace("\n5\t", "\n6\t", 1),
    lambda text: text.replace("Index   frequency       gain", "Index   frequency       phase"),
    lambda text: text.replace(f"\n1\t{FREQUENCIES[1]:.10e}", f"\n1\t{FREQUENCIES[0]:.10e}", 1),
], ids=["garbled_row", "skipped_row", "no_table", "falling_frequency"])
def test_unreadable_ac_table_fails(edit):
    text = printed(FREQUENCIES, one_pole(FREQUENCIES))
    assert edit(text) != text
    with pytest.raises(SpiceError):
        proof.ac_table(edit(text), "gain")


def test_unity_crossing_of_a_known_table_is_found():
    found = proof.unity(FREQUENCIES, one_pole(FREQUENCIES))
    assert found == pytest.approx(1e3 * math.sqrt(1000.0 ** 2 - 1), rel=1e-4)


@pytest.mark.parametrize("gain, pole_hz", [(1000.0, 1e9), (0.5, 1e3)], ids=["stays_above", "starts_below"])
def test_table_that_never_crosses_unity_fails(gain, pole_hz):
    frequencies = np.logspace(-1, 6, 701)
    with pytest.raises(SpiceError, match="does not fall through 1"):
        proof.unity(frequencies, one_pole(frequencies, gain, pole_hz))


# Tolerances

@pytest.mark.parametrize("tolerance", [proof.FIGURE_TOLERANCE, proof.PAIR_TOLERANCE])
@pytest.mark.parametrize("predicted", [1.7407e-6, 2.3139e7])
def test_figure_just_inside_passes_and_just_past_fails_on_either_side(predicted, tolerance):
    assert proof.within(predicted, predicted * (1 + tolerance) * 0.999, tolerance)
    assert proof.within(predicted, predicted * (1 - tolerance) * 1.001, tolerance)
    assert not proof.within(predicted, predicted * (1 + tolerance) * 1.001, tolerance)
    assert not proof.within(predicted, predicted * (1 - tolerance) * 0.999, tolerance)


def test_reversed_current_fails():
    assert not proof.within(1.7407e-6, -1.7407e-6, proof.FIGURE_TOLERANCE)


@pytest.mark.parametrize("tolerance", [0.0, 1.0, math.nan])
def test_meaningless_tolerance_is_refused(tolerance):
    with pytest.raises(OtaError):
        proof.within(1.7407e-6, 1.7407e-6, tolerance)


@pytest.mark.parametrize("predicted, simulated, error", [(0.0, 1e-6, OtaError), (-1e-6, -1e-6, OtaError),
                                                         (1e-6, math.nan, SpiceError), (1e-6, None, SpiceError)])
def test_missing_or_meaningless_figure_fails(predicted, simulated, error):
    with pytest.raises(error):
        proof.within(predicted, simulated, proof.FIGURE_TOLERANCE)


@pytest.mark.parametrize("shift, lands", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False),
                                          (-1.001e-3, False), (math.nan, False)])
def test_held_operating_point_must_land_near_the_loop(shift, lands):
    loop = {"o1p": 0.52876, "o1n": 0.52876, "outp": 0.59998, "outn": 0.59998}
    held = dict(loop, outn=loop["outn"] + shift)
    if lands:
        proof.landed(loop, held)
    else:
        with pytest.raises(SpiceError, match="outn"):
            proof.landed(loop, held)


def test_held_node_the_loop_bench_lacks_fails():
    with pytest.raises(SpiceError, match="outn"):
        proof.landed({"outp": 0.6}, {"outp": 0.6, "outn": 0.6})


# Pole fits

SWEEP = np.logspace(0, 9, 901)
DOMINANT = -2 * math.pi * 450
PAIR = (complex(-2 * math.pi * 4.2e6, 2 * math.pi * 25.8e6), complex(-2 * math.pi * 4.2e6, -2 * math.pi * 25.8e6))
FAR = -2 * math.pi * 180e6
ZERO = 2 * math.pi * 60e6
BAND = (2 * math.pi * SWEEP[0], 2 * math.pi * SWEEP[-1])


def known(frequencies=SWEEP, pair=PAIR, gain=2900.0):
    """A two-stage response with a right-half-plane zero."""
    s = 2j * np.pi * np.asarray(frequencies)
    values = gain * (1 - s / ZERO)
    for pole in (DOMINANT, *pair, FAR):
        values = values / (1 - s / pole)
    return values


def noisy(values, share, seed=7):
    phases = np.random.default_rng(seed).random(len(values))
    return values * (1 + share * np.exp(2j * np.pi * phases))


def assert_known_poles(kept):
    assert len(kept) == 4
    for pole in (DOMINANT, *PAIR, FAR):
        assert min(abs(kept - pole)) <= 1e-2 * abs(pole)


@pytest.mark.parametrize("share", [0.0, 1e-6], ids=["clean", "noise"])
def test_known_response_is_fitted_back_to_its_pair(share):
    result = proof.fit_pair(SWEEP, noisy(known(), share))
    expected = polezero.pair([DOMINANT, *PAIR, FAR])
    for fit in result.fits:
        assert_known_poles(fit.kept)
        assert fit.pair.complex
    assert result.pair.natural_hz == pytest.approx(expected.natural_hz, rel=1e-2)
    assert result.spread <= proof.FIT_AGREEMENT


@pytest.mark.parametrize("shift, agrees", [(1.019, True), (1.021, False), (1 / 1.019, True), (1 / 1.021, False)])
def test_fits_whose_pairs_lie_apart_fail(shift, agrees):
    values = known()
    values[1::2] = known(pair=[pole * shift for pole in PAIR])[1::2]
    if agrees:
        result = proof.fit_pair(SWEEP, values)
        assert result.spread == pytest.approx(abs(shift - 1) / min(shift, 1), rel=1e-3)
    else:
        with pytest.raises(SpiceError, match="disagree"):
            proof.fit_pair(SWEEP, values)


def test_response_the_fit_cannot_settle_on_fails():
    with pytest.raises(SpiceError, match="did not settle"):
        proof.fit_pair(SWEEP, noisy(known(), 1e-3))


@pytest.mark.parametrize("edit", [
    lambda frequencies, values: (frequencies[:150], values[:150]),
    lambda frequencies, values: (frequencies, np.where(np.arange(len(values)) == 40, np.nan, values)),
    lambda frequencies, values: (frequencies[::-1], values[::-1]),
    lambda frequencies, values: (frequencies, values[:-1]),
], ids=["too_few_rows", "not_finite", "falling_frequency", "short_values"])
def test_unfit_response_fails(edit):
    with pytest.raises(SpiceError):
        proof.fit_pair(*edit(SWEEP, known()))


def response_print(frequencies, values):
    return printed(frequencies, values.real, "gain_re") + printed(frequencies, values.imag, "gain_im")


def test_response_table_is_read_back_with_signs():
    values = known(FREQUENCIES)
    frequencies, found = proof.response_table(response_print(FREQUENCIES, values))
    assert frequencies == pytest.approx(FREQUENCIES, rel=1e-9)
    assert found.real == pytest.approx(values.real, rel=1e-9, abs=1e-12)
    assert found.imag == pytest.approx(values.imag, rel=1e-9, abs=1e-12)
    assert (found.imag < 0).any()


@pytest.mark.parametrize("edit", [
    lambda text: text[:text.index("Index   frequency       gain_im")],
    lambda text: text.replace("gain_re", "gain"),
    lambda text: text.replace("\n7\t", "\n7\tgarbled\t", 1),
    lambda text: text.replace(f"\n3\t{FREQUENCIES[3]:.10e}", f"\n3\t{FREQUENCIES[3] * 1.001:.10e}", 1),
    lambda text: "",
], ids=["no_imaginary_table", "no_real_table", "garbled_row", "frequencies_differ", "empty"])
def test_missing_or_garbled_response_table_fails(edit):
    text = response_print(FREQUENCIES, known(FREQUENCIES))
    assert edit(text) != text
    with pytest.raises(SpiceError):
        proof.response_table(edit(text))


def test_unsigned_table_still_refuses_a_negative_value():
    text = printed(FREQUENCIES, -one_pole(FREQUENCIES))
    with pytest.raises(SpiceError):
        proof.ac_table(text, "gain")


# Fitted poles kept and dropped

STRONG = [DOMINANT, *PAIR, FAR]


def test_weight_of_a_lone_pole_is_one():
    pole_hz, gain = 1e3, 1000.0
    pole = -2 * math.pi * pole_hz
    residue = gain * pole * -pole
    found = proof.weights([pole], [residue], SWEEP, gain / (1 + 1j * SWEEP / pole_hz))
    assert found == pytest.approx([1.0], rel=1e-3)


def test_poles_and_residues_must_pair_up():
    with pytest.raises(SpiceError):
        proof.weights(STRONG, [1.0, 1.0], SWEEP, known())
    with pytest.raises(SpiceError):
        proof.kept_poles(STRONG, [1.0, 1.0], BAND)


@pytest.mark.parametrize("weight, dropped", [(0.049, True), (0.051, False)])
def test_fitted_doublet_is_dropped_only_below_the_share(weight, dropped):
    doublet = -2 * math.pi * 5e6
    kept = proof.kept_poles([*STRONG, doublet], [1.0, 1.0, 1.0, 1.0, weight], BAND)
    assert (doublet not in kept.tolist()) == dropped


@pytest.mark.parametrize("scale, dropped", [(0.999, False), (1.001, True)])
def test_fitted_pole_past_either_band_edge_is_dropped(scale, dropped):
    high = -BAND[1] * scale
    low = -BAND[0] / scale
    kept = proof.kept_poles([*STRONG, high, low], [1.0] * 6, BAND).tolist()
    assert (high not in kept) == dropped and (low not in kept) == dropped


def test_weak_right_half_plane_pole_is_dropped_and_a_strong_one_fails():
    froissart = complex(3.0, -2 * math.pi * 1.2)
    assert len(proof.kept_poles([*STRONG, froissart], [1.0, 1.0, 1.0, 1.0, 1e-6], BAND)) == 4
    with pytest.raises(SpiceError, match="left half plane"):
        proof.kept_poles([*STRONG, 2 * math.pi * 3e6], [1.0] * 5, BAND)


@pytest.mark.parametrize("share, settled", [(0.009, True), (0.011, False)])
def test_near_real_pole_is_put_on_the_axis_only_within_the_share(share, settled):
    pole = FAR * complex(1, share)
    if settled:
        found = proof.conjugates([DOMINANT, *PAIR, pole])
        assert found[-1] == pytest.approx(pole.real, rel=1e-12) and found[-1].imag == 0
    else:
        with pytest.raises(SpiceError, match="conjugate"):
            proof.conjugates([DOMINANT, *PAIR, pole])


@pytest.mark.parametrize("share, settled", [(0.009, True), (0.011, False)])
def test_complex_poles_are_made_conjugate_only_within_the_share(share, settled):
    upper, lower = PAIR
    moved = lower + share * abs(lower)
    if settled:
        found = proof.conjugates([DOMINANT, upper, moved])
        assert found[1] == np.conj(found[2]) and found[1].imag > 0
        assert polezero.pair(found).complex
    else:
        with pytest.raises(SpiceError, match="conjugate"):
            proof.conjugates([DOMINANT, upper, moved])


def test_lone_complex_pole_fails():
    with pytest.raises(SpiceError, match="conjugate"):
        proof.conjugates([DOMINANT, PAIR[0], FAR])
