import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from klamdacsizer import benches, cli, predict, spec, views

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


def test_garbled_spec_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec.DEFAULT.read_text().replace("vdd_v = 3.3", "vdd_v = \"3.3V\""))
    out = tmp_path / "out"
    assert cli.main(["views", "--spec", str(bad), "--tables", str(tmp_path / "none"), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "supply.vdd_v" in error and str(bad) in error and "nothing was written" in error
    assert not out.exists()


def test_out_of_range_spec_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec.DEFAULT.read_text().replace("current_budget_ua = 25.0", "current_budget_ua = 250.0"))
    out = tmp_path / "out"
    assert cli.main(["views", "--spec", str(bad), "--out", str(out)]) == 2
    assert "supply.current_budget_ua" in capsys.readouterr().err
    assert not out.exists()


def test_missing_tables_write_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["views", "--tables", str(tmp_path / "no_tables"), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "nfet_tt.npz" in error and "make gmid" in error
    assert not out.exists()


def test_garbled_table_writes_nothing(tmp_path, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    for kind in ("nfet", "pfet"):
        for corner in ("tt", "ss", "ff", "sf", "fs"):
            (tables / f"{kind}_{corner}.npz").write_bytes(b"not a table")
    out = tmp_path / "out"
    assert cli.main(["views", "--tables", str(tables), "--out", str(out)]) == 2
    assert "not a readable gm/ID table" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_command_fails():
    with pytest.raises(SystemExit):
        cli.main(["draw"])


def test_default_specification_goes_to_build(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert views.folder(spec.DEFAULT) == Path("build")
    assert views.shown(spec.DEFAULT) == "specs/mdac_sky130.toml"


def test_two_files_of_one_name_get_folders_of_their_own(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for folder in ("specs", "variants"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "mdac_sky130.toml").write_text(spec.DEFAULT.read_text())
    assert views.folder("specs/mdac_sky130.toml") == Path("build/specs/specs/mdac_sky130")
    assert views.folder(tmp_path / "variants" / "mdac_sky130.toml") == Path("build/specs/variants/mdac_sky130")
    assert views.shown(tmp_path / "variants" / "mdac_sky130.toml") == "variants/mdac_sky130.toml"


def test_specification_outside_the_project_writes_nothing(tmp_path, monkeypatch, capsys):
    outside = tmp_path / "outside.toml"
    outside.write_text(spec.DEFAULT.read_text())
    (tmp_path / "project").mkdir()
    monkeypatch.chdir(tmp_path / "project")
    assert cli.main(["views", "--spec", str(outside), "--tables", str(TABLES)]) == 2
    assert "outside the project" in capsys.readouterr().err
    assert not (tmp_path / "project" / "build").exists()


def recorded(root, name):
    """The specification each view of one build names."""
    data = predict.read(root / "views" / "views" / "mdac.predict.toml")
    layout = db.Layout()
    layout.read(str(root / "gds" / "mdac_ota.gds"))
    return {
        "prediction file": data["spec"]["file"],
        "generator line": (root / "views" / "views" / "mdac.predict.toml").read_text().splitlines()[0],
        "netlist": (root / "views" / "cells" / "mdac_ota.spice").read_text().splitlines()[0],
        "ota_gain.sp": (root / "views" / "benches" / "ota_gain.sp").read_text().splitlines()[0],
        "ota_openloop.sp": (root / "views" / "benches" / "ota_openloop.sp").read_text().splitlines()[0],
        "sizing record": json.loads((root / "sizing" / "mdac_ota.json").read_text())["spec"],
        "gds": layout.meta_info_value("libname"),
    }, data


def test_two_specifications_keep_their_own_views(tmp_path, monkeypatch):
    # The variant is the default with a 125 uV budget and 80 uV sampled: a larger unit capacitor and bench load.
    monkeypatch.chdir(tmp_path)
    (tmp_path / "variants").mkdir()
    variant = tmp_path / "variants" / "mdac_sky130.toml"
    text = spec.DEFAULT.read_text()
    moved = text.replace("budget_uvrms = 120.0", "budget_uvrms = 125.0").replace("sampled_uvrms = 85.0",
                                                                               "sampled_uvrms = 80.0")
    assert moved.count("125.0") == 1 and moved.count("80.0") == 1 and moved != text
    variant.write_text(moved)
    assert cli.main(["views", "--tables", str(TABLES)]) == 0
    default = tmp_path / "build"
    before = {path: path.read_bytes() for path in default.rglob("*") if path.is_file()}
    views = {f"views/cells/{name}.spice" for name in ("mdac_ota", "mdac_array", "mdac_comparator", "mdac_stage")}
    views |= {"views/views/mdac.predict.toml", "sizing/mdac_ota.json", "gds/mdac_ota.gds"}
    views |= {f"views/benches/{deck}" for deck in benches.DECKS}
    assert {path.relative_to(default).as_posix() for path in before} == views
    assert cli.main(["views", "--spec", "variants/mdac_sky130.toml", "--tables", str(TABLES)]) == 0
    other = tmp_path / "build" / "specs" / "variants" / "mdac_sky130"
    assert {path: path.read_bytes() for path in default.rglob("*") if path.is_file() and other not in path.parents} \
        == before
    assert sorted(p.relative_to(other) for p in other.rglob("*") if p.is_file()) == \
        sorted(p.relative_to(default) for p in before)

    for root, name in ((default, "specs/mdac_sky130.toml"), (other, "variants/mdac_sky130.toml")):
        names, data = recorded(root, name)
        assert names["prediction file"] == name and names["sizing record"] == name
        assert all(f" {name} " in names[view] or f" {name};" in names[view] for view in
                   ("generator line", "netlist", "ota_gain.sp", "ota_openloop.sp")), names
        assert names["gds"].endswith(f" {name}"), names
        assert data["spec"]["noise"]["budget_uvrms"] == (120.0 if root == default else 125.0)
    loads = [predict.conditions(recorded(root, "")[1], "ota_gain")["cload_ff"] for root in (default, other)]
    assert loads[0] < loads[1]
    deck = (other / "views" / "benches" / "ota_gain.sp").read_text()
    assert f".param cload={loads[1]:g}f" in deck.splitlines()
