import argparse
import sys
from pathlib import Path

from .. import spec as spec_module
from ..sizing import plan
from . import BehaviourError, linearity, pipeline, spectrum

FFT_SAMPLES = 4096
FFT_CYCLES = 127
HISTOGRAM_SAMPLES = 2 ** 20
HISTOGRAM_CYCLES = 4099
AMPLITUDE_DBFS = -0.5
SEED = 1

# The reference's simulation section gives no value for its stage-gain error; 0.5 % low is our choice, the side
# a finite OTA gain errs to.
REFERENCE_GAIN_ERROR_PCT = -0.5
# Pipeline ADC digital self-calibration algorithm (Gunma University, 2008), section "Simulation", case
# "stage-gain error", without calibration. DNL and INL are its largest magnitudes.
REFERENCE = {"snr_db": 73.2, "enob_bits": 11.2, "thd_db": -71.6, "dnl_peak_lsb": 1.0, "inl_peak_lsb": 4.4}


def measure(stage, samples, cycles, histogram_samples, histogram_cycles, amplitude_dbfs, seed):
    """The spectrum of one coherent record and the sine-histogram linearity of a longer one."""
    half = 2 ** (stage.output_bits - 1)
    sine = spectrum.coherent_sine(samples, cycles, amplitude_dbfs, stage.full_scale_v)
    found = spectrum.analyse(stage.convert(sine, seed), cycles, half, amplitude_dbfs)
    sine = spectrum.coherent_sine(histogram_samples, histogram_cycles, amplitude_dbfs, stage.full_scale_v)
    codes = stage.convert(sine, seed + 1)
    lines = linearity.sine_histogram(codes, stage.output_bits, half * 10 ** (amplitude_dbfs / 20), half)
    return found, lines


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.behav",
                                     description="Behavioural pipeline: the first stage before an ideal back end.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = {}
    for name, about in (("reference", "the reference's stage-gain error case, no calibration"),
                        ("fft", "the nominal pipeline with the spec's noise, spectrum plot written to --out")):
        command = commands.add_parser(name, help=about, description=about)
        command.add_argument("--vref", type=float, default=plan.VREF_PLAN_V, help="differential reference, V")
        command.add_argument("--amplitude-dbfs", type=float, default=AMPLITUDE_DBFS)
        command.add_argument("--samples", type=int, default=FFT_SAMPLES, help="FFT record")
        command.add_argument("--cycles", type=int, default=FFT_CYCLES, help="prime cycle count of the FFT record")
        command.add_argument("--histogram-samples", type=int, default=HISTOGRAM_SAMPLES)
        command.add_argument("--histogram-cycles", type=int, default=HISTOGRAM_CYCLES)
        command.add_argument("--seed", type=int, default=SEED)
        run[name] = command
    run["reference"].add_argument("--gain-error-pct", type=float, default=REFERENCE_GAIN_ERROR_PCT,
                                  help="stage-gain error against 8.5, %%")
    run["reference"].add_argument("--backend-bits", type=int, default=10)
    run["fft"].add_argument("--out", required=True, help="folder for the spectrum plot")
    run["fft"].add_argument("--spec", default=spec_module.DEFAULT, help="specification file")
    run["fft"].add_argument("--noise-uvrms", type=float, help="input-referred noise (default: noise.budget_uvrms)")
    run["fft"].add_argument("--format", choices=("png", "svg"), default="png")
    args = parser.parse_args(argv)
    try:
        return reference(args) if args.command == "reference" else fft(args)
    except (BehaviourError, spec_module.SpecError) as error:
        print(f"behav: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
