"""`python study.py VIEWS FOLDER --corners tt ...`: the settling bench of VIEWS with the outputs and summing nodes
written out, and where the output stands at each edge before the amplify phase beside the prediction."""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import numpy

from klamdacsizer import predict
from klamdacsizer.post import settling as post

BENCH = "settling"
VECTORS = ("v(voutp)", "v(voutn)", "v(xdut.sump)", "v(xdut.sumn)")
# the ngspice settings of signoff's runs
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
EDGES = ("phi1_start_v", "phi1_end_v", "start_v")
INPUTS = ("gap_input_mv", "decision_input_mv")


class StudyError(RuntimeError):
    """A deck that can't be changed as the study needs, or a run that did not finish."""


def deck(text, cells, corner):
    """The bench with absolute includes, the corner's library and the waveform written before the measures."""
    library = re.subn(r"^(\.lib \S+ )tt$", rf"\g<1>{corner}", text, flags=re.MULTILINE)
    includes = re.subn(r"^\.include \.\./cells/", f".include {cells}/", library[0], flags=re.MULTILINE)
    marker = "set chained_plot = $curplot"
    if library[1] != 1 or includes[1] != 4 or text.count(marker) != 1:
        raise StudyError("the settling deck has not one tt library, four cell includes and one chained plot")
    return includes[0].replace(marker, f"wrdata wave.txt {' '.join(VECTORS)}\n{marker}")


def run(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode or not (folder / "wave.txt").is_file():
        raise StudyError(f"ngspice failed in {folder}")
    return folder


def starts(table, conditions):
    """The time each conversion starts, as the deck chains them."""
    found, time = [], 0.0
    for measured in table["measured"]:
        found.append(time)
        time += (conditions["period_us"] + (conditions["long_phi2_us"] - conditions["phi2_us"]) * measured) * 1e-6
    return found


def edges(wave, start, conditions):
    """The output at p1 rising, p1 falling and p2 rising, and the summing nodes' difference in the middle of the gap
    and of the decision slot."""
    columns = numpy.loadtxt(wave)
    time = columns[:, 0]
    outp, outn, sump, sumn = (columns[:, 2 * k + 1] for k in range(len(VECTORS)))
    phi1, decision, gap = (conditions[name] * 1e-6 for name in ("phi1_us", "decision_us", "gap_us"))

    def output(at):
        return float(numpy.interp(at, time, outp) - numpy.interp(at, time, outn))

    def summing(at):
        return float(numpy.interp(at, time, sump) - numpy.interp(at, time, sumn)) * 1e3

    return {"gap_input_mv": summing(start - gap / 2), "phi1_start_v": output(start),
            "phi1_end_v": output(start + phi1), "decision_input_mv": summing(start + phi1 + decision / 2),
            "start_v": output(start + phi1 + decision)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Where the output stands before each amplify phase.")
    parser.add_argument("views", type=Path, help="folder with cells/, benches/ and views/mdac.predict.toml")
    parser.add_argument("build", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    views = args.views.resolve()
    data = predict.read(views / "views" / "mdac.predict.toml")
    table, conditions = data[BENCH], predict.conditions(data, BENCH)
    text = (views / "benches" / "settling.sp").read_text()
    folders = {}
    for corner in args.corners:
        folder = args.build / corner
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(deck(text, views / "cells", corner))
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        folders[corner] = folder
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(run, folders.values()))

    times = dict(zip(table["conversions"], starts(table, conditions)))
    names = [name for name, measured in zip(table["conversions"], table["measured"]) if measured]
    for corner, folder in folders.items():
        log = (folder / "run.log").read_text()
        for line in post.judge(log, (folder / "run.sp").read_text(), data, corner):
            print(f"{corner}: {line}")
        wanted = [f"{name}_{figure}" for name in names for figure in (*INPUTS, *EDGES)]
        predicted = predict.figures(data, BENCH, corner, wanted)
        for name in names:
            found = edges(folder / "wave.txt", times[name], conditions)
            for figure in (*INPUTS, *EDGES):
                print(f"{corner}_{name}_{figure} = {found[figure]:.5g}")
                print(f"{corner}_{name}_{figure}_predicted = {predicted[f'{name}_{figure}']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
