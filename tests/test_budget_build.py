import math
import shutil
from pathlib import Path

import pandas as pd
import pytest

from douse import spec as specification
from douse.budget import build, record
from douse.budget.allocate import BudgetError
from douse.model.integrator import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "dsm2.toml"
TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("budget")
    result, checks, departure = build.build(specification.load(SPEC), out, TABLES)
    return out, result, checks, departure


def _copy(tmp_path, edit):
    """A copy of the specification with its locked rows beside it, edited by a text replacement."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "dsm2.limits.toml", tmp_path / "signoff")
    text = SPEC.read_text()
    old, new = edit
    assert old in text
    path = tmp_path / "specs" / "dsm2.toml"
    path.write_text(text.replace(old, new, 1))
    return specification.load(path)


def test_committed_record_is_what_the_command_writes(built):
    out, result, _, _ = built
    written = (out / "allocation.toml").read_text()
    assert written == build.record_text(result)
    assert build.committed_record(SPEC.read_text()) == written


def test_every_file_and_plot_is_written(built):
    out = built[0]
    for name in ("allocation.toml", "budget.md", "sweep.csv", "loops.png", "trade.csv", "trade.png", "share.png",
                 "departures.csv", "units.csv", "thesis.csv", "thesis_share.png"):
        assert (out / name).stat().st_size > 0, name


def test_chosen_point_predicts_the_target_at_every_tone_at_125_c(built):
    _, result, _, _ = built
    choice = result["choice"]
    assert result["setup"].temp == 125.0
    assert len(choice.per_tone) == 3
    assert choice.per_tone.sndr_db.min() >= result["target"] >= 81.5


def test_both_loops_come_from_one_run_set(built):
    # Finding C3: both quantization shares from the sndr bench's tones, record length and window
    _, result, _, _ = built
    frames = {frame.loop.iloc[0]: frame for frame in result["frames"]}
    assert set(frames) == {"plain", "cg"}
    worst = result["worst"]
    assert 0.0 in set(worst.g)
    assert len(worst) >= 3


def test_first_integrator_takes_the_largest_share_of_noise_and_current(built):
    _, _, checks, _ = built
    assert checks["noise_shares"][0] > checks["noise_shares"][1]
    assert checks["cost_shares"][0] > checks["cost_shares"][1]


def test_optimiser_agrees_with_the_closed_form_within_1_percent(built):
    _, _, checks, _ = built
    assert checks["optimiser_against_closed_form"] <= 0.01
    assert checks["slsqp_against_split"] <= 0.01


def test_current_budget_lists_every_line(built):
    _, result, _, _ = built
    current = result["choice"].current
    assert set(current) == {"ota1", "ota2", "bias_and_replicas", "comparator", "clock_generator",
                            "reference_charge", "leakage"}
    assert all(value > 0 for value in current.values())


def test_ktc_term_against_hand_calculation(built):
    # Second method: 4kT / (Cs1 OSR) at 125 C
    _, result, _, _ = built
    choice, setup = result["choice"], result["setup"]
    hand = 4 * BOLTZMANN * (125 + 273.15) / (choice.units["cs1"] * setup.unit * setup.plan.osr)
    assert choice.noise["ktc_int1"] == pytest.approx(hand, rel=1e-3)


def test_sampled_noise_against_white_density_and_noise_bandwidth(built):
    # Second method: the in-band thermal and sampled lines sum to Sw x NBW x spread^2 / OSR
    _, result, _, _ = built
    choice, setup = result["choice"], result["setup"]
    first = choice.first
    hand = first.white_density * first.noise_bandwidth * first.spread ** 2 / setup.plan.osr
    assert choice.noise["ota1_thermal_in_band"] + choice.noise["ota1_sampled_white"] == pytest.approx(hand, rel=1e-3)


def test_cg_is_chosen_with_its_drawn_g(built):
    _, result, _, _ = built
    choice = result["choice"]
    if choice.label == "cg":
        ci1 = choice.units["ci1"] * result["setup"].unit
        assert choice.g == pytest.approx(choice.cg / ci1)
        assert 3e-4 <= choice.g <= 6e-4
        assert choice.cg_side >= record.CAP_SIDE[0]


def test_target_just_inside_the_sndr_row_is_accepted():
    assert build.check_sndr(80.01, 80) == 80.01


def test_target_just_past_the_sndr_row_is_refused(tmp_path):
    spec = _copy(tmp_path, ("target_db = 81.5", "target_db = 79.99"))
    with pytest.raises(BudgetError, match="80 dB of the sndr row"):
        build.choose(build.setup(spec, build.load(TABLES)), None)


def test_total_noise_below_the_quantization_floor_gives_no_record(tmp_path):
    spec = _copy(tmp_path, ("target_db = 81.5", "target_db = 95.0"))
    out = tmp_path / "out"
    with pytest.raises(BudgetError, match="reaches|allows"):
        build.build(spec, out, TABLES)
    assert not (out / "allocation.toml").exists()


@pytest.mark.parametrize("edit", [
    ("step_v = 0.3\n", ""),
    ("step_v = 0.3\n", 'step_v = "0.3"\n'),
    ("allowance_v2 = 0.3e-10\n", "allowance_v2 = -1.0\n"),
    ("unit_side_um = 5.0\n", "unit_side_um = 0.5\n"),
    ("cg_side_um = 1.0\n", "cg_side_um = 0.2\n"),
    ("flicker_band_hz = [10.0, 1000.0]\n", "flicker_band_hz = [1000.0, 10.0]\n"),
    ('input = {device = "pfet_01v8_lvt", l = 1.0, gm_id = 20.0}', 'input = {device = "nokit_fet", l = 1.0, '
                                                                  'gm_id = 20.0}'),
    ("comparator_ua = 0.3\n", "comparator_ua = nan\n"),
], ids=["missing step", "text step", "negative allowance", "unit too small", "cg too small", "falling band",
        "unknown device", "nan line"])
def test_garbled_budget_input_fails(tmp_path, edit):
    spec = _copy(tmp_path, edit)
    with pytest.raises(BudgetError):
        build.build(spec, tmp_path / "out", TABLES)
    assert not (tmp_path / "out" / "allocation.toml").exists()


def test_missing_budget_record_fails(tmp_path):
    loaded = specification.load(SPEC)
    spec = specification.Spec(loaded.path, {key: value for key, value in loaded.table.items() if key != "budget"})
    with pytest.raises(BudgetError):
        build.build(spec, tmp_path / "out", TABLES)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(Exception, match="no gm/ID tables"):
        build.build(specification.load(SPEC), tmp_path / "out", tmp_path / "nowhere")


def _sweep(rows):
    return pd.DataFrame(rows, columns=["g", "tone_hz", "sqnr_db", "noise_v2", "y1_max_v", "y2_max_v"])


G_ROWS = [(4e-4 * share, tone, 88.0 - index - 0.1 * number, 1e-11 * (index + 1) + 1e-12 * number, 0.4, 0.3)
          for index, share in enumerate(build.G_SHARES) for number, tone in enumerate((113.0, 332.0))]


@pytest.mark.parametrize("rows", [G_ROWS, G_ROWS[::-1]], ids=["rising", "falling"])
def test_cg_band_books_each_tone_at_its_most_quantization(rows):
    # Finding A5 of the allocation's review: a drawn Cg is known to 20 %
    found = build.band(_sweep(rows), 4e-4).set_index("tone_hz")
    assert found.noise_v2[113.0] == pytest.approx(5e-11)
    assert found.noise_v2[332.0] == pytest.approx(5.1e-11)
    assert found.sqnr_db[332.0] == pytest.approx(83.9)


def test_cg_band_with_a_gain_missing_fails():
    with pytest.raises(BudgetError, match="4 of the 5"):
        build.band(_sweep([row for row in G_ROWS if row[0] != 4e-4 * 1.2]), 4e-4)


def test_plain_loop_band_is_g_0_alone():
    rows = G_ROWS + [(0.0, 113.0, 84.0, 2e-10, 0.4, 0.3), (0.0, 332.0, 83.0, 2.5e-10, 0.4, 0.3)]
    found = build.band(_sweep(rows), 0.0).set_index("tone_hz")
    assert list(found.noise_v2) == [2e-10, 2.5e-10]


def test_the_sweep_holds_the_band_around_the_optimum():
    plan = build.model_plan.read(specification.load(SPEC))
    optimum = build.loops.optimum(plan)
    found = build.gains(plan)
    assert 0.0 in found
    for share in build.G_SHARES:
        assert any(math.isclose(value, optimum * share) for value in found)
