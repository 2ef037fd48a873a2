import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .. import spec as spec_module
from ..sizing import plan
from . import BehaviourError, linearity, pipeline, spectrum

FFT_SAMPLES = 4096
FFT_CYCLES = 127
HISTOGRAM_SAMPLES = 2 ** 20
HISTOGRAM_CYCLES = 4099
AMPLITUDE_DBFS = -0.5
SEED = 1
FRACTION_BITS = (0, 1, 2, 3, 4, 5, 6)
DRAWS = 20
PHASES = 200

# The reference's simulation section gives no value for its stage-gain error; 0.5 % low is our choice, the side
# a finite OTA gain errs to.
REFERENCE_GAIN_ERROR_PCT = -0.5
# Pipeline ADC digital self-calibration algorithm (Gunma University, 2008), section "Simulation", case
# "stage-gain error", without calibration. DNL and INL are its largest magnitudes.
REFERENCE = {"snr_db": 73.2, "enob_bits": 11.2, "thd_db": -71.6, "dnl_peak_lsb": 1.0, "inl_peak_lsb": 4.4}


def measure(stage, samples, cycles, histogram_samples, histogram_cycles, amplitude_dbfs, seed):
    """The spectrum of one coherent record and the sine-histogram linearity of a longer one."""
    sine = spectrum.coherent_sine(samples, cycles, amplitude_dbfs, stage.full_scale_v)
    found = spectrum.analyse(stage.convert(sine, seed), cycles, 2 ** (stage.word_bits - 1), amplitude_dbfs)
    sine = spectrum.coherent_sine(histogram_samples, histogram_cycles, amplitude_dbfs, stage.full_scale_v)

    # The histogram judges whole output codes, so the word's fraction bits are dropped for it.
    codes = stage.convert(sine, seed + 1) >> stage.fraction_bits
    return found, linearity.sine_histogram(codes, stage.output_bits)


def spread(enob_bits):
    """Mean, least and greatest ENOB of each column over the draws (rows), and the same of its cost against the
    last column."""
    enob_bits = np.asarray(enob_bits, dtype=float)
    if enob_bits.ndim != 2 or enob_bits.size == 0 or not np.all(np.isfinite(enob_bits)):
        raise BehaviourError("the ENOB figures must be a finite table of draws by fraction bits")
    cost = enob_bits[:, -1:] - enob_bits
    return [{"enob_mean_bits": float(enob.mean()), "enob_least_bits": float(enob.min()),
             "enob_greatest_bits": float(enob.max()), "cost_mean_bits": float(loss.mean()),
             "cost_least_bits": float(loss.min()), "cost_greatest_bits": float(loss.max())}
            for enob, loss in zip(enob_bits.T, cost.T)]


def _print_figures(found, lines):
    for name, value in {**found.figures(), **lines.figures()}.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def reference(args):
    gain = pipeline.NOMINAL_GAIN * (1 + args.gain_error_pct / 100)
    stage = pipeline.Stage(vref_v=args.vref, gain=gain, backend_bits=args.backend_bits)
    found, lines = measure(stage, args.samples, args.cycles, args.histogram_samples, args.histogram_cycles,
                           args.amplitude_dbfs, args.seed)
    ours = {"snr_db": found.snr_db, "enob_bits": found.enob_bits, "thd_db": found.thd_db,
            "dnl_peak_lsb": lines.dnl_peak_lsb, "inl_peak_lsb": lines.inl_peak_lsb}
    print(f"gain = {gain:.6g}")
    print(f"gain_error_pct = {args.gain_error_pct:g}")
    print("noise_uvrms = 0")
    _print_figures(found, lines)
    for name, value in REFERENCE.items():
        print(f"reference_{name} = {value:g}")
    print()
    print(f"{'figure':<12}{'ours':>10}{'reference':>12}")
    for name, value in ours.items():
        print(f"{name:<12}{value:>10.2f}{REFERENCE[name]:>12.1f}")
    return 0


def fft(args):
    spec = spec_module.load(args.spec)
    noise_uvrms = spec["noise.budget_uvrms"] if args.noise_uvrms is None else args.noise_uvrms
    stage = pipeline.Stage(vref_v=args.vref, backend_bits=int(spec["converter.backend_bits"]),
                           noise_vrms=noise_uvrms * 1e-6)
    found, lines = measure(stage, args.samples, args.cycles, args.histogram_samples, args.histogram_cycles,
                           args.amplitude_dbfs, args.seed)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = spectrum.plot(found, out / f"spectrum.{args.format}", rate_hz=spec["converter.rate_sps"],
                         title=f"nominal pipeline, {noise_uvrms:g} uV rms input noise")
    print(f"noise_uvrms = {noise_uvrms:g}")
    _print_figures(found, lines)
    print(f"plot = {path}")
    return 0


def fraction_bits(args):
    spec = spec_module.load(args.spec)
    noise_uvrms = spec["noise.budget_uvrms"] if args.noise_uvrms is None else args.noise_uvrms
    sigma = spec["capacitor.unit_sigma_pct"] / 100
    if args.draws < 1:
        raise BehaviourError(f"--draws {args.draws}: at least one draw is needed")
    kept = (*FRACTION_BITS, pipeline.MAX_FRACTION_BITS)
    backend_bits = int(spec["converter.backend_bits"])
    count = pipeline.THRESHOLDS + pipeline.FEEDBACK_UNITS
    sine = spectrum.coherent_sine(args.samples, args.cycles, args.amplitude_dbfs,
                                  pipeline.Stage(vref_v=args.vref).full_scale_v)
    enob = np.empty((args.draws, len(kept)))
    for draw in range(args.draws):
        seed = args.seed + draw

        # The units take a stream of their own, so that they are not the first noise samples.
        units = 1 + sigma * np.random.default_rng((seed, 1)).standard_normal(count)
        stage = pipeline.Stage.from_units(units, vref_v=args.vref, backend_bits=backend_bits,
                                          noise_vrms=noise_uvrms * 1e-6)
        stage = dataclasses.replace(stage, weights_lsb=stage.exact_weights_lsb())
        for column, bits in enumerate(kept):
            kept_stage = dataclasses.replace(stage, fraction_bits=bits)
            found = spectrum.analyse(kept_stage.convert(sine, seed), args.cycles, 2 ** (kept_stage.word_bits - 1),
                                     args.amplitude_dbfs)
            enob[draw, column] = found.enob_bits

    print(f"noise_uvrms = {noise_uvrms:g}")
    print(f"unit_sigma_pct = {100 * sigma:g}")
    print(f"draws = {args.draws}")
    print(f"first_seed = {args.seed}")
    rows = spread(enob)
    for bits, row in zip(kept, rows):
        for name, value in row.items():
            print(f"f{bits}_{name} = {value:.6g}")
    print()
    print(f"{'fraction bits':<15}{'ENOB mean':>11}{'least':>9}{'greatest':>10}{'cost mean':>11}{'least':>9}"
          f"{'greatest':>10}")
    widths = (11, 9, 10, 11, 9, 10)
    for bits, row in zip(kept, rows):
        print(f"{bits:<15}" + "".join(f"{value:>{width}.3f}" for value, width in zip(row.values(), widths)))
    return 0


def ideal_enob_over_phases(bits, samples, cycles, amplitude_dbfs, phases, seed):
    """ENOB of an ideal quantizer of bits bits, one record for each phase drawn from numpy's default_rng(seed)."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 2 <= bits <= 24:
        raise BehaviourError(f"bits = {bits!r} must be a whole number 2 to 24")
    if isinstance(phases, bool) or not isinstance(phases, int) or phases < 2:
        raise BehaviourError(f"phases = {phases!r}: at least two phases are needed")
    half = 2 ** (bits - 1)
    enob = []
    for phase in np.random.default_rng(seed).uniform(0.0, 2 * np.pi, phases):
        sine = spectrum.coherent_sine(samples, cycles, amplitude_dbfs, half, offset=half, phase=phase)
        codes = np.clip(np.floor(sine), 0, 2 * half - 1)
        enob.append(spectrum.analyse(codes, cycles, half, amplitude_dbfs).enob_bits)
    return np.array(enob)


def phases(args):
    enob = ideal_enob_over_phases(args.bits, args.samples, args.cycles, args.amplitude_dbfs, args.phases, args.seed)
    ideal = args.bits + args.amplitude_dbfs / 6.02
    print(f"bits = {args.bits}")
    print(f"phases = {args.phases}")
    print(f"ideal_enob_bits = {ideal:.6g}")
    print(f"enob_mean_bits = {enob.mean():.6g}")
    print(f"enob_above_ideal_bits = {enob.mean() - ideal:.6g}")
    print(f"enob_deviation_bits = {enob.std(ddof=1):.6g}")
    print(f"enob_least_bits = {enob.min():.6g}")
    print(f"enob_greatest_bits = {enob.max():.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.behav",
                                     description="Behavioural pipeline: the first stage before an ideal back end.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = {}
    for name, about in (("reference", "the reference's stage-gain error case, no calibration"),
                        ("fft", "the nominal pipeline with the spec's noise, spectrum plot written to --out"),
                        ("fraction-bits", "ENOB against the fraction bits of a table of exact heights, over "
                                          "draws of the units with the spec's sigma and noise"),
                        ("phases", "ENOB of an ideal quantizer over random phases of the sine")):
        command = commands.add_parser(name, help=about, description=about)
        command.add_argument("--vref", type=float, default=plan.VREF_PLAN_V, help="differential reference, V")
        command.add_argument("--amplitude-dbfs", type=float, default=AMPLITUDE_DBFS)
        command.add_argument("--samples", type=int, default=FFT_SAMPLES, help="FFT record")
        command.add_argument("--cycles", type=int, default=FFT_CYCLES, help="prime cycle count of the FFT record")
        command.add_argument("--seed", type=int, default=SEED)
        run[name] = command
    for name in ("reference", "fft"):
        run[name].add_argument("--histogram-samples", type=int, default=HISTOGRAM_SAMPLES)
        run[name].add_argument("--histogram-cycles", type=int, default=HISTOGRAM_CYCLES)
    run["reference"].add_argument("--gain-error-pct", type=float, default=REFERENCE_GAIN_ERROR_PCT,
                                  help="stage-gain error against 8.5, %%")
    run["reference"].add_argument("--backend-bits", type=int, default=10)
    run["fft"].add_argument("--out", required=True, help="folder for the spectrum plot")
    run["fft"].add_argument("--format", choices=("png", "svg"), default="png")
    for name in ("fft", "fraction-bits"):
        run[name].add_argument("--spec", default=spec_module.DEFAULT, help="specification file")
        run[name].add_argument("--noise-uvrms", type=float, help="input-referred noise (default: noise.budget_uvrms)")
    run["fraction-bits"].add_argument("--draws", type=int, default=DRAWS, help="draws of the units, seed on")
    run["phases"].add_argument("--bits", type=int, default=13, help="bits of the ideal quantizer")
    run["phases"].add_argument("--phases", type=int, default=PHASES)
    args = parser.parse_args(argv)
    runners = {"reference": reference, "fft": fft, "fraction-bits": fraction_bits, "phases": phases}
    try:
        return runners[args.command](args)
    except (BehaviourError, spec_module.SpecError) as error:
        print(f"behav: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
