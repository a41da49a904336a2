"""Build every gm/ID table of a specification into one folder, all or nothing."""

import json
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from douse.gmid.grid import grid as read_grid
from douse.gmid.sweep import sweep
from douse.gmid.table import MANIFEST, digest
from douse.kit import open_kit


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def build(spec, out, jobs=None, runs=None, extras=True):
    """Sweep every corner side by side, then write the tables, the manifest and what is derived from them.

    A failure anywhere leaves neither the new folder nor an older one behind, so nothing stale is read as a result.
    """
    grid = read_grid(spec)
    open_kit(spec.kit)
    out = Path(out)
    runs = Path(runs) if runs else out.parent / f"{out.name}-runs"
    partial = out.parent / f"{out.name}.partial"
    for folder in (out, partial):
        shutil.rmtree(folder, ignore_errors=True)
    partial.mkdir(parents=True)
    started = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=jobs or cores()) as pool:
            corners = {corner: pool.submit(sweep, grid, corner, runs / corner) for corner in grid.corners}
            mismatch = _mismatch_jobs(pool, grid, runs) if extras else {}
            tables = {corner: future.result() for corner, future in corners.items()}
            coefficients = {device: future.result() for device, future in mismatch.items()}
        swept = time.monotonic() - started

        manifest = {"kit": spec.kit, "grid": {**asdict(grid), "vgs": list(grid.vgs)}, "corners": {},
                    "sweep_seconds": round(swept, 1), "jobs": jobs or cores()}
        for corner, frame in tables.items():
            path = partial / f"{corner}.pkl"
            frame.to_pickle(path)
            manifest["corners"][corner] = {"file": path.name, "rows": len(frame), "sha256": digest(path)}
        if extras:
            _derived(spec, grid, tables, coefficients, partial, manifest)
        # The manifest goes last, so a folder without one was never finished.
        (partial / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
        partial.rename(out)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    return out


def _mismatch_jobs(pool, grid, runs):
    from douse.circuits import mismatch

    return {device: pool.submit(mismatch.coefficient, device, runs / f"mismatch_{device}", count=mismatch.SHORT_COUNT)
            for device in grid.lengths}


def _derived(spec, grid, tables, coefficients, folder, manifest):
    import pandas as pd

    from douse.gmid import native, plots, switches
    from douse.gmid.table import Tables

    if coefficients:
        frame = pd.DataFrame([{key: value for key, value in record.items() if key != "sizes"}
                              for record in coefficients.values()])
        frame.to_csv(folder / "pelgrom.csv", index=False)
        manifest["pelgrom"] = list(coefficients.values())
    written = plots.write(tables, grid, folder)

    # The derived data reads the new tables through the same lookup as every later user does.
    reader = Tables(folder, manifest, frames=tables)
    written += switches.write(reader, spec, folder)
    written += native.write(reader, spec, folder)
    manifest["derived"] = [path.name for path in written]
