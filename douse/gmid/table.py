"""Reading the gm/ID tables back, and looking a transistor up in them by bias or by gm/ID."""

import hashlib
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

DC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
NOISE = ("sid_white", "sid_flicker_10", "sid_flicker_1k")
MANIFEST = "manifest.json"


class TableError(Exception):
    pass


def digest(path):
    hasher = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            hasher.update(block)
    return hasher.hexdigest()


def _curve(xs, values, axis=-1):
    # Positive quantities are interpolated on their logarithm, which follows the exponential of weak inversion.
    values = np.asarray(values, dtype=float)
    if np.all(values > 0):
        inner = PchipInterpolator(xs, np.log(values), axis=axis)
        return lambda x: np.exp(inner(x))
    return PchipInterpolator(xs, values, axis=axis)


def _pchip(xs, values, x, axis=-1):
    return _curve(xs, values, axis)(x)


def _bracket(points, value, what):
    points = np.asarray(points)
    if value < points[0] - 1e-9 or value > points[-1] + 1e-9:
        raise TableError(f"{what} {value:g} lies outside the table, which spans {points[0]:g} to {points[-1]:g}")
    upper = int(np.clip(np.searchsorted(points, value), 1, len(points) - 1))
    lower = upper - 1
    return lower, upper


class Tables:
    """The tables of one build folder. Frames are read on first use and checked against the manifest."""

    def __init__(self, folder, manifest, frames=None):
        self.folder = Path(folder)
        self.manifest = manifest
        self.grid = manifest["grid"]
        self._frames = dict(frames or {})
        self._cubes = {}
        self._vds_curves = {}

    @property
    def corners(self):
        return tuple(self.manifest["corners"])

    def frame(self, corner):
        if corner not in self.manifest["corners"]:
            raise TableError(f"no table for corner {corner!r}; the tables hold {', '.join(self.corners)}")
        if corner not in self._frames:
            import pandas as pd

            entry = self.manifest["corners"][corner]
            path = self.folder / entry["file"]
            if not path.is_file():
                raise TableError(f"{path} is missing from the tables")
            if digest(path) != entry["sha256"]:
                raise TableError(f"{path} does not match its manifest: the file is truncated or altered")
            try:
                frame = pd.read_pickle(path)
            except Exception as error:
                raise TableError(f"{path} cannot be read: {error}") from None
            if len(frame) != entry["rows"]:
                raise TableError(f"{path} holds {len(frame)} rows, not the {entry['rows']} of its manifest")
            self._frames[corner] = frame
        return self._frames[corner]

    def _cube(self, device, corner, temp, w):
        lengths = self.grid["lengths"].get(device)
        if lengths is None:
            raise TableError(f"no table for device {device!r}; the tables hold {', '.join(self.grid['lengths'])}")
        if not any(math.isclose(temp, value) for value in self.grid["temps"]):
            raise TableError(f"temperature {temp:g} C is not tabulated; the tables hold {self.grid['temps']}")
        if not any(math.isclose(w, value) for value in self.grid["widths"]):
            raise TableError(f"finger width {w:g} um is not tabulated; the tables hold {self.grid['widths']}")
        key = (device, corner, float(temp), float(w))
        if key not in self._cubes:
            frame = self.frame(corner)
            rows = frame[(frame.device == device) & np.isclose(frame.temp, temp) & np.isclose(frame.w, w)]
            rows = rows.sort_values(["l", "vds", "vsb", "vgs"])
            # The length axis is every length swept, which adds a point just under each model bin edge to the grid's.
            swept = np.unique(rows["l"].to_numpy(dtype=float))
            if missing := [length for length in lengths if not np.isclose(swept, length, rtol=0, atol=1e-9).any()]:
                listed = ", ".join(f"{length:g}" for length in missing)
                raise TableError(f"the {corner} table holds no {device} at L = {listed} um, {temp:g} C, W = {w:g} um")
            shape = (len(swept), len(self.grid["vds"]), len(self.grid["vsb"]), len(self.grid["vgs"]))
            if len(rows) != math.prod(shape):
                raise TableError(f"the {corner} table holds {len(rows)} rows for {device} at {temp:g} C and "
                                 f"W = {w:g} um, not {math.prod(shape)}")
            cube = {name: rows[name].to_numpy(dtype=float).reshape(shape) for name in DC + NOISE}
            self._cubes[key] = {"l": swept, **cube}
        return self._cubes[key]

    def _curves(self, device, corner, temp, w, l, vds, vsb, names):
        """Each quantity on the gate-voltage grid at the asked L, vds and vsb."""
        cube = self._cube(device, corner, temp, w)
        lengths = cube["l"]
        low, high = _bracket(lengths, l, f"L of {device}")
        share_l = (math.log(l) - math.log(lengths[low])) / (math.log(lengths[high]) - math.log(lengths[low]))
        vsb_points = self.grid["vsb"]
        vsb_low, vsb_high = _bracket(vsb_points, vsb, "vsb")
        share_vsb = (vsb - vsb_points[vsb_low]) / (vsb_points[vsb_high] - vsb_points[vsb_low])
        _bracket(self.grid["vds"], vds, "vds")

        curves = {}
        for name in names:
            noisy = name in NOISE
            if noisy and not math.isclose(vsb, 0, abs_tol=1e-12):
                raise TableError(f"noise is tabulated with the body at the source only, not at vsb = {vsb:g} V")
            # Noise has no row at vds = 0, so its vds axis starts at the first drain voltage above 0.
            first = 1 if noisy and self.grid["vds"][0] == 0 else 0
            vds_points = self.grid["vds"][first:]
            if noisy and vds < vds_points[0]:
                raise TableError(f"noise is tabulated from vds = {vds_points[0]:g} V, not at {vds:g} V")
            corners = []
            for index_l in (low, high):
                pair = []
                for index_vsb in ((0,) if noisy else (vsb_low, vsb_high)):
                    key = (device, corner, float(temp), float(w), name, index_l, index_vsb)
                    if key not in self._vds_curves:
                        self._vds_curves[key] = _curve(vds_points, cube[name][index_l, first:, index_vsb, :], axis=0)
                    pair.append(self._vds_curves[key](vds))
                corners.append(pair[0] if noisy else _blend(pair[0], pair[1], share_vsb))
            curves[name] = _blend(corners[0], corners[1], share_l)
        return curves

    def at(self, device, corner, temp, w, l, vgs, vds, vsb=0.0, noise=False, names=None):
        """One finger of width w at the given bias: DC quantities, and noise densities in A^2/Hz if asked.

        names picks fewer quantities, which saves most of the time of a long sweep.
        """
        if names is None:
            names = DC + (NOISE if noise else ())
        elif unknown := sorted(set(names) - set(DC + NOISE)):
            raise TableError(f"the tables hold no {', '.join(unknown)}")
        curves = self._curves(device, corner, temp, w, l, vds, vsb, names)
        vgs_points = np.asarray(self.grid["vgs"])
        _bracket(vgs_points, vgs, "vgs")
        found = {name: float(_pchip(vgs_points, curve, vgs)) for name, curve in curves.items()}
        if missing := [name for name, value in found.items() if not math.isfinite(value)]:
            raise TableError(f"{', '.join(missing)} of {device} is not tabulated at L = {l:g} um, vgs = {vgs:g} V, "
                             f"vds = {vds:g} V, vsb = {vsb:g} V, {temp:g} C, {corner}")
        return found

    def bias(self, device, corner, temp, w, l, current, vds, vsb=0.0, noise=False):
        """One finger of width w carrying current (A): its vgs and every quantity of at()."""
        curves = self._curves(device, corner, temp, w, l, vds, vsb, ("id",))
        vgs_points = np.asarray(self.grid["vgs"])
        low, high = curves["id"][0], curves["id"][-1]
        if not low <= current <= high:
            raise TableError(f"{current:g} A lies outside what one {w:g} um finger of {device} at L = {l:g} um carries "
                             f"at vds = {vds:g} V, {corner}, {temp:g} C ({low:.3g} A to {high:.3g} A)")
        drain = _curve(vgs_points, curves["id"])
        vgs = brentq(lambda x: drain(x) - current, vgs_points[0], vgs_points[-1], xtol=1e-7)
        return {"vgs": vgs, **self.at(device, corner, temp, w, l, vgs, vds, vsb, noise=noise)}

    def lookup(self, device, corner, temp, gm_id, l, vds, vsb=0.0, w=None, noise=True):
        """Bias and figures of a transistor at gm/ID (1/V), per um of width where they scale with it."""
        w = max(self.grid["widths"]) if w is None else w
        curves = self._curves(device, corner, temp, w, l, vds, vsb, ("id", "gm"))
        vgs_points = np.asarray(self.grid["vgs"])
        ratio = curves["gm"] / curves["id"]
        peak = int(np.argmax(ratio))
        if not gm_id <= ratio[peak]:
            raise TableError(f"gm/ID = {gm_id:g} /V is above the largest that {device} reaches at L = {l:g} um, "
                             f"{corner}, {temp:g} C ({ratio[peak]:.3g} /V)")
        if gm_id < ratio[-1]:
            raise TableError(f"gm/ID = {gm_id:g} /V lies below the table for {device} at L = {l:g} um, "
                             f"{corner}, {temp:g} C ({ratio[-1]:.3g} /V at vgs = {vgs_points[-1]:g} V)")
        above = np.nonzero(ratio[peak:] <= gm_id)[0]
        upper = peak + int(above[0])
        lower = max(upper - 1, peak)

        gm, drain = _curve(vgs_points, curves["gm"]), _curve(vgs_points, curves["id"])

        def miss(vgs):
            return gm(vgs) / drain(vgs) - gm_id

        vgs = float(vgs_points[upper]) if lower == upper else brentq(miss, vgs_points[lower], vgs_points[upper], xtol=1e-7)
        found = self.at(device, corner, temp, w, l, vgs, vds, vsb, noise=noise)
        result = {"vgs": vgs, "gm_id": found["gm"] / found["id"], "id_w": found["id"] / w,
                  "gm_gds": found["gm"] / found["gds"], "ft": found["gm"] / (2 * math.pi * found["cgg"]),
                  "vdsat": found["vdsat"], "vth": found["vth"], "cgg_w": found["cgg"] / w}
        result.update({f"{name}_w": found[name] / w for name in NOISE if name in found})
        return result


def _blend(first, second, share):
    if share <= 0:
        return first
    if share >= 1:
        return second
    if np.all(first > 0) and np.all(second > 0):
        return np.exp((1 - share) * np.log(first) + share * np.log(second))
    return (1 - share) * first + share * second


def load(folder):
    """The tables in folder, after checking that the manifest is whole and every file it names is present."""
    folder = Path(folder)
    path = folder / MANIFEST
    if not path.is_file():
        raise TableError(f"no gm/ID tables at {folder} (no {MANIFEST}); build them with make gmid")
    try:
        manifest = json.loads(path.read_text())
        grid = manifest["grid"]
        for key in ("lengths", "widths", "vgs", "vds", "vsb", "temps"):
            grid[key]
        for corner, entry in manifest["corners"].items():
            entry["file"], entry["rows"], entry["sha256"]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise TableError(f"{path} is not a whole manifest: {error!r}") from None
    for entry in manifest["corners"].values():
        if not (folder / entry["file"]).is_file():
            raise TableError(f"{folder / entry['file']} is missing from the tables")
    return Tables(folder, manifest)
