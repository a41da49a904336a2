from pathlib import Path

import pytest

from douse import spec as specification
from douse.circuits import cells
from douse.kit import KitError, open_kit
from douse.spice.run import SpiceError, body, header, problems, run, section, values

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cmp_offset.sp"
CASES = ROOT / "tests" / "cases"
PROBED = ("xmin1_0", "xmin2_0", "xmln1", "xmln2")
PRINT_DRAW = "print " + " ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[delvto]" for name in PROBED)

# Each pass starts from a fresh operating point, decides once at -50 mV and then once at the trial level, which is
# set as the clock falls. The flip moves by about 0.5 mV with the previous decision, and the bench measures it
# after a low one.
BISECTION = """dsm2_cmp offset by bisection over single decisions after a low one
xdut inp inn clk dout doutb vdd 0 dsm2_cmp
vsup vdd 0 {vdd}
cout dout 0 50f
coutb doutb 0 50f
vdiff diff 0 pwl(0 -50m 200n -50m 200.001n 0)
vcm cm 0 0.6
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
.options reltol=3e-4
.control
PRINT_DRAW
let low = -32m
let high = 32m
let pass = 0
while pass < 14
  let middle = (low + high)/2
  alter @vdiff[pwl] = [ 0 -50m 200n -50m 200.001n $&middle ]
  tran 0.5n 350n
  meas tran before find v(dout) at=190n
  meas tran decided find v(dout) at=340n
  echo "before$&pass = $&before"
  echo "decision$&pass = $&decided"
  if decided > 0.6
    let high = middle
  else
    let low = middle
  end
  let pass = pass + 1
end
let flip_mv = (low + high)/2*1000
print flip_mv
.endc
""".replace("PRINT_DRAW", PRINT_DRAW)

# The search reports the middle of its last code of 62.5 uV, the bisection the middle of 3.9 uV. Over eleven
# samples on the schematic at tt, 27 C (the nominal and seeds 1 to 10) the two differed by at most 0.072 mV, so
# 0.04 mV is allowed on top of one code.
CODE_MV = 64 / 2**10
AGREEMENT_MV = CODE_MV + 0.04


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "dsm2_cmp.spice"
    path.write_text(cells.netlists(specification.load(ROOT / "specs" / "dsm2.toml"))["dsm2_cmp"])
    return path


def sample(figures):
    return [figures[f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[delvto]"] for name in PROBED]


# search against bisection

# With one mismatch draw per finger, seeds 3 and 4 flip at +4.7 mV and +6.5 mV and seed 7 at -4.2 mV, so a search
# that moved the wrong way or read DOUT inverted would miss at least one of them.
@pytest.mark.spice
@pytest.mark.parametrize("seed, sign", [(3, 1), (4, 1), (7, -1)])
def test_search_agrees_with_bisection(netlist, tmp_path, seed, sign):
    search = run(BENCH, tmp_path / "search", seed=seed, netlists=[netlist], extra=[".control", PRINT_DRAW, ".endc"],
                 want=["offset_mv", "t_decide_ns", "i_static_ua"])
    bisection = run(BISECTION, tmp_path / "bisection", seed=seed, netlists=[netlist], want=["flip_mv"])

    assert sample(search) == sample(bisection)
    assert len(set(sample(search))) == len(PROBED)
    before = [bisection[f"before{index}"] for index in range(14)]
    decisions = [bisection[f"decision{index}"] for index in range(14)]
    assert all(value < 0.12 for value in before), before
    assert all(value < 0.12 or value > 1.08 for value in decisions), decisions
    assert sign * bisection["flip_mv"] > 1
    assert abs(search["offset_mv"] - bisection["flip_mv"]) < AGREEMENT_MV


@pytest.mark.spice
def test_bench_reports_the_slower_edge_and_the_larger_draw(netlist, tmp_path):
    figures = run(BENCH, tmp_path / "nominal", netlists=[netlist])
    assert figures["t_decide_ns"] == pytest.approx(max(figures["fall_ns"], figures["rise_ns"]) * 1e9, rel=1e-4)
    assert figures["i_static_ua"] == pytest.approx(-min(figures["i_low"], figures["i_high"]) * 1e6, rel=1e-4)
    assert abs(figures["offset_mv"]) < 1


# Stand-ins built from ideal elements, with their edges and draws known by construction. The bench puts the
# half-supply crossings of the RC stages up to 0.05 ns from RC*ln(2), because it interpolates between time points
# a few ns apart, so we allow 0.2 ns. That is well below the 3 ns between the two edges of either stand-in.
# The supply current comes from one behavioural source, so the draws must match to within 0.01 uA.
@pytest.mark.spice
@pytest.mark.parametrize("name, fall_ns, rise_ns, low_ua, high_ua, decide_ns, static_ua", [
    ("cmp_fall_slow.spice", 5, 2, 20, 35, 5, 35),
    ("cmp_rise_slow.spice", 3, 7, 40, 25, 7, 40),
])
def test_bench_picks_the_slower_edge_and_the_larger_draw_in_either_order(
        tmp_path, name, fall_ns, rise_ns, low_ua, high_ua, decide_ns, static_ua):
    figures = run(BENCH, tmp_path, netlists=[CASES / name], want=["t_decide_ns", "i_static_ua"])

    assert figures["fall_ns"] * 1e9 == pytest.approx(fall_ns, abs=0.2)
    assert figures["rise_ns"] * 1e9 == pytest.approx(rise_ns, abs=0.2)
    assert -figures["i_low"] * 1e6 == pytest.approx(low_ua, abs=0.01)
    assert -figures["i_high"] * 1e6 == pytest.approx(high_ua, abs=0.01)

    assert figures["t_decide_ns"] == pytest.approx(decide_ns, abs=0.2)
    assert figures["i_static_ua"] == pytest.approx(static_ua, abs=0.01)


# Stand-in with a known flip, from the slow-fall stand-in with its input comparison moved by the offset
@pytest.fixture
def offset_standin(tmp_path):
    def make(offset_mv):
        text = (CASES / "cmp_fall_slow.spice").read_text()
        assert text.count("v(INP) > v(INN)") == 1
        path = tmp_path / f"standin_{offset_mv}.spice"
        path.write_text(text.replace("v(INP) > v(INN)", f"v(INP) - v(INN) > {offset_mv}m"))
        return path

    return make


@pytest.mark.spice
@pytest.mark.parametrize("offset_mv", [1.3, -1.3, 31.9, -31.9])
def test_search_finds_a_known_flip_within_half_a_code(offset_standin, tmp_path, offset_mv):
    figures = run(BENCH, tmp_path, netlists=[offset_standin(offset_mv)], want=["offset_mv"])
    assert abs(figures["offset_mv"] - offset_mv) <= CODE_MV / 2


@pytest.mark.spice
@pytest.mark.parametrize("offset_mv", [32.1, -32.1, 45])
def test_flip_beyond_the_reach_fails_the_run(offset_standin, tmp_path, offset_mv):
    with pytest.raises(SpiceError, match="vflip"):
        run(BENCH, tmp_path, netlists=[offset_standin(offset_mv)], want=["offset_mv"])


# runner

@pytest.mark.spice
def test_runner_refuses_a_garbled_deck(tmp_path):
    with pytest.raises(SpiceError, match="run.sp"):
        run("garbled\nr1 a 0 1k\nxq a b nosuchcell\n.op\n", tmp_path)


@pytest.mark.spice
def test_runner_refuses_a_missing_figure(tmp_path):
    deck = "divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.meas tran half find v(b) at=5n\n"
    assert run(deck, tmp_path / "present", want=["half"])["half"] == pytest.approx(0.6)
    with pytest.raises(SpiceError, match="no value printed for offset_mv"):
        run(deck, tmp_path / "absent", want=["half", "offset_mv"])


@pytest.mark.spice
def test_runner_refuses_a_failed_measure(tmp_path):
    deck = "divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.meas tran late when v(b)=2 rise=1\n"
    with pytest.raises(SpiceError, match="late"):
        run(deck, tmp_path)


@pytest.mark.spice
def test_runner_stops_at_its_time_out(tmp_path):
    deck = "slow\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 1m\n.meas tran last find v(b) at=1m\n"
    with pytest.raises(SpiceError, match="longer than 2 s"):
        run(deck, tmp_path, timeout=2)


def test_runner_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        run("title\n.op\n", tmp_path, netlists=[tmp_path / "absent.spice"])


def test_header_draws_mismatch_only_with_a_seed():
    assert ".param MC_MM_SWITCH=0" in header("tt", 27, 1.2)
    assert ".param MC_MM_SWITCH=1" in header("tt", 27, 1.2, seed=1)
    assert ".option seed=1" in header("tt", 27, 1.2, seed=1)
    assert not any(line.startswith(".lib") for line in header("ss", -40, 1.14, seed=2))


def test_header_names_the_corner_files():
    cards = header("ff", 125, 1.26)
    assert any(line.endswith('parameters_fet_ff.spice"') for line in cards)
    assert ".temp 125" in cards and ".param vdd=1.26" in cards


def test_section_absent_from_the_library_is_refused(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.include tt.spice\n.endl tt\n")
    assert section(library, "tt") == [f'.include "{tmp_path / "tt.spice"}"']
    with pytest.raises(SpiceError, match="no section nokit"):
        section(library, "nokit")


@pytest.mark.parametrize("seed", [0, True, 1.5])
def test_header_refuses_a_bad_seed(seed):
    with pytest.raises(SpiceError, match="seed"):
        header("tt", 27, 1.2, seed=seed)


def test_header_refuses_an_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        header("tt", 27, 1.2, kit=open_kit("nokit"))


def test_deck_without_cards_is_refused():
    with pytest.raises(SpiceError, match="title line"):
        body("just a title\n.end\n")
    assert body("title\nr1 a 0 1k\n.end\n") == ("title", ["r1 a 0 1k"])


def test_absent_deck_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no deck"):
        body(tmp_path / "absent.sp")


def test_values_take_the_first_number_and_the_last_line():
    text = "rise_ns = 6.7e-09 targ= 8.0e-05 trig= 7.9e-05\nrise_ns = 7.0e-09\nStack = 0 bytes.\nnote = none\n"
    assert values(text) == {"rise_ns": 7.0e-09}


def test_problems_find_errors_and_failed_measures():
    text = "Error: measure  late  when(WHEN) : out of interval\n .meas tran late when v(b)=2 rise=1 failed!\nlate = failed\n"
    found = problems(text)
    assert any("out of interval" in line for line in found)
    assert "measure late failed" in found
    assert problems("half = 6.0e-01\n") == []
