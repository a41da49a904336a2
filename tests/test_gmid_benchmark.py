import pytest

from douse.gmid import benchmark
from douse.gmid.grid import Grid

GRID = Grid(lengths={"nfet_01v8_lvt": (0.5, 1.0), "pfet_01v8_lvt": (0.5, 1.0, 2.0)}, widths=(1.0, 4.0), vgs_min=-0.1,
            vgs_step=0.1, vgs_max=1.3, vds=(0.0, 0.6, 1.26), vsb=(0.0, 1.26), temps=(-40.0, 125.0),
            corners=("tt", "ss", "ff"), supplies={"tt": 1.2, "ss": 1.14, "ff": 1.26})


def test_points_count_every_bias_of_every_device():
    total, noisy = benchmark.points(GRID)
    # 10 devices, 15 gate voltages, 3 drain and 2 body voltages, 2 temperatures and 3 corners
    assert total == 10 * 15 * 3 * 2 * 2 * 3
    # noise only with the body at the source and the drain above it
    assert noisy == 10 * 15 * 2 * 2 * 3


@pytest.mark.parametrize("device, sign", [("nfet_01v8_lvt", 1), ("pfet_01v8_lvt", -1)])
def test_point_deck_mirrors_the_pmos(device, sign):
    text = benchmark.deck(device, 0.5, 1.0, 0.6, 0.3, 0.2, True)
    lines = text.split("\n")
    assert f"vg g 0 dc {sign * 0.6:g} ac 1" in lines and f"vd d 0 dc {sign * 0.3:g}" in lines
    assert f"vb b 0 dc {-sign * 0.2:g}" in lines
    assert "noise v(out) vg lin 2 10 1000 1" in lines
    assert "noise" not in benchmark.deck(device, 0.5, 1.0, 0.6, 0.3, 0.2, False)
