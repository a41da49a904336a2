import copy
import re
from pathlib import Path

import pytest

from douse import spec as specification
from douse.circuits import comparator, netlist
from douse.circuits.netlist import Mos, NetlistError, Subckt
from douse.spec import SpecError

SPEC = Path(__file__).resolve().parents[1] / "specs" / "dsm2.toml"


@pytest.fixture
def spec():
    return specification.load(SPEC)


def changed(spec, group, **values):
    table = copy.deepcopy(spec.table)
    table["comparator"][group].update(values)
    return specification.Spec(spec.path, table)


def written(spec):
    cell = comparator.comparator(spec)
    return cell, netlist.spice(cell, ["test"])


# length and width limits

def test_length_at_floor_is_taken(spec):
    cell = comparator.comparator(changed(spec, "latch_n", l=0.35))
    assert cell.device("MLN1").l == 0.35


@pytest.mark.parametrize("group", ["input", "latch_n", "tail"])
def test_length_under_floor_is_refused(spec, group):
    with pytest.raises(NetlistError, match="L = 0.349 um is under the minimum 0.35 um"):
        comparator.comparator(changed(spec, group, l=0.349))


def test_width_at_kit_minimum_is_taken(spec):
    assert comparator.comparator(changed(spec, "nand_n", w=0.42)).device("MNA1N1").w == 0.42


@pytest.mark.parametrize("group", ["nand_n", "buffer_p"])
def test_width_under_kit_minimum_is_refused(spec, group):
    with pytest.raises(NetlistError, match="under the minimum 0.42 um"):
        comparator.comparator(changed(spec, group, w=0.419))


def test_off_pmos_at_one_micron_is_taken(spec):
    assert comparator.comparator(changed(spec, "latch_p", l=1.0)).device("MLP2").l == 1.0


@pytest.mark.parametrize("group, device", [("latch_p", "MLP1"), ("precharge", "MPRE1"), ("nand_p", "MNA1P"), ("buffer_p", "MINV1P")])
def test_off_pmos_under_one_micron_is_refused(spec, group, device):
    with pytest.raises(NetlistError, match=f"{device}: a PMOS that sits off needs L of at least 1.0 um"):
        comparator.comparator(changed(spec, group, l=0.999))


def test_every_pmos_is_held_to_the_off_rule(spec):
    cell = comparator.comparator(spec)
    assert {one.name for one in cell.devices if one.polarity == "p"} == set(comparator.OFF_PMOS)


def test_off_list_naming_an_absent_device_is_refused():
    cell = Subckt("one", ["A"], [Mos("M1", "pfet_01v8_lvt", "A", "A", "A", "A", 1.0, 1.0)])
    with pytest.raises(NetlistError, match="no device M9"):
        netlist.check(cell, ("M1", "M9"))


def test_off_list_naming_an_nmos_is_refused():
    cell = Subckt("one", ["A"], [Mos("M1", "nfet_01v8_lvt", "A", "A", "A", "A", 1.0, 1.0)])
    with pytest.raises(NetlistError, match="listed as an off PMOS"):
        netlist.check(cell, ("M1",))


# garbled or missing record

def test_missing_section_is_refused(spec):
    table = copy.deepcopy(spec.table)
    del table["comparator"]
    with pytest.raises(SpecError, match=r"no \[comparator\] section"):
        comparator.comparator(specification.Spec(spec.path, table))


def test_section_that_is_no_table_is_refused(spec):
    table = copy.deepcopy(spec.table)
    table["comparator"] = 5
    with pytest.raises(NetlistError, match=r"\[comparator\] must be a table"):
        comparator.comparator(specification.Spec(spec.path, table))


def test_missing_group_is_refused(spec):
    table = copy.deepcopy(spec.table)
    del table["comparator"]["latch_p"]
    with pytest.raises(NetlistError, match=r"\[comparator\] has no latch_p"):
        comparator.comparator(specification.Spec(spec.path, table))


def test_group_that_is_no_table_is_refused(spec):
    table = copy.deepcopy(spec.table)
    table["comparator"]["tail"] = "2 by 0.5"
    with pytest.raises(NetlistError, match="tail must be a table"):
        comparator.comparator(specification.Spec(spec.path, table))


@pytest.mark.parametrize("values, message", [
    ({"w": "1.0"}, "input.w must be a length"),
    ({"l": None}, "input.l must be a length"),
    ({"w": -1.0}, "input.w must be a length"),
    ({"l": True}, "input.l must be a length"),
    ({"nf": 4.0}, "input.nf must be a whole number"),
    ({"nf": True}, "input.nf must be a whole number"),
    ({"nf": 0}, "input.nf must be a whole number"),
])
def test_garbled_entry_is_refused(spec, values, message):
    with pytest.raises(NetlistError, match=message):
        comparator.comparator(changed(spec, "input", **values))


@pytest.mark.parametrize("nf", [2, 6])
def test_input_fingers_off_the_common_centroid_are_refused(spec, nf):
    with pytest.raises(NetlistError, match="multiple of 4"):
        comparator.comparator(changed(spec, "input", nf=nf))


def test_input_fingers_on_the_common_centroid_are_taken(spec):
    assert comparator.comparator(changed(spec, "input", nf=8)).device("MIN2").nf == 8


# written netlist

def test_netlist_has_every_port_and_device(spec):
    cell, text = written(spec)
    subckt = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert subckt[1] == "dsm2_cmp"
    assert subckt[2].split() == comparator.PORTS
    names = re.findall(r"(?m)^X(\S+) ", text)
    assert names == [name for one in cell.devices for name in one.names()]
    assert {"MTAIL", "MIN1_0", "MIN1_3", "MIN2_0", "MIN2_3", "MDUM1", "MDUM2", "MLN1", "MLN2", "MLP1", "MLP2",
            "MPRE1", "MPRE2", "MPRE3", "MPRE4", "MINV1P", "MINV1N", "MINV2P", "MINV2N"} <= set(names)
    assert text.rstrip().endswith(".ends dsm2_cmp")


def test_netlist_gives_each_input_finger_as_an_instance(spec):
    cell, text = written(spec)
    w, l, nf = comparator.sizes(spec)["input"]
    lines = re.findall(r"(?m)^XMIN1_\d+ x1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt (.*)$", text)
    assert len(lines) == nf
    for line in lines:
        given = dict(word.split("=") for word in line.split())
        assert float(given["W"]) == pytest.approx(w)
        assert float(given["L"]) == pytest.approx(l)
        assert int(given["nf"]) == 1
        # Every strip of the pair lies between two gates, as the common-centroid row draws it
        assert float(given["ad"]) == float(given["as"]) == pytest.approx(w * netlist.INNER_STRIP_UM / 2, abs=1e-4)


def test_dummies_are_single_fingers_tied_to_the_tail(spec):
    cell = comparator.comparator(spec)
    for name in ("MDUM1", "MDUM2"):
        one = cell.device(name)
        assert (one.d, one.g, one.s, one.nf) == ("tail", "tail", "tail", 1)
