import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.gmid import sweep
from douse.gmid.build import build
from douse.gmid.grid import BELOW_EDGE, Grid, GridError, bin_edges, grid, join_cards, model_cards
from douse.gmid.table import TableError, load
from douse.kit import KitError, open_kit
from douse.spice.raw import RawError, read
from douse.spice.run import SpiceError, run

ROOT = Path(__file__).resolve().parents[1]
TINY = ROOT / "tests" / "cases" / "gmid_tiny.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tiny") / "gmid"
    build(specification.load(TINY), out, jobs=2, extras=False)
    return out


# grid

def test_worked_example_grid_reaches_the_supply_and_below_zero():
    found = grid(specification.load(ROOT / "specs" / "dsm2.toml"))
    assert found.vgs[0] < 0 and found.vgs[-1] >= 1.26 and found.vds[-1] >= 1.26 and found.vsb[-1] >= 1.26
    assert len(found.lengths["nfet_01v8_lvt"]) >= 7 and len(found.lengths["pfet_01v8_lvt"]) >= 7
    assert found.lengths["nfet_01v8_lvt"][0] == 0.35 and found.lengths["nfet_01v8_lvt"][-1] == 4.0
    assert set(found.corners) == {"tt", "ss", "ff", "sf", "fs"} and found.temps == (-40.0, 27.0, 125.0)


@pytest.mark.parametrize("old, new, words, error", [
    ("nfet_01v8_lvt = [0.5, 1.0]", "nokit_fet = [0.5, 1.0]", "unknown device 'nokit_fet'", KitError),
    ("nfet_01v8_lvt = [0.5, 1.0]", "nfet_01v8_lvt = [0.34, 1.0]", "under 0.35", GridError),
    ("nfet_01v8_lvt = [0.5, 1.0]", "nfet_01v8_lvt = [1.0, 0.5]", "rise strictly", GridError),
    ("nfet_01v8_lvt = [0.5, 1.0]", "nfet_01v8_lvt = [0.5]", "at least two lengths", GridError),
    ("nfet_01v8_lvt = [0.5, 1.0]", "nfet_01v8_lvt = [0.5, \"1\"]", "no number", GridError),
    ("vds = [0.0, 0.6, 1.26]", "vds = [0.0, 0.6, 1.25]", "vds must reach the highest supply", GridError),
    ("vsb = [0.0, 1.26]", "vsb = [0.3, 1.26]", "vsb must start at 0", GridError),
    ("vgs_step = 0.075", "vgs_step = 0.07", "whole steps", GridError),
    ("vgs_min = -0.075", "vgs_min = 0.075", "at or below 0", GridError),
    ("vgs_max = 1.275", "vgs_max = 1.2", "vgs must reach the highest supply", GridError),
    ("widths = [1.0]", "widths = [0.4]", "under 0.42", GridError),
    ("widths = [1.0]", "widths = []", "list of numbers", GridError),
])
def test_bad_grid_fails(old, new, words, error, edited):
    with pytest.raises(error, match=words):
        grid(edited(TINY, old, new))


def test_grid_just_at_its_limits_passes(edited):
    found = grid(edited(TINY, "nfet_01v8_lvt = [0.5, 1.0]", "nfet_01v8_lvt = [0.35, 1.0]"))
    assert found.lengths["nfet_01v8_lvt"] == (0.35, 1.0)
    found = grid(edited(TINY, "widths = [1.0]", "widths = [0.42]"))
    assert found.widths == (0.42,)


# model bin edges

BINNED = """* two bins of a stand-in model
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt d g s b demo_model l = {l} w = {w}
.model demo_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6
* a comment between continuation lines
+ wmin = 1E-6 wmax = 4E-6
.model demo_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 4E-6
.ends sky130_fd_pr__nfet_01v8_lvt
.model other_model.1 nmos lmin = 3E-7 lmax = 5E-7
"""


def cards(text):
    return join_cards(text.split("\n"))


def test_bin_edges_are_the_lmin_and_lmax_of_the_bins():
    assert bin_edges(cards(BINNED), "nfet_01v8_lvt") == (0.5, 1.0, 2.0)
    first, second = BINNED.index(".model demo_model.1"), BINNED.index(".model demo_model.2")
    end = BINNED.index(".ends")
    swapped = BINNED[:first] + BINNED[second:end] + BINNED[first:second] + BINNED[end:]
    assert bin_edges(cards(swapped), "nfet_01v8_lvt") == (0.5, 1.0, 2.0)


def test_unbinned_model_has_no_edges_and_other_models_do_not_count():
    text = BINNED.replace("lmin = 1E-6 lmax = 2E-6", "").replace("lmin = 5E-7 lmax = 1E-6", "")
    assert bin_edges(cards(text), "nfet_01v8_lvt") == ()
    text = BINNED.replace(".model demo_model.1 nmos", ".model other_model.2 nmos")
    assert bin_edges(cards(text), "nfet_01v8_lvt") == (0.5, 1.0)


@pytest.mark.parametrize("old, new, words", [
    ("sky130_fd_pr__nfet_01v8_lvt d g s b mult=1", "sky130_fd_pr__nfet_01v8_hvt d g s b mult=1", "no subcircuit"),
    ("Msky130_fd_pr__nfet_01v8_lvt d g s b demo_model l = {l} w = {w}", "", "no subcircuit"),
    ("demo_model l = {l}", "missing_model l = {l}", "no model card missing_model"),
    ("lmin = 1E-6", "lmin = one", "lmin of model demo_model.1 is 'one', which is no number"),
    ("lmax = 1E-6", "lmax = {l_edge}", "lmax of model demo_model.2 is '{l_edge}', which is no number"),
    ("lmin = 5E-7", "lmin = 0", "lmin of model demo_model.2 is 0, which is no length"),
])
def test_garbled_model_library_fails(old, new, words):
    assert old in BINNED
    with pytest.raises(KitError, match=re.escape(words)):
        bin_edges(cards(BINNED.replace(old, new, 1)), "nfet_01v8_lvt")


def test_kit_native_device_changes_bin_at_0p6_um():
    found = bin_edges(model_cards(open_kit(), ["tt", "sf"]), "nfet_03v3_nvt")
    assert found == (0.5, 0.6, 0.908)


def test_worked_example_sweeps_each_bin_edge_and_just_under_it():
    found = grid(specification.load(ROOT / "specs" / "dsm2.toml"))
    assert found.edges == {"nfet_01v8_lvt": (0.5, 1.0, 2.0, 4.0), "pfet_01v8_lvt": (0.5, 1.0, 1.5, 2.0, 4.0),
                           "nfet_03v3_nvt": (0.6,)}
    assert found.swept("nfet_03v3_nvt") == (0.5, 0.59999, 0.6, 0.7, 0.8, 0.9)


@pytest.mark.parametrize("lengths, edges", [
    ("[0.5, 1.0]", (1.0,)),  # 0.5 on the first length, 1.0 on the last, 2.0 past it
    ("[0.49, 0.99]", (0.5,)),  # 0.5 just above the first length, 1.0 just past the last
])
def test_only_edges_inside_the_lengths_are_swept(edited, lengths, edges):
    found = grid(edited(TINY, "nfet_01v8_lvt = [0.5, 1.0]", f"nfet_01v8_lvt = {lengths}"))
    assert found.edges["nfet_01v8_lvt"] == edges


@pytest.mark.parametrize("edge, swept", [
    (1.0, (0.5, 1.0 - BELOW_EDGE, 1.0)),
    (0.5 + 2 * BELOW_EDGE, (0.5, 0.5 + BELOW_EDGE, 0.5 + 2 * BELOW_EDGE, 1.0)),
    # A point under an edge this close to the first length would lie on it, so the edge is swept alone.
    (0.5 + BELOW_EDGE, (0.5, 0.5 + BELOW_EDGE, 1.0)),
])
def test_a_point_under_an_edge_stays_above_the_first_length(edge, swept):
    stand_in = Grid({"nfet_01v8_lvt": (0.5, 1.0)}, (1.0,), 0.0, 0.1, 1.2, (0.0, 1.26), (0.0, 1.26), (27.0,), ("tt",),
                    {"tt": 1.2}, {"nfet_01v8_lvt": (edge,)})
    assert stand_in.swept("nfet_01v8_lvt") == pytest.approx(swept, abs=1e-12)
    assert len(stand_in.devices()) == len(swept)


def test_missing_grid_record_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text(TINY.read_text().split("[gmid]")[0])
    with pytest.raises(Exception, match=r"no \[gmid\] section"):
        grid(specification.load(path))


# deck

def test_deck_sweeps_each_bias_once_and_mirrors_the_pmos():
    found = grid(specification.load(TINY))
    text = sweep.deck(found)
    instances = [line for line in text.split("\n") if line.startswith("X")]
    # Both devices change model bin at 1 um, so each is swept there and just under it as well.
    assert len(instances) == 6
    assert instances[0].startswith("X1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1")
    assert instances[1].startswith("X2 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.99999 W=1 nf=1")
    assert instances[3].startswith("X4 dp gp s bp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1")
    assert text.count("\ndc vg -0.075 1.275 0.075\n") == len(found.vds) * len(found.vsb) * len(found.temps)
    # Noise runs at every gate voltage of every drain voltage above zero, with the body at the source.
    analyses = len(found.noise_vds) * len(found.vgs) * len(found.temps)
    assert text.count("\nnoise v(out) vg lin 2 10 1000 1\n") == analyses
    assert text.index("delete all") < text.index("noise v(out)") and "alter vb dc=0\n" in text


# built tables

def test_build_writes_a_whole_manifest_and_no_partial_folder(built):
    manifest = json.loads((built / "manifest.json").read_text())
    assert set(manifest["corners"]) == {"tt", "ss"}
    assert not (built.parent / "gmid.partial").exists()
    assert (built.parent / "gmid-runs" / "ss" / "run.sp").is_file()
    assert not list((built.parent / "gmid-runs").glob("*/*.raw"))
    frame = load(built).frame("ss")
    assert len(frame) == 6 * 3 * 2 * 19 and list(frame.columns) == list(sweep.COLUMNS)


def test_noise_only_where_the_body_is_at_the_source(built):
    frame = load(built).frame("tt")
    noisy = frame[(frame.vsb == 0) & (frame.vds > 0)]
    assert np.isfinite(noisy.sid_white).all() and (noisy.sid_flicker_10 > noisy.sid_flicker_1k).all()
    assert frame[frame.vsb > 0].sid_white.isna().all() and frame[frame.vds == 0].sid_white.isna().all()


def test_slow_corner_carries_less_current_than_typical(built):
    tables = load(built)
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        typical = tables.at(device, "tt", 27, 1.0, 0.5, 0.7, 0.6)["id"]
        slow = tables.at(device, "ss", 27, 1.0, 0.5, 0.7, 0.6)["id"]
        assert slow < typical


def test_white_noise_lies_near_four_kt_gm(built):
    # Hand reference: channel thermal noise of a saturated device is 4 k T gamma gm with gamma between 2/3 and 2.
    found = load(built).at("nfet_01v8_lvt", "tt", 27, 1.0, 1.0, 0.6, 0.6, noise=True)
    gamma = found["sid_white"] / (4 * 1.380649e-23 * 300.15 * found["gm"])
    assert 0.5 < gamma < 2.5


def test_failed_run_leaves_no_table_behind(tmp_path, edited):
    out = tmp_path / "gmid"
    out.mkdir()
    (out / "manifest.json").write_text("{}")
    bad = edited(TINY, "pfet_01v8_lvt = [0.5, 1.0]", "nfet_03v3_nvt = [0.5, 0.95]")
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        build(bad, out, jobs=2, extras=False)
    assert not out.exists() and not (tmp_path / "gmid.partial").exists()
    with pytest.raises(TableError, match="no gm/ID tables"):
        load(out)


def test_short_raw_file_fails_the_corner(tmp_path):
    found = grid(specification.load(TINY))
    folder = tmp_path / "tt"
    run(sweep.deck(found), folder, corner="tt", temp=27)
    assert len(sweep.table(found, folder)) == 6 * 3 * 2 * 19
    data = (folder / "noise0.raw").read_bytes()
    (folder / "noise0.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(SpiceError, match="cut short|analyses"):
        sweep.table(found, folder)
    (folder / "noise0.raw").unlink()
    with pytest.raises(SpiceError, match="no raw file"):
        sweep.table(found, folder)


def test_sweep_at_other_bias_than_the_grid_fails(tmp_path, edited):
    folder = tmp_path / "tt"
    run(sweep.deck(grid(specification.load(TINY))), folder, corner="tt", temp=27)
    with pytest.raises(SpiceError, match="sweeps, not"):
        sweep.table(grid(edited(TINY, "vsb = [0.0, 1.26]", "vsb = [0.0, 1.2, 1.26]")), folder)


# raw files

DIVIDER = "divider\nv1 a 0 dc 0\nr1 a b 1k\nr2 b 0 3k\n.control\n{setup}\ndc v1 0 1 0.25\nwrite out.raw\ndc v1 0 2 1\nwrite out.raw\nquit\n.endc\n"


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_reader_reads_every_plot(tmp_path, kind):
    run(DIVIDER.format(setup=f"set filetype={kind}\nset appendwrite"), tmp_path)
    plots = read(tmp_path / "out.raw")
    assert len(plots) == 2
    assert plots[0]["v(b)"] == pytest.approx([0, 0.1875, 0.375, 0.5625, 0.75])
    assert plots[1]["v(b)"] == pytest.approx([0, 0.75, 1.5])
    with pytest.raises(RawError, match="no vector v\\(c\\)"):
        plots[0]["v(c)"]


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_reader_refuses_a_cut_file(tmp_path, kind):
    run(DIVIDER.format(setup=f"set filetype={kind}"), tmp_path)
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-9])
    with pytest.raises(RawError, match="cut short|holds .* words"):
        read(tmp_path / "cut.raw")


HEADER = b"Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ta\tvoltage\nValues:\n 0 1\n"


@pytest.mark.parametrize("old, new, words", [
    (b"Variables: 1", b"Variables: two", "does not state its size"),
    (b"Variables: 1", b"Variables: 2", "readable variables"),
    (b" 0 1\n", b" 0 one\n", "no number"),
    (b"Title: x\n", b"Title: x\nFlags: complex\n", "complex"),
    (b"No. Points: 1\nVariables:\n\t0\ta\tvoltage\nValues:\n 0 1\n", b"", "no data"),
])
def test_raw_reader_refuses_garbled_headers(tmp_path, old, new, words):
    assert old in HEADER
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(HEADER.replace(old, new))
    with pytest.raises(RawError, match=words):
        read(garbled)


def test_raw_reader_reads_the_ungarbled_header_and_refuses_a_missing_file(tmp_path):
    (tmp_path / "plain.raw").write_bytes(HEADER)
    assert read(tmp_path / "plain.raw")[0]["a"] == pytest.approx([1.0])
    with pytest.raises(RawError, match="no raw file"):
        read(tmp_path / "absent.raw")


def test_tables_interpolate_between_lengths_on_log_length(built):
    # 1 um is a bin edge of nfet_01v8_lvt, so the interval from 0.5 um ends at the length swept just under it.
    tables = load(built)
    top = 1.0 - BELOW_EDGE
    short, long = (tables.at("nfet_01v8_lvt", "tt", 27, 1.0, length, 0.825, 0.6)["id"] for length in (0.5, top))
    middle = tables.at("nfet_01v8_lvt", "tt", 27, 1.0, math.sqrt(0.5 * top), 0.825, 0.6)["id"]
    assert middle == pytest.approx(math.sqrt(short * long), rel=1e-9)


# second simulation of one device, written apart from the sweep deck

SINGLE = """{device} alone, op and noise
vg g 0 dc {gate} ac 1
vd d 0 dc {drain}
vs s 0 dc 0
vb b 0 dc {body}
* output in A/sqrt(Hz): the channel noise current returns through vs
hsense out 0 vs 1
x1 d g s b sky130_fd_pr__{device} L={l} W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print @m.x1.msky130_fd_pr__{device}[cgg] @m.x1.msky130_fd_pr__{device}[cgs] @m.x1.msky130_fd_pr__{device}[cdd]
print @m.x1.msky130_fd_pr__{device}[vth] @m.x1.msky130_fd_pr__{device}[vdsat] @m.x1.msky130_fd_pr__{device}[gmbs]
noise v(out) vg lin 2 10 1000 1
setplot noise1
let white = onoise.m.x1.msky130_fd_pr__{device}.id[1]^2
let flicker_low = onoise.m.x1.msky130_fd_pr__{device}.1overf[0]^2
let flicker_high = onoise.m.x1.msky130_fd_pr__{device}.1overf[1]^2
print white flicker_low flicker_high
quit
.endc
"""


@pytest.mark.parametrize("device, sign, l, vgs, vsb, tolerance", [
    ("nfet_01v8_lvt", 1, 1.0, 0.6, 0.0, 1e-3),
    ("pfet_01v8_lvt", -1, 0.5, 0.675, 0.0, 1e-3),
    ("nfet_01v8_lvt", 1, 0.5, 0.9, 1.26, 1e-3),
    # Between gate-voltage points the table interpolates; 75 mV steps in this grid, 25 mV in the worked example.
    ("nfet_01v8_lvt", 1, 1.0, 0.64, 0.0, 0.05),
])
def test_table_matches_a_separate_run_of_one_device(built, tmp_path, device, sign, l, vgs, vsb, tolerance):
    deck = SINGLE.format(device=device, gate=sign * vgs, drain=sign * 0.6, body=-sign * vsb, l=l)
    direct = run(deck, tmp_path, corner="tt", temp=27)
    table = load(built).at(device, "tt", 27, 1.0, l, vgs, 0.6, vsb, noise=vsb == 0)
    probe = f"@m.x1.msky130_fd_pr__{device}"
    pairs = {"cgg": direct[f"{probe}[cgg]"], "cgs": -direct[f"{probe}[cgs]"], "cdd": direct[f"{probe}[cdd]"],
             "vth": direct[f"{probe}[vth]"], "vdsat": direct[f"{probe}[vdsat]"], "gmb": direct[f"{probe}[gmbs]"],
             "sid_white": direct["white"], "sid_flicker_10": direct["flicker_low"], "sid_flicker_1k": direct["flicker_high"]}
    for name, value in pairs.items():
        if name in table:
            assert table[name] == pytest.approx(value, rel=tolerance), name
    if vsb == 0:
        assert table["sid_flicker_10"] > 50 * table["sid_flicker_1k"]
    else:
        assert "sid_white" not in table


@pytest.mark.parametrize("old, new, words", [
    ('kit = "sky130"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ('corners = ["tt", "ss"]', 'corners = ["tt", "nokit"]', "unknown corners"),
])
def test_unknown_kit_or_corner_builds_nothing(tmp_path, old, new, words, edited):
    with pytest.raises(specification.SpecError, match=words):
        build(edited(TINY, old, new), tmp_path / "gmid", extras=False)
    assert not (tmp_path / "gmid").exists()


def test_kit_missing_under_its_root_builds_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KitError, match="not installed"):
        build(specification.load(TINY), tmp_path / "gmid", extras=False)
    assert not (tmp_path / "gmid").exists()


def test_command_line_reports_a_bad_grid_and_builds_nothing(tmp_path, edited, capsys):
    from douse.cli import main

    bad = edited(TINY, "vsb = [0.0, 1.26]", "vsb = [0.3, 1.26]")
    assert main(["gmid", str(bad.path), "--out", str(tmp_path / "gmid")]) == 2
    assert "vsb must start at 0" in capsys.readouterr().err
    assert not (tmp_path / "gmid").exists()
    with pytest.raises(SystemExit):
        main(["gmid", str(TINY), "--out", str(tmp_path / "gmid"), "--jobs", "0"])
