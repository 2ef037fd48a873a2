import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

from klamdacsizer import kit, predict
from klamdacsizer.sim import runner, values

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = ROOT / "benches" / "noise.sp"
PREDICTION = ROOT / "views" / "mdac.predict.toml"
CELLS = ("mdac_ota", "mdac_array")
UNITS = 15
GAIN = 8.5
BENCH_CODE = 8
CODES = (0, 8, 15)
BOLTZMANN = 1.380649e-23
CELSIUS = 27.0
DENSITY_NV = 48.8
FIGURES = ("phi1_uvrms", "phi2_uvrms")


class StudyError(ValueError):
    """A noise deck that can't be changed as the study needs, or a run whose figures can't be read."""


def resistance(density_nv, celsius=CELSIUS):
    """The resistor whose 4kTR noise is the density."""
    return (density_nv * 1e-9) ** 2 / (4 * BOLTZMANN * (celsius + 273.15))


def weight(code):
    """The DAC's share of vrefp - vrefn in the residue at thermometer code k, referred to the input."""
    return abs(code - UNITS / 2) / GAIN


def _sides(high):
    """The nets of a DAC unit's p and n switches, then their resistances."""
    if high:
        return "vrefp", "vrefn", "ron_dac_p_ohm", "ron_dac_n_ohm"
    return "vrefn", "vrefp", "ron_dac_n_ohm", "ron_dac_p_ohm"


def _replace(text, old, new, count=1):
    if text.count(old) != count:
        raise StudyError(f"the noise deck holds {text.count(old)} of {old!r}, not {count}")
    return text.replace(old, new)


def variant(text, corner, code, density_nv, stop_hz=None):
    """The noise deck at corner with the DAC at code, and with density_nv of white noise on vrefp - vrefn, or none
    when density_nv is 0. stop_hz, if given, ends the amplify part's integral there."""
    if not 0 <= code <= UNITS:
        raise StudyError(f"code {code} is outside 0 to {UNITS}")
    if density_nv < 0:
        raise StudyError(f"a noise density is not negative: {density_nv!r}")
    text = _replace(text, kit.library_line("tt"), kit.library_line(corner))
    if stop_hz is not None:
        sweeps = re.findall(r"(?m)^noise v\(outp, outn\) vvinp dec (\d+) (\S+) (\S+)$", text)
        if len(sweeps) != 1 or not stop_hz > float(sweeps[0][1]):
            raise StudyError(f"the noise deck's amplify sweeps {sweeps!r} are not one that starts below {stop_hz!r} Hz")
        text = re.sub(r"(?m)^(noise v\(outp, outn\) vvinp dec \d+ \S+ )\S+$", lambda m: f"{m[1]}{stop_hz:.12g}", text)
    text = _replace(text, f"* phi2: the amplify loop at code {BENCH_CODE}", f"* phi2: the amplify loop at code {code}")

    # code of the DAC
    # Every unit's lines are replaced, those that keep their side too, so that a deck not at the bench's code fails.
    for unit in range(1, UNITS + 1):
        was, now = (_sides(high) for high in (unit <= BENCH_CODE, unit <= code))
        for index, side in enumerate("pn"):
            switch = f"rdac{side}{unit}"
            text = _replace(text, f"{switch} b{side}{unit} {was[index]} 1k", f"{switch} b{side}{unit} {now[index]} 1k")
            text = _replace(text, f"alter {switch} = {was[index + 2]}\n", f"alter {switch} = {now[index + 2]}\n")

    # reference noise
    # One resistor alone on its node gives the density as a voltage, and two noiseless controlled sources put half
    # of it on each reference in opposite phase, so only vrefp - vrefn carries it.
    source = "vvrefp vrefp 0 {vrefp}\nvvrefn vrefn 0 {vrefn}\n"
    noisy = "" if density_nv > 0 else " noisy=0"
    ohms = resistance(density_nv) if density_nv > 0 else 1e3
    return _replace(text, source, "\n".join([
        "vvrefp vrefp_source 0 {vrefp}",
        "vvrefn vrefn_source 0 {vrefn}",
        f"rreference_noise reference_noise 0 {ohms:.6g}{noisy}",
        "erefp vrefp vrefp_source reference_noise 0 0.5",
        "erefn vrefn vrefn_source reference_noise 0 -0.5", ""]))


def run(folder):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False)
    text = done.stdout.decode("utf-8", errors="replace")
    (folder / "run.log").write_text(text)
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    if errors := runner.error_lines(text):
        raise StudyError(f"{folder}: ngspice reported {len(errors)} error line(s), first: {errors[0][:200]!r}")
    try:
        return values.read(text, list(FIGURES), str(folder / "run.log"))
    except values.ParseError as error:
        raise StudyError(str(error)) from None


def reference_part(quiet, noisy, source):
    """The input-referred part of the reference noise, from the amplify part with and without it."""
    if not noisy > quiet > 0:
        raise StudyError(f"{source}: the amplify part with the reference noise, {noisy:g} uV, is not above the "
                         f"{quiet:g} uV without it")
    return math.sqrt(noisy ** 2 - quiet ** 2)


def limit(phi1, phi2, part, density_nv, budget):
    """The density at which the input-referred total reaches the budget; the reference part grows with it."""
    room = budget ** 2 - phi1 ** 2 - phi2 ** 2
    if room <= 0:
        raise StudyError(f"the stage's own {math.hypot(phi1, phi2):.2f} uV leaves no room in {budget:g} uV")
    return density_nv * math.sqrt(room) / part


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="White noise on vrefp - vrefn through the phi2 loop of the noise bench, at the end codes.")
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=kit.CORNERS)
    parser.add_argument("--density-nv", type=float, default=DENSITY_NV)
    parser.add_argument("--stop-hz", type=float, help="the end of the amplify part's integral, 100 GHz in the bench")
    parser.add_argument("--processes", type=int, default=1)
    args = parser.parse_args(argv)
    if not args.density_nv > 0 or args.processes < 1:
        parser.error("the density is positive and one process at least runs")

    budget = predict.read(PREDICTION)["noise"]["budget_uvrms"]
    deck = DECK.read_text()
    folder = Path(args.folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (folder / "cells" / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    jobs = {}
    for corner in args.corners:
        for code in CODES:
            for noisy, density in (("quiet", 0.0), ("noisy", args.density_nv)):
                where = folder / f"{corner}_code{code}_{noisy}"
                where.mkdir(exist_ok=True)
                (where / ".spiceinit").write_text(runner.SPICEINIT)
                (where / "deck.sp").write_text(variant(deck, corner, code, density, args.stop_hz))
                jobs[corner, code, noisy] = where
    with concurrent.futures.ThreadPoolExecutor(args.processes) as pool:
        found = dict(zip(jobs, pool.map(run, jobs.values())))

    print(f"budget_uvrms = {budget:g}")
    print(f"density_nv = {args.density_nv:g}")
    print(f"resistor_ohm = {resistance(args.density_nv):.6g}")
    if args.stop_hz is not None:
        print(f"stop_hz = {args.stop_hz:g}")
    for corner in args.corners:
        limits = []
        for code in CODES:
            quiet, noisy = found[corner, code, "quiet"], found[corner, code, "noisy"]
            part = reference_part(quiet["phi2_uvrms"], noisy["phi2_uvrms"], f"{corner} code {code}")
            name = f"{corner}_code{code}"
            print(f"{name}_phi1_uvrms = {quiet['phi1_uvrms']:.3f}")
            print(f"{name}_phi2_uvrms = {quiet['phi2_uvrms']:.3f}")
            print(f"{name}_reference_uvrms = {part:.3f}")
            print(f"{name}_input_uvrms = {math.hypot(noisy['phi1_uvrms'], noisy['phi2_uvrms']):.3f}")
            if weight(code) > 0:
                bandwidth = (part * 1e-6 / (weight(code) * args.density_nv * 1e-9)) ** 2
                print(f"{name}_noise_bandwidth_hz = {bandwidth:.4g}")
            limits.append(limit(quiet["phi1_uvrms"], quiet["phi2_uvrms"], part, args.density_nv, budget))
            print(f"{name}_limit_nv = {limits[-1]:.2f}")
        print(f"{corner}_limit_nv = {min(limits):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
