import math
import os
import re
from pathlib import Path

from douse import spec as specification

ROOT = Path(__file__).resolve().parents[1]
GLOBALS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"


def kit_coefficient(device):
    text = GLOBALS.read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", text)
    assert match, f"{GLOBALS} has no threshold mismatch parameter for {device}"
    return float(match[1]) * 1e3


def test_fitted_coefficient_is_near_the_kit_parameter():
    # The kit draws delvto = A * agauss / sqrt(W L) with A in V um, so the fit of one device must land on it.
    record = specification.load(ROOT / "specs" / "dsm2.toml").section("comparator")["mismatch"]
    kit = kit_coefficient(record["device"])
    assert abs(record["single_mv_um"] / kit - 1) < 0.1
    assert math.isclose(record["avt_mv_um"], record["single_mv_um"] * math.sqrt(2), rel_tol=1e-3)


def test_pair_sigma_follows_from_the_coefficient():
    record = specification.load(ROOT / "specs" / "dsm2.toml").section("comparator")
    w, l, nf = (record["input"][key] for key in ("w", "l", "nf"))
    assert math.isclose(record["input_pair_sigma_mv"], record["mismatch"]["avt_mv_um"] / math.sqrt(w * nf * l), rel_tol=0.01)
