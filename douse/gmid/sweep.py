"""Batch gm/ID sweeps: one ngspice deck per corner, which loads the models once and sweeps every device."""

import numpy as np
import pandas as pd

from douse.circuits.netlist import Mos, cards
from douse.gmid.grid import FREQUENCIES
from douse.kit import DEVICES, model_name
from douse.spice.raw import RawError, read
from douse.spice.run import SpiceError, run

PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
COLUMNS = ("device", "w", "l", "temp", "vds", "vsb", "vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd",
           "vth", "vdsat", "sid_white", "sid_flicker_10", "sid_flicker_1k")


def _instance(index):
    return f"x{index + 1}"


def _probe(index, device):
    return f"@m.{_instance(index)}.m{model_name(device)}"


def deck(grid):
    """The sweep deck of one corner; the runner puts the corner's models in front of it."""
    devices = grid.devices()
    lines = [f"gm/ID sweep of {len(devices)} transistors",
             "vg g 0 dc 0 ac 1", "vd d 0 dc 0", "vb b 0 dc 0", "vs s 0 dc 0",
             # Each channel's noise current returns through vs, so the 1 ohm transresistance reads it in A/sqrt(Hz).
             "hsense out 0 vs 1",
             # The PMOS see every bias mirrored, so the sweep values are their magnitudes too.
             "egate gp 0 g 0 -1", "edrain dp 0 d 0 -1", "ebody bp 0 b 0 -1"]
    for index, (device, length, width) in enumerate(devices):
        d, g, b = ("d", "g", "b") if DEVICES[device]["polarity"] == "n" else ("dp", "gp", "bp")
        lines += cards(Mos(str(index + 1), device, d, g, "s", b, width, length))

    lines += [".control", "set filetype=binary", "set appendwrite"]
    probes = [f"{_probe(index, device)}[{name}]" for index, (device, _, _) in enumerate(devices) for name in PARAMETERS]
    lines += ["save v(d) v(b) " + " ".join(probes[start:start + 40]) for start in range(0, len(probes), 40)]
    for temp_index, temp in enumerate(grid.temps):
        lines.append(f"option temp={temp:g}")
        for vds in grid.vds:
            for vsb in grid.vsb:
                lines += [f"alter vd dc={vds:g}", f"alter vb dc={-vsb:g}",
                          f"dc vg {grid.vgs_min:g} {grid.vgs_max:g} {grid.vgs_step:g}", f"write dc{temp_index}.raw", "destroy all"]

    # Noise needs the per-device summary of the noise analysis, which a save list would hide. The whole plot is
    # written, because naming the vectors made ngspice spend longer on the write than on the analyses.
    lines += ["delete all", "alter vb dc=0"]
    for temp_index, temp in enumerate(grid.temps):
        lines.append(f"option temp={temp:g}")
        for vds in grid.noise_vds:
            lines.append(f"alter vd dc={vds:g}")
            for vgs in grid.vgs:
                lines += [f"alter vg dc={vgs:g}",
                          f"noise v(out) vg lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1",
                          "setplot noise1", f"write noise{temp_index}.raw", "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def _check(condition, folder, words):
    if not condition:
        raise SpiceError(f"{folder}: {words}")


def _read(path):
    try:
        return read(path)
    except RawError as error:
        raise SpiceError(str(error)) from None


def table(grid, folder):
    """Read one corner's raw files into a DataFrame with COLUMNS."""
    devices = grid.devices()
    vgs = np.array(grid.vgs)
    blocks = {name: [] for name in COLUMNS}
    for temp_index, temp in enumerate(grid.temps):
        plots = _read(folder / f"dc{temp_index}.raw")
        _check(len(plots) == len(grid.vds) * len(grid.vsb), folder,
               f"dc{temp_index}.raw has {len(plots)} sweeps, not {len(grid.vds) * len(grid.vsb)}")
        noise = _read(folder / f"noise{temp_index}.raw")
        _check(len(noise) == len(grid.noise_vds) * len(vgs), folder,
               f"noise{temp_index}.raw has {len(noise)} analyses, not {len(grid.noise_vds) * len(vgs)}")

        names = noise[0].names
        _check(all(plot.names == names for plot in noise), folder, f"noise{temp_index}.raw analyses differ in their vectors")
        spectra = np.stack([plot.data for plot in noise])
        frequency = spectra[:, :, names.index("frequency")]
        _check(np.allclose(frequency, FREQUENCIES), folder, f"noise{temp_index}.raw is not at {FREQUENCIES} Hz throughout")

        plot_index = 0
        for vds in grid.vds:
            for vsb in grid.vsb:
                plot = plots[plot_index]
                plot_index += 1
                swept = plot["v(v-sweep)"]
                _check(len(swept) == len(vgs) and np.allclose(swept, vgs, atol=1e-9), folder,
                       f"dc{temp_index}.raw sweep {plot_index} does not run over the gate voltages of the grid")
                _check(np.allclose(plot["v(d)"], vds) and np.allclose(plot["v(b)"], -vsb), folder,
                       f"dc{temp_index}.raw sweep {plot_index} is not at vds {vds}, vsb {vsb}")
                for index, (device, length, width) in enumerate(devices):
                    probe = _probe(index, device)
                    for key, value in (("device", device), ("w", width), ("l", length), ("temp", temp), ("vds", vds), ("vsb", vsb)):
                        blocks[key].append(np.full(len(vgs), value, dtype=object if key == "device" else float))
                    blocks["vgs"].append(vgs)
                    for name in PARAMETERS:
                        column = "gmb" if name == "gmbs" else name
                        values = plot[f"{probe}[{name}]"]
                        # Intrinsic gate-source and gate-drain capacitances are -dQg/dVs and -dQg/dVd.
                        blocks[column].append(-values if name in ("cgs", "cgd") else values)
                    if vsb == 0 and vds > 0:
                        start = grid.noise_vds.index(vds) * len(vgs)
                        for column, part, row in (("sid_white", "id", 1), ("sid_flicker_10", "1overf", 0),
                                                  ("sid_flicker_1k", "1overf", 1)):
                            name = f"onoise.m.{_instance(index)}.m{model_name(device)}.{part}"
                            _check(name in names, folder, f"noise{temp_index}.raw has no {name}")
                            blocks[column].append(spectra[start:start + len(vgs), row, names.index(name)] ** 2)
                    else:
                        for column in ("sid_white", "sid_flicker_10", "sid_flicker_1k"):
                            blocks[column].append(np.full(len(vgs), np.nan))

    # Single precision keeps seven digits, well inside the models' own accuracy, at half the size.
    frame = pd.DataFrame({name: np.concatenate(blocks[name]).astype(float if index < 7 else np.float32)
                          for index, name in enumerate(COLUMNS) if name != "device"})
    frame.insert(0, "device", pd.Categorical(np.concatenate(blocks["device"]), categories=list(grid.lengths)))
    measured = frame[[name for name in COLUMNS[7:] if not name.startswith("sid")]]
    _check(np.isfinite(measured.to_numpy(dtype=float)).all(), folder, "the sweep returned values that are not finite")
    return frame


def sweep(grid, corner, folder, timeout=900):
    """Run one corner in its own folder and return its table."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    run(deck(grid), folder, corner=corner, temp=grid.temps[0], timeout=timeout)
    frame = table(grid, folder)
    # The raw files hold about 150 MB a corner and the table holds all of it.
    for done in folder.glob("*.raw"):
        done.unlink()
    return frame
