import json
import math
import shutil
from pathlib import Path

import pytest

from douse.gmid.table import MANIFEST, Tables, TableError, load

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
NFET = "nfet_01v8_lvt"
# one finger at tt, 27 C in moderate inversion
POINT = dict(device=NFET, corner="tt", temp=27, w=2, l=1.0, vgs=0.5, vds=0.6, vsb=0.0)


def at(tables, **changes):
    return tables.at(**{**POINT, **changes})


def peak_and_floor(tables, device, l, w=2):
    ratios = [at(tables, device=device, l=l, w=w, vgs=vgs) for vgs in tables.grid["vgs"]]
    ratios = [point["gm"] / point["id"] for point in ratios]
    return max(ratios), ratios[-1]


def damaged(tmp_path, corner, content):
    """A copy of the tables with one corner's file replaced by content."""
    folder = tmp_path / "gmid"
    folder.mkdir()
    shutil.copyfile(TABLES / MANIFEST, folder / MANIFEST)
    (folder / f"{corner}.pkl").write_bytes(content)
    # The intact files are linked rather than copied, to save 55 MB each.
    for path in TABLES.glob("*.pkl"):
        if path.name != f"{corner}.pkl":
            (folder / path.name).symlink_to(path)
    return folder


# inside the table

def test_a_point_inside_the_table_is_read(tables):
    point = at(tables)
    assert 1e-7 < point["id"] < 1e-3
    assert 1 < point["gm"] / point["id"] < 40


@pytest.mark.parametrize("device, l", [(NFET, 0.35), (NFET, 4.0), ("nfet_03v3_nvt", 0.5), ("nfet_03v3_nvt", 0.9)])
def test_length_at_either_end_of_the_table_is_read(tables, device, l):
    assert at(tables, device=device, l=l)["id"] > 0


@pytest.mark.parametrize("changes", [dict(vgs=-0.3), dict(vgs=1.275), dict(vds=0.0), dict(vds=1.26), dict(vsb=1.26),
                                     dict(w=1), dict(w=4), dict(temp=-40), dict(temp=125)])
def test_bias_at_the_edge_of_the_table_is_read(tables, changes):
    point = at(tables, **changes)
    assert all(math.isfinite(value) for value in point.values())
    assert point["cgg"] > 0


def test_noise_is_read_with_the_body_at_the_source(tables):
    assert at(tables, noise=True)["sid_white"] > 0


# model bin edges

NATIVE = dict(device="nfet_03v3_nvt", vgs=0.6, vds=0.3)


def test_length_under_a_bin_edge_reads_the_lower_bin(tables):
    # The kit's native bins meet at 0.6 um with the current 15 % apart there, so the table steps as ngspice does.
    under, edge = (at(tables, **NATIVE, l=l)["id"] for l in (0.59999, 0.6))
    assert edge < 0.9 * under
    assert under < at(tables, **NATIVE, l=0.59)["id"] < 1.05 * under
    assert at(tables, **NATIVE, l=0.6 + 1e-9)["id"] == pytest.approx(edge, rel=1e-6)


def test_table_without_a_grid_length_is_refused(tables):
    frame = tables.frame("tt")
    kept = frame[~((frame.device == "nfet_03v3_nvt") & (frame.l == 0.7))]
    cut = Tables(TABLES, tables.manifest, frames={"tt": kept})
    with pytest.raises(TableError, match="holds no nfet_03v3_nvt at L = 0.7 um, 27 C, W = 2 um"):
        at(cut, **NATIVE, l=0.75)
    assert at(cut, l=1.2)["id"] == at(tables, l=1.2)["id"]


def test_table_missing_a_row_under_an_edge_is_refused(tables):
    frame = tables.frame("tt")
    row = frame.index[(frame.device == "nfet_03v3_nvt") & (frame.l == 0.59999) & (frame.w == 2) & (frame.temp == 27)][0]
    cut = Tables(TABLES, tables.manifest, frames={"tt": frame.drop(index=row)})
    with pytest.raises(TableError, match="holds .* rows for nfet_03v3_nvt at 27 C and W = 2 um, not"):
        at(cut, **NATIVE, l=0.55)


# outside the table

@pytest.mark.parametrize("changes, words", [
    (dict(device="nokit_fet"), "no table for device 'nokit_fet'"),
    (dict(corner="tt_mm"), "no table for corner 'tt_mm'"),
    (dict(temp=60), "temperature 60 C is not tabulated"),
    (dict(w=3), "finger width 3 um is not tabulated"),
    (dict(w=0.5), "finger width 0.5 um is not tabulated"),
    (dict(l=0.34), "L of nfet_01v8_lvt 0.34 lies outside"),
    (dict(l=4.01), "L of nfet_01v8_lvt 4.01 lies outside"),
    (dict(device="nfet_03v3_nvt", l=0.49), "L of nfet_03v3_nvt 0.49 lies outside"),
    (dict(device="nfet_03v3_nvt", l=0.91), "L of nfet_03v3_nvt 0.91 lies outside"),
    (dict(vgs=-0.301), "vgs -0.301 lies outside"),
    (dict(vgs=1.276), "vgs 1.276 lies outside"),
    (dict(vds=-0.001), "vds -0.001 lies outside"),
    (dict(vds=1.261), "vds 1.261 lies outside"),
    (dict(vsb=-0.001), "vsb -0.001 lies outside"),
    (dict(vsb=1.261), "vsb 1.261 lies outside"),
    (dict(vsb=0.3, noise=True), "noise is tabulated with the body at the source only"),
    (dict(vds=0.0, noise=True), "noise is tabulated from vds = 0.05 V"),
])
def test_point_outside_the_table_is_refused(tables, changes, words):
    with pytest.raises(TableError, match=words.replace("(", r"\(")):
        at(tables, **changes)


@pytest.mark.parametrize("device, l", [(NFET, 1.0), ("pfet_01v8_lvt", 0.5), ("nfet_03v3_nvt", 0.7)])
def test_gm_id_up_to_the_peak_is_found(tables, device, l):
    peak, floor = peak_and_floor(tables, device, l)
    for gm_id in (peak * (1 - 1e-6), floor * (1 + 1e-6)):
        found = tables.lookup(device, "tt", 27, gm_id, l, 0.6, w=2, noise=False)
        assert found["gm_id"] == pytest.approx(gm_id, rel=1e-4)


@pytest.mark.parametrize("device, l", [(NFET, 1.0), ("pfet_01v8_lvt", 0.5), ("nfet_03v3_nvt", 0.7)])
def test_gm_id_above_the_peak_is_refused(tables, device, l):
    peak, _ = peak_and_floor(tables, device, l)
    with pytest.raises(TableError, match="is above the largest"):
        tables.lookup(device, "tt", 27, peak * 1.001, l, 0.6, w=2, noise=False)


@pytest.mark.parametrize("device, l", [(NFET, 1.0), ("pfet_01v8_lvt", 0.5), ("nfet_03v3_nvt", 0.7)])
def test_gm_id_below_the_table_is_refused(tables, device, l):
    _, floor = peak_and_floor(tables, device, l)
    with pytest.raises(TableError, match="lies below the table"):
        tables.lookup(device, "tt", 27, floor * 0.999, l, 0.6, w=2, noise=False)


def test_lookup_refuses_an_unknown_device_and_noise_off_the_source(tables):
    with pytest.raises(TableError, match="no table for device 'nokit_fet'"):
        tables.lookup("nokit_fet", "tt", 27, 10, 1.0, 0.6)
    with pytest.raises(TableError, match="noise is tabulated with the body at the source only"):
        tables.lookup(NFET, "tt", 27, 10, 1.0, 0.6, vsb=0.3, noise=True)


# damaged tables

def test_missing_manifest_is_refused(tmp_path):
    with pytest.raises(TableError, match="no gm/ID tables at .*no manifest.json"):
        load(tmp_path)


@pytest.mark.parametrize("text", ['{"kit": "sky130", "grid": {', '{"kit": "sky130"}', "[]",
                                  '{"grid": {"lengths": {}, "widths": [1], "vgs": [0], "vds": [0], "vsb": [0], '
                                  '"temps": [27]}, "corners": {"tt": {"file": "tt.pkl"}}}'])
def test_garbled_manifest_is_refused(tmp_path, text):
    (tmp_path / MANIFEST).write_text(text)
    with pytest.raises(TableError, match="is not a whole manifest"):
        load(tmp_path)


def test_manifest_naming_an_absent_file_is_refused(tables, tmp_path):
    manifest = json.loads((TABLES / MANIFEST).read_text())
    (tmp_path / MANIFEST).write_text(json.dumps(manifest))
    with pytest.raises(TableError, match="tt.pkl is missing from the tables"):
        load(tmp_path)


def test_linked_copy_of_intact_tables_is_read(tables, tmp_path):
    folder = damaged(tmp_path, "tt", (TABLES / "tt.pkl").read_bytes())
    assert at(load(folder))["id"] == at(tables)["id"]


def test_truncated_table_is_refused(tables, tmp_path):
    content = (TABLES / "tt.pkl").read_bytes()
    truncated = load(damaged(tmp_path, "tt", content[:len(content) // 2]))
    with pytest.raises(TableError, match="tt.pkl does not match its manifest: the file is truncated or altered"):
        at(truncated)
    assert at(truncated, corner="ss")["id"] == at(tables, corner="ss")["id"]


def test_table_of_another_corner_is_refused(tables, tmp_path):
    replaced = load(damaged(tmp_path, "tt", (TABLES / "ss.pkl").read_bytes()))
    with pytest.raises(TableError, match="tt.pkl does not match its manifest"):
        at(replaced)
