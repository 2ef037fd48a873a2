import math
import shutil

import pytest

from klamdacsizer import kit, netlist, spec as spec_module
from klamdacsizer.sizing import array
from klamdacsizer.sizing.ota import SizingError

KIT_FILES = (array.NGSPICE_FOLDER / "sky130.lib.spice", array.NGSPICE_FOLDER / array.EDGE_MODEL,
             array.NGSPICE_FOLDER / "r+c" / "res_typical__cap_typical.spice",
             array.NGSPICE_FOLDER / "r+c" / "res_typical__cap_typical__lin.spice", array.REFERENCE_MODEL,
             array.COMBINED_FOLDER / "sky130.lib.spice",
             array.COMBINED_FOLDER / "continuous" / "parameters_cap_nom.spice",
             array.COMBINED_FOLDER / "continuous" / "models_global.spice")


@pytest.fixture(scope="module")
def spec():
    return spec_module.load(spec_module.DEFAULT)


@pytest.fixture(scope="module")
def design(spec):
    return array.size(spec, cu_f=49e-15)


@pytest.fixture
def copied_kit(tmp_path):
    """The kit files that the array reads, copied so that a case can garble one."""
    root = array.pdk_root()
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, tmp_path / name)
    return tmp_path


def test_unit_by_hand(design):
    # 49 fF: camimc 2.0 fF/um2, cpmimc 0.19 fF/um, m3_dw -0.025 um; a 4.79 um square is 4.765 um electrically.
    assert design.w_um == design.l_um == 4.79
    hand = 2.0 * 4.765 ** 2 + 0.19 * 2 * (2 * 4.765)
    assert design.figures("tt")["cu_ff"] == pytest.approx(hand, rel=1e-9)
    assert design.figures("tt")["cu_simulated_ff"] == pytest.approx(2.0 * (4.79 + 0.15) ** 2, rel=1e-9)
    assert design.figures("ss")["cs_ff"] == pytest.approx(17 * hand, rel=1e-9)
    assert design.figures("ff")["cf_ff"] == pytest.approx(2 * hand, rel=1e-9)


@pytest.mark.parametrize("target_ff", [49.0, 70.0, 25.3])
def test_unit_is_the_nearest_on_the_grid(spec, target_ff):
    side = array.size(spec, cu_f=target_ff * 1e-15).w_um
    model = array.capacitor_model("tt")
    error = abs(model.capacitance_f(side, side) - target_ff * 1e-15)
    for other in (side - 0.01, side + 0.01):
        assert error <= abs(model.capacitance_f(other, other) - target_ff * 1e-15)
    assert round(side / 0.01) * 0.01 == pytest.approx(side, abs=1e-12)


def test_unit_below_the_capm_minimum_is_refused(spec):
    with pytest.raises(SizingError) as error:
        array.size(spec, cu_f=1e-15)
    assert error.value.limit == "stage.cu_ff"
    assert array.size(spec, cu_f=3e-15).w_um >= array.CAPM_MIN_UM


def test_mismatch_by_hand(design):
    assert design.kit_pelgrom_pct_um == pytest.approx(2.8)
    assert design.kit_sigma_pct == pytest.approx(2.8 / 4.765, rel=1e-9)
    assert design.kit_simulated_sigma_pct == pytest.approx(0.47 / 4.94, rel=1e-9)
    assert design.step_sigma_pct == pytest.approx(0.1 * math.sqrt(1.5), rel=1e-12)
    assert design.step_3sigma_pct == pytest.approx(3 * design.step_sigma_pct)


def test_expected_largest_by_hand():
    assert array.expected_largest(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-6)
    # E[max |z|] of 15 samples, from tables of normal order statistics
    assert array.expected_largest(15) == pytest.approx(2.05, abs=0.01)


@pytest.mark.parametrize("active, rows, columns, dummies", [(34, 6, 6, 30), (36, 6, 6, 28), (37, 4, 10, 35)])
def test_placement(active, rows, columns, dummies):
    placement = array.placement(active)
    assert (placement.rows, placement.columns, placement.dummies) == (rows, columns, dummies)
    assert placement.total_rows * placement.total_columns == active + dummies


def test_every_corner_is_read(design):
    assert set(design.corners) == set(kit.CORNERS)


def test_missing_pdk_root_fails(spec, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(array.KitError, match="PDK_ROOT"):
        array.size(spec)


def test_copied_kit_reads_the_same(spec, copied_kit, design):
    assert array.size(spec, cu_f=49e-15, root=copied_kit).figures("tt") == design.figures("tt")


def test_kit_with_another_model_form_fails(copied_kit):
    path = copied_kit / array.REFERENCE_MODEL
    path.write_text(path.read_text().replace("cpmimc*((wc)+(lc))*2", "cpmimc*((wc)+(lc))"))
    with pytest.raises(array.KitError, match="cperim"):
        array.capacitor_model("tt", copied_kit)


def test_kit_without_a_parameter_fails(copied_kit):
    path = copied_kit / array.NGSPICE_FOLDER / "r+c" / "res_typical__cap_typical__lin.spice"
    path.write_text(path.read_text().replace("camimc", "camimx"))
    with pytest.raises(array.KitError, match="camimc"):
        array.capacitor_model("ss", copied_kit)


def test_kit_with_a_garbled_value_fails(copied_kit):
    path = copied_kit / array.NGSPICE_FOLDER / "r+c" / "res_typical__cap_typical__lin.spice"
    path.write_text(path.read_text().replace("2.00e-15", "2.0x0e-15"))
    with pytest.raises(array.KitError, match="camimc"):
        array.capacitor_model("tt", copied_kit)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        array.capacitor_model("nokit")


def test_template_ports_and_units(design):
    text = netlist.render_template("mdac_array", **design.context())
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by klamdacsizer.netlist") and lines[1].startswith("* mdac_array: ")
    ports = ["topp", "topn", *(f"bp{k}" for k in range(1, 16)), "bpf1", "bpf2", *(f"bn{k}" for k in range(1, 16)),
             "bnf1", "bnf2", "vss"]
    assert lines[2].split() == [".subckt", "mdac_array", *ports]
    units = [line.split() for line in lines if line.startswith("X")]
    assert len(units) == 34 + 30
    tops = {}
    for words in units:
        assert words[3:] == [array.MODEL_NAME, "w=4.79", "l=4.79"]
        tops.setdefault(words[1], []).append(words[2])
    assert sorted(tops["topp"]) == sorted(p for p in ports if p.startswith("bp"))
    assert sorted(tops["topn"]) == sorted(p for p in ports if p.startswith("bn"))
    assert tops["vss"] == ["vss"] * 30
