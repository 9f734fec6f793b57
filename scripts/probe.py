"""Vitane probe decks"""

import shutil
import subprocess


class BreakdownError(Exception):
    pass


def bench_folder(root, config, bench, corner, out):
    """Run one bench at one corner through signoff and return its run folder, ready for a probe deck."""
    subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)], cwd=root)
    folder = out / "spec" / bench / corner
    # A missed row makes signoff exit nonzero, so only a missing deck stops the breakdown.
    if not (folder / "run.sp").is_file():
        raise BreakdownError(f"signoff wrote no deck in {folder}")
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def run_probe(folder):
    """Run probe.sp in the folder and return ngspice's output."""
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakdownError(f"ngspice failed, see {folder / 'probe.log'}")
    return result.stdout
