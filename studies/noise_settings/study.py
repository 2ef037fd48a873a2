import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from klamdacsizer.sim import values

FIGURES = ("hand_rc_uvrms", "phi1_uvrms", "phi2_uvrms")
GRID = re.compile(r" dec 10 ")


def variants(deck, cells):
    """{name: (deck text, cells text)} of the runs beside the committed deck."""
    if len(GRID.findall(deck)) != 3 or deck.count(".nodeset ") != 1:
        raise SystemExit("study: the noise deck has not three 'dec 10' sweeps and one .nodeset")
    quiet = re.sub(r"^(R\S+ .*)$", r"\1 noisy=0", cells, flags=re.MULTILINE)
    return {"committed": (deck, cells),
            "points_20": (GRID.sub(" dec 20 ", deck), cells),
            "points_40": (GRID.sub(" dec 40 ", deck), cells),
            "no_nodeset": (re.sub(r"^\.nodeset .*$", "", deck, flags=re.MULTILINE), cells),
            "quiet_resistors": (deck, quiet)}


def run(folder):
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise SystemExit(f"study: ngspice failed in {folder}")
    text = (folder / "run.log").read_text()
    return values.read(text, list(FIGURES), str(folder / "run.log")), time.monotonic() - start, text.count("gmin stepping completed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise bench settings against tighter runs.")
    parser.add_argument("signoff_out", type=Path)
    parser.add_argument("build", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    source = args.signoff_out / "spec" / "noise" / args.corner
    spiceinit = args.signoff_out / "spice" / ".spiceinit"
    folders = {}
    for name, (deck, cells) in variants((source / "run.sp").read_text(), (source / "cells.spice").read_text()).items():
        folder = args.build / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(cells)
        shutil.copy(spiceinit, folder / ".spiceinit")
        folders[name] = folder

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(folders, pool.map(run, folders.values())))

    reference = results["points_40"][0]
    for name, (found, seconds, steppings) in results.items():
        print(f"{name}_wall_s = {seconds:.1f}")
        print(f"{name}_gmin_steppings = {steppings}")
        for figure in FIGURES:
            error = (found[figure] - reference[figure]) / reference[figure] * 100
            print(f"{name}_{figure} = {found[figure]:.6g}")
            print(f"{name}_{figure}_from_points_40_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
