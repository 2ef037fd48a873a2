import dataclasses
import math

import numpy as np

from . import BehaviourError

MIN_SAMPLES = 4096
HARMONICS = tuple(range(2, 10))


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def check_record(samples, cycles):
    """Refuses a record that is not coherent: fewer than MIN_SAMPLES samples, or a cycle count that is not a
    prime below samples / 2 or that shares a factor with samples."""
    for name, value in (("samples", samples), ("cycles", cycles)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise BehaviourError(f"{name} = {value!r} must be a whole number")
    if samples < MIN_SAMPLES:
        raise BehaviourError(f"{samples} samples: a record needs at least {MIN_SAMPLES}")
    if not is_prime(cycles):
        raise BehaviourError(f"{cycles} cycles: the cycle count must be prime")
    if math.gcd(samples, cycles) != 1:
        raise BehaviourError(f"{cycles} cycles share a factor with {samples} samples")
    if not cycles < samples / 2:
        raise BehaviourError(f"{cycles} cycles in {samples} samples are at or above Nyquist")


def check_amplitude(amplitude_dbfs):
    if isinstance(amplitude_dbfs, bool) or not isinstance(amplitude_dbfs, (int, float, np.integer, np.floating)) \
            or not math.isfinite(amplitude_dbfs):
        raise BehaviourError(f"amplitude_dbfs = {amplitude_dbfs!r} is not a finite number")
    if amplitude_dbfs > 0:
        raise BehaviourError(f"amplitude {amplitude_dbfs:g} dBFS is above full scale")


def coherent_sine(samples, cycles, amplitude_dbfs, full_scale, offset=0.0, phase=0.0):
    """offset + full_scale 10^(amplitude_dbfs / 20) sin(2 pi cycles n / samples + phase), n = 0..samples - 1."""
    check_record(samples, cycles)
    check_amplitude(amplitude_dbfs)
    amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def harmonic_bins(samples, cycles, harmonics=HARMONICS):
    """First-Nyquist-zone bin of each harmonic, aliases folded. A harmonic landing on DC or on the signal bin is
    skipped; with a coherent record neither happens below the samples-th harmonic."""
    bins = {}
    for order in harmonics:
        folded = order * cycles % samples
        folded = min(folded, samples - folded)
        if folded in (0, cycles) or folded in bins.values():
            continue
        bins[order] = folded
    return bins


def _db(ratio, what):
    if not ratio > 0:
        raise BehaviourError(f"{what}: the power is zero, so the figure has no finite value")
    return 10 * math.log10(ratio)


@dataclasses.dataclass(frozen=True)
class Spectrum:
    samples: int
    cycles: int
    amplitude_dbfs: float     # the input's amplitude as stated
    signal_dbfs: float        # the signal bin's amplitude as measured
    snr_db: float
    sndr_db: float
    enob_bits: float          # (SNDR - 1.76) / 6.02, not corrected to full scale
    thd_db: float
    sfdr_db: float
    spur_bin: int
    harmonics: dict = dataclasses.field(compare=False)
    power_dbfs: np.ndarray = dataclasses.field(repr=False, compare=False)

    def figures(self):
        return {"samples": self.samples, "cycles": self.cycles, "amplitude_dbfs": self.amplitude_dbfs,
                "signal_dbfs": self.signal_dbfs, "snr_db": self.snr_db, "sndr_db": self.sndr_db,
                "enob_bits": self.enob_bits, "thd_db": self.thd_db, "sfdr_db": self.sfdr_db,
                "spur_bin": self.spur_bin}


def analyse(codes, cycles, full_scale, amplitude_dbfs):
    """Figures of a coherent sine record, rectangular window. full_scale is the peak of a full-scale sine in the
    record's units (2^(bits - 1) for codes); amplitude_dbfs is the input's stated amplitude. DC is excluded;
    THD takes harmonics 2 to 9 folded into the first Nyquist zone; SFDR takes the largest bin other than DC and
    the signal, harmonic or not."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise BehaviourError("the record must be one-dimensional and finite")
    samples = record.size
    check_record(samples, cycles)
    check_amplitude(amplitude_dbfs)
    if not full_scale > 0:
        raise BehaviourError(f"full_scale = {full_scale!r} must be above zero")

    # one-sided power, a sine of amplitude A reads A^2 / 2
    spectrum = np.fft.rfft(record) / samples
    power = 2 * np.abs(spectrum) ** 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    signal = power[cycles]
    harmonics = harmonic_bins(samples, cycles)
    distortion = sum(power[index] for index in harmonics.values())
    rest = np.delete(power, cycles).sum()
    noise = rest - distortion
    others = power.copy()
    others[[0, cycles]] = -1.0
    spur = int(np.argmax(others))

    sndr = _db(signal / rest, "SNDR")
    full = full_scale ** 2 / 2
    with np.errstate(divide="ignore"):
        power_dbfs = 10 * np.log10(power / full)
    return Spectrum(samples=samples, cycles=int(cycles), amplitude_dbfs=float(amplitude_dbfs),
                    signal_dbfs=_db(signal / full, "signal"), snr_db=_db(signal / noise, "SNR"), sndr_db=sndr,
                    enob_bits=(sndr - 1.76) / 6.02, thd_db=_db(distortion / signal, "THD"),
                    sfdr_db=_db(signal / power[spur], "SFDR"), spur_bin=spur, harmonics=harmonics,
                    power_dbfs=power_dbfs)


def plot(spectrum, path, rate_hz=None, title=None):
    """Writes the spectrum in dBFS to path (PNG or SVG, by its suffix). Returns the path."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    bins = np.arange(spectrum.power_dbfs.size)
    axis = bins * rate_hz / spectrum.samples if rate_hz else bins
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    try:
        axes.plot(axis[1:], np.maximum(spectrum.power_dbfs[1:], -200.0), linewidth=0.6)
        for order, index in spectrum.harmonics.items():
            axes.annotate(str(order), (axis[index], spectrum.power_dbfs[index]), fontsize=7,
                          textcoords="offset points", xytext=(0, 4), ha="center")
        axes.set_xlabel("frequency, Hz" if rate_hz else "bin")
        axes.set_ylabel("power, dBFS")
        axes.set_ylim(bottom=max(-200.0, np.floor(np.min(spectrum.power_dbfs[1:]) / 10) * 10))
        axes.grid(True, linewidth=0.3)
        text = (f"{spectrum.amplitude_dbfs:g} dBFS, {spectrum.samples} samples, {spectrum.cycles} cycles\n"
                f"SNR {spectrum.snr_db:.2f} dB, SNDR {spectrum.sndr_db:.2f} dB, ENOB {spectrum.enob_bits:.2f} bit\n"
                f"THD {spectrum.thd_db:.2f} dB, SFDR {spectrum.sfdr_db:.2f} dB")
        axes.text(0.98, 0.97, text, transform=axes.transAxes, ha="right", va="top", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "0.7"})
        if title:
            axes.set_title(title)
        figure.tight_layout()
        figure.savefig(path)
    finally:
        pyplot.close(figure)
    return path
