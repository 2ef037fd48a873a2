import math
import re
import statistics
from pathlib import Path

import pytest

from klamdacsizer import benches, kit, mc, netlist, predict, spice
from klamdacsizer.circuit import Cell, Device
from klamdacsizer.sim import runner, values
from klamdacsizer.sizing import comparator

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
FET = re.compile(r"^X(\S+) .* (sky130_fd_pr__[np]fet_\w+) (.*)$", re.IGNORECASE)

# one side of the mismatch pair, its samples, and the probability that the sigma bounds hold
W_UM = 2.2
L_UM = 2.0
FINGERS = 8
CURRENT_A = 5e-6
PAIRS = 200
SEED = 1
PROBABILITY = 0.999


def pair_cell(fingers=FINGERS):
    devices = tuple(Device(name, "nfet", gate, gate, "vss", "vss", W_UM, L_UM, fingers, "pair", "pair")
                    for name, gate in (("M1", "ga"), ("M2", "gb")))
    return Cell("pair", ("ga", "gb", "vss"), devices)


# instance names

def test_one_finger_keeps_its_name():
    assert netlist.fingers("M5", 1) == ["M5"]


def test_fingers_are_numbered_from_one():
    assert netlist.fingers("M3", 3) == ["M3_1", "M3_2", "M3_3"]


@pytest.mark.parametrize("count", [0, -1, 2.0, True, "2", None])
def test_no_whole_finger_count_fails(count):
    with pytest.raises(ValueError, match="fingers"):
        netlist.fingers("M1", count)


def test_instances_of_a_missing_or_doubled_device_fail():
    cell = pair_cell(2)
    assert netlist.instances(cell, "M2") == ["M2_1", "M2_2"]
    with pytest.raises(ValueError, match="0 devices named M9"):
        netlist.instances(cell, "M9")
    doubled = Cell("pair", cell.ports, cell.devices + cell.devices[:1])
    with pytest.raises(ValueError, match="2 devices named M1"):
        netlist.instances(doubled, "M1")


def test_cell_writes_a_line_a_finger():
    lines = [line for line in netlist.render(pair_cell(3)).splitlines() if line.startswith("X")]
    assert lines == [f"XM1_{k} ga ga vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.200 l=2.000 m=1" for k in (1, 2, 3)] + \
        [f"XM2_{k} gb gb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.200 l=2.000 m=1" for k in (1, 2, 3)]


def test_open_loop_deck_sums_every_finger():
    data = predict.read(ROOT / predict.PREDICTION_FILE)
    ports = ("inp", "inn", "outp", "outn", "cmfb", "ibias", "vdd", "vss")
    devices = tuple(Device(name, kind, "d", "g", "s", "b", 1.0, 1.0, count, "hand")
                    for name, kind, count in (("M1", "nfet", 3), ("M2", "nfet", 1), ("M6", "pfet", 2),
                                              ("M8", "nfet", 2)))
    text = benches.render("ota_openloop.sp", data, Cell("mdac_ota", ports, devices), "spec.toml")
    read = re.findall(r"^let gm1_us = gm1_us \+ @m\.xdut\.(\w+)\.m", text, re.M)
    assert read == ["xm1_1", "xm1_2", "xm1_3"]
    assert re.findall(r"^let cgg2_ff = cgg2_ff \+ @m\.xdut\.(\w+)\.m", text, re.M) == ["xm2"]
    with pytest.raises(ValueError, match="M8"):
        benches.render("ota_openloop.sp", data, Cell("mdac_ota", ports, devices[:3]), "spec.toml")


# committed cells

def test_every_fet_of_the_cells_is_one_finger():
    # ngspice's m gives one threshold draw for all N copies, and mult would have to follow every m.
    count = 0
    for path in CELLS:
        fets = [FET.match(line) for _, line in spice.logical_lines(path.read_text(), path.name)]
        fets = [match for match in fets if match]
        names = [match[1].upper() for match in fets]
        assert len(set(names)) == len(names), path.name
        for match in fets:
            parameters = dict(word.lower().split("=", 1) for word in match[3].split())
            assert parameters.get("m", "1") == "1" and "mult" not in parameters, match[0]
        count += len(fets)
    assert count > 400, f"the cells hold {count} kit fets"


def test_fingers_of_the_ota_are_numbered_without_a_gap():
    path = ROOT / "cells" / "mdac_ota.spice"
    found = {}
    for _, line in spice.logical_lines(path.read_text(), path.name):
        if match := FET.match(line):
            device, _, finger = match[1].upper().partition("_")
            found.setdefault(device, []).append(int(finger) if finger else 1)
    assert found["M1"] == list(range(1, 9)) and found["M2"] == found["M1"]
    for device, numbers in found.items():
        assert numbers == list(range(1, len(numbers) + 1)), device


# sigma bound

def sigma_bounds(count, probability=PROBABILITY):
    """The range of sample sigma over true sigma that count samples of a normal variable keep with the two-sided
    probability, from the Wilson-Hilferty form of the chi-square quantiles."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 30:
        raise ValueError(f"{count!r} samples: the bound needs 30 at least")
    if not 0.5 < probability < 1:
        raise ValueError(f"probability {probability!r} is outside 0.5 to 1")
    k = count - 1
    z = statistics.NormalDist().inv_cdf((1 + probability) / 2)
    spread = math.sqrt(2 / (9 * k))
    return tuple(math.sqrt((1 - 2 / (9 * k) + side * z * spread) ** 3) for side in (-1, 1))


def sigma_misses(samples, expected_v, probability=PROBABILITY):
    """What the sample sigma of samples misses against expected_v; empty within the bounds."""
    if not expected_v > 0 or not math.isfinite(expected_v):
        raise ValueError(f"expected sigma {expected_v!r} is not a positive number")
    if not all(isinstance(x, float) and math.isfinite(x) for x in samples):
        raise ValueError("a sample is not a finite number")
    low, high = sigma_bounds(len(samples), probability)
    ratio = statistics.stdev(samples) / expected_v
    if low <= ratio <= high:
        return []
    return [f"sigma is {ratio:.4g} times the expected {expected_v * 1e3:.4g} mV, outside {low:.4g} to {high:.4g} "
            f"for {len(samples)} samples"]


def samples_of_sigma(sigma, count=200):
    """count samples whose sample sigma is sigma exactly."""
    half = [-1.0, 1.0] * (count // 2)
    scale = sigma / statistics.stdev(half)
    return [x * scale for x in half]


def test_sigma_bounds_for_two_hundred_samples():
    low, high = sigma_bounds(200)
    assert low == pytest.approx(0.838, abs=0.002) and high == pytest.approx(1.168, abs=0.002)


@pytest.mark.parametrize("side, step, missed", [(0, -1e-6, True), (0, 1e-6, False), (1, 1e-6, True),
                                                (1, -1e-6, False)])
def test_sigma_just_past_each_bound_is_a_miss(side, step, missed):
    bound = sigma_bounds(200)[side]
    assert bool(sigma_misses(samples_of_sigma(1e-3 * bound * (1 + step)), 1e-3)) is missed


@pytest.mark.parametrize("samples, expected", [
    ([1e-3, -1e-3] * 14, 1e-3), ([1e-3, float("nan")] * 100, 1e-3), ([1e-3, -1e-3] * 100, 0.0),
    ([1e-3, -1e-3] * 100, float("inf"))])
def test_too_few_or_garbled_samples_fail(samples, expected):
    with pytest.raises(ValueError):
        sigma_misses(samples, expected)


def test_pair_log_with_a_missing_sample_fails():
    log = "\n".join(f"dvgs_fingers_{k} = 1.0e-03" for k in range(1, PAIRS))
    with pytest.raises(values.ParseError, match=f"dvgs_fingers_{PAIRS}"):
        values.read(log, [f"dvgs_fingers_{k}" for k in range(1, PAIRS + 1)], "pair run.log")


# pair mismatch against the kit

def pair_deck(writings, section="tt_mm"):
    """PAIRS copies of each writing's pair, each side a diode at CURRENT_A, and the difference of their gate
    voltages printed as dvgs_WRITING_K."""
    cards = mc.models(section)
    lines = [f"* pairs of {kit.MODELS['nfet']} against the kit's mismatch", *cards, f".option seed={SEED}"]
    for name, text in writings.items():
        lines += text.replace(".subckt pair ", f".subckt pair_{name} ").replace(".ends pair", f".ends pair_{name}") \
            .splitlines()
    for name in writings:
        for k in range(1, PAIRS + 1):
            lines += [f"i{name}a{k} 0 {name}a{k} {CURRENT_A!r}", f"i{name}b{k} 0 {name}b{k} {CURRENT_A!r}",
                      f"x{name}{k} {name}a{k} {name}b{k} 0 pair_{name}"]
    lines += [".control", "set num_threads=1", "op"]
    for name in writings:
        for k in range(1, PAIRS + 1):
            lines += [f"let dvgs_{name}_{k} = v({name}a{k}) - v({name}b{k})", f"print dvgs_{name}_{k}"]
    return "\n".join(lines + [".endc", ".end", ""])


def section_parameter(cards, name):
    found = [line for line in cards if re.match(rf"\.param\s+{name}\s*=", line, re.I)]
    if len(found) != 1:
        raise ValueError(f"the section sets {name} {len(found)} times, not once")
    return float(found[0].split("=", 1)[1])


def kit_sigma_v(w_um, l_um, fingers, section="tt_mm"):
    """sigma of a pair's VGS difference by the kit's delvto term, sw_mm_vth0 mismatch_factor MC_MM_SWITCH /
    sqrt(l w mult) a finger, for fingers of one draw each."""
    # The l and w factors of delvto scale the corner shift swx_vth only, not this term.
    cards = mc.models(section)
    switch, factor = (section_parameter(cards, name) for name in ("MC_MM_SWITCH", "mismatch_factor"))
    avt_v_um = comparator.kit_mismatch("tt").avt_n_v_um
    return math.sqrt(2) * avt_v_um * factor * switch / math.sqrt(w_um * l_um * fingers)


def test_kit_sigma_follows_the_mismatch_switch():
    assert kit_sigma_v(2.0, 2.0, 4) == pytest.approx(math.sqrt(2) * 8.2e-3 / 4, rel=1e-3)
    assert kit_sigma_v(2.0, 2.0, 4, "tt") == 0.0
    with pytest.raises(ValueError, match="no section"):
        kit_sigma_v(2.0, 2.0, 4, "nokit")


def test_parameter_set_twice_or_never_fails():
    with pytest.raises(ValueError, match="2 times"):
        section_parameter([".param mismatch_factor=1", ".param MISMATCH_FACTOR = 2"], "mismatch_factor")
    with pytest.raises(ValueError, match="0 times"):
        section_parameter([".param mismatch_factor_x=1"], "mismatch_factor")


def test_pair_of_fingers_draws_the_kit_sigma_and_one_instance_does_not(tmp_path):
    # The old writing, m = N of one instance, holds one finger's sigma, sqrt(N) times the pair's.
    old = "\n".join([".subckt pair ga gb vss",
                     f"XM1 ga ga vss vss {kit.MODELS['nfet']} w={W_UM:.3f} l={L_UM:.3f} m={FINGERS}",
                     f"XM2 gb gb vss vss {kit.MODELS['nfet']} w={W_UM:.3f} l={L_UM:.3f} m={FINGERS}",
                     ".ends pair"])
    writings = {"fingers": netlist.render(pair_cell()), "one": old}
    log = runner.run(pair_deck(writings), tmp_path)
    expected = kit_sigma_v(W_UM, L_UM, FINGERS)
    found = {}
    for name in writings:
        names = [f"dvgs_{name}_{k}" for k in range(1, PAIRS + 1)]
        read = values.read(log, names, "pair run.log")
        found[name] = [read[n] for n in names]
    assert sigma_misses(found["fingers"], expected) == [], statistics.stdev(found["fingers"])
    assert sigma_misses(found["one"], expected) != [], statistics.stdev(found["one"])
