"""Pictures of a signoff run's OTA benches: the start-up common modes and the input-referred noise."""

import argparse
import sys
from pathlib import Path

import numpy as np

from douse.benches import noise, ota
from douse.benches.point import BenchError

FS = 256e3


def _points(folder):
    if not Path(folder).is_dir():
        raise BenchError(f"no folder {folder}; run signoff first")
    found = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not found:
        raise BenchError(f"{folder} holds no run of a point")
    return found


def startup(spec_folder, out, fs=FS):
    """build/ota/startup.png: both common-mode errors of every point's start-up, in periods."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(spec_folder) / "ota_startup"
    figure, axes = plt.subplots(2, 1, figsize=(10, 7), sharex=True)
    for run in _points(folder):
        raw = run / "startup.raw"
        if not raw.is_file():
            raise BenchError(f"{run} holds no startup.raw")
        record = ota.startup_record(raw, 1 / fs, round(ota.PERIODS))
        periods = record.time * fs
        axes[0].plot(periods, record.out_cm * 1e3, linewidth=0.6, label=run.name)
        axes[1].plot(periods, record.o1_cm * 1e3, linewidth=0.6)
    for axis, name in zip(axes, ("outputs against VCM", "first-stage outputs against VO1")):
        axis.axhspan(-20, 20, color="lightgrey", zorder=0)
        axis.set_ylim(-100, 100)
        axis.set_ylabel("mV")
        axis.set_title(f"dsm2_ota1 start-up, common mode of the {name}")
    axes[1].set_xlabel("clock periods after the supply starts")
    axes[0].legend(fontsize=6, ncol=3)
    figure.tight_layout()
    path = Path(out) / "startup.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def spectra(spec_folder, out):
    """build/ota/noise.png: the input-referred noise density of every point."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(spec_folder) / "ota_noise"
    figure, axis = plt.subplots(figsize=(9, 5))
    for run in _points(folder):
        log = run / "run.log"
        if not log.is_file():
            raise BenchError(f"{run} holds no run.log")
        try:
            frequencies, densities = noise.table(log.read_text())
        except noise.NoiseError as error:
            raise BenchError(f"{log}: {error}") from None
        axis.loglog(frequencies, np.asarray(densities) * 1e9, linewidth=0.7, label=run.name)
    axis.axvspan(*noise.BAND_HZ, color="lightgrey", zorder=0)
    axis.set_xlabel("Hz")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.set_title("dsm2_ota1 noise referred to its input, integration phase")
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    path = Path(out) / "noise.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m douse.benches.plots")
    parser.add_argument("spec_folder", type=Path, nargs="?", default=Path("build/signoff/dsm2/spec"))
    parser.add_argument("--out", type=Path, default=Path("build/ota"))
    args = parser.parse_args(argv)
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        for path in (startup(args.spec_folder, args.out), spectra(args.spec_folder, args.out)):
            print(f"wrote {path}")
    except (BenchError, OSError) as error:
        print(f"douse: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
