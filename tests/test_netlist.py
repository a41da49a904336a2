import pytest

from douse.circuits.netlist import (END_STRIP_UM, INNER_STRIP_UM, Mos, NetlistError, Subckt, cards, check,
                                    finger_names, spice)
from douse.layout import primitives

N = "nfet_01v8_lvt"
END = (0.285 * 2, 2 * (2 + 0.285))
INNER = (0.28 * 2 / 2, 2 + 0.28)


def device(nf, shared=(), name="M1"):
    return Mos(name, N, "d", "g", "s", "b", 2.0, 0.5, nf, shared=shared)


def strips(one):
    """(drain, source) of each finger as (area, perimeter) pairs."""
    return [((ad, pd), (as_, ps)) for _, ad, as_, pd, ps in one.fingers()]


def close(found, wanted):
    return all(a == pytest.approx(b, abs=1e-12) for pair, other in zip(found, wanted) for a, b in zip(pair, other))


# junctions of each finger

def test_strips_are_the_drawn_columns():
    assert END_STRIP_UM == pytest.approx(primitives.END_COLUMN / 1000, abs=1e-12)
    assert INNER_STRIP_UM == pytest.approx(primitives.INNER_COLUMN / 1000, abs=1e-12)


def test_one_finger_owns_both_end_strips():
    (drain, source), = strips(device(1))
    assert close((drain, source), (END, END))


def test_two_fingers_share_their_drain():
    first, second = strips(device(2))
    assert close(first, (INNER, END)) and close(second, (INNER, END))


def test_three_fingers_end_on_a_drain():
    first, middle, last = strips(device(3))
    assert close(first, (INNER, END))
    assert close(middle, (INNER, INNER))
    assert close(last, (END, INNER))


def test_fingers_add_up_to_the_drawn_diffusion():
    for nf in range(1, 7):
        fingers = device(nf).fingers()
        area = sum(ad + as_ for _, ad, as_, _, _ in fingers)
        assert area == pytest.approx(2.0 * (2 * END_STRIP_UM + (nf - 1) * INNER_STRIP_UM), rel=1e-12)


def test_shared_sources_put_every_strip_between_two_gates():
    assert all(close(one, (INNER, INNER)) for one in strips(device(4, ("s",))))


@pytest.mark.parametrize("shared, wanted", [(("d",), (INNER, END)), (("s",), (END, INNER)),
                                            (("d", "s"), (INNER, INNER))])
def test_shared_end_strip_of_one_finger(shared, wanted):
    (found,) = strips(device(1, shared))
    assert close(found, wanted)


def test_shared_drain_of_an_odd_row_is_its_right_end():
    assert close(strips(device(3, ("d",)))[-1], (INNER, INNER))
    assert close(strips(device(3, ("d",)))[0], (INNER, END))


# cards

def test_each_finger_is_an_instance_of_its_own_width():
    lines = cards(device(3))
    assert [line.split()[0] for line in lines] == ["XM1_0", "XM1_1", "XM1_2"]
    assert all(" L=0.5 W=2 nf=1 " in line and " m=" not in line for line in lines)
    assert lines[1] == "XM1_1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28"


def test_one_finger_keeps_the_device_name():
    assert finger_names("MTAIL", 1) == ["MTAIL"]
    assert cards(device(1)) == ["XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.57 as=0.57 pd=4.57 "
                                "ps=4.57"]


def test_subcircuit_holds_every_finger():
    cell = Subckt("cell", ["d", "g", "s", "b"], [device(2), device(1, name="M2")])
    check(cell)
    names = [line.split()[0] for line in spice(cell, ["test"]).split("\n") if line.startswith("X")]
    assert names == ["XM1_0", "XM1_1", "XM2"]


# refused records

@pytest.mark.parametrize("shared", [("g",), "d", ["d"], ("d", "x")])
def test_garbled_shared_terminals_are_refused(shared):
    with pytest.raises(NetlistError, match="shared names terminals"):
        check(Subckt("cell", ["d"], [device(2, shared)]))


def test_finger_named_as_another_device_is_refused():
    with pytest.raises(NetlistError, match="M1_0 repeat"):
        check(Subckt("cell", ["d"], [device(2), device(1, name="M1_0")]))
