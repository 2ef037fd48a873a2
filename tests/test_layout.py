import dataclasses
import json
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from klamdacsizer.circuit import Cell
from klamdacsizer.layout import __main__ as entry
from klamdacsizer.layout import ota, primitives, router, tech
from klamdacsizer.layout.primitives import Drawing, Finger, LayoutError
from klamdacsizer.layout.router import M1, M2, FixedWire, Pin, Router, RoutingError

CASES = Path(__file__).parent / "cases"
LAYOUT_SRC = Path(primitives.__file__).parent


# rule table

def test_rule_table_has_every_rule_the_generator_reads():
    read = set()
    for src in LAYOUT_SRC.glob("*.py"):
        read |= set(re.findall(r"""(?:tech\.)?(?:nm|um)\(\s*["']([^"']+)["']\s*\)""", src.read_text()))
    assert read, "no rule reads found"
    missing = sorted(read - set(tech.RULES))
    assert not missing, f"rules read but not in the table: {missing}"


class _Recording(dict):
    def __init__(self, table):
        super().__init__(table)
        self.read = set()

    def __getitem__(self, key):
        self.read.add(key)
        return super().__getitem__(key)


def test_drawing_the_cell_reads_only_rules_of_the_table(monkeypatch):
    table = _Recording(tech.RULES)
    monkeypatch.setattr(tech, "RULES", table)
    ota.build(Cell.read(CASES / "mdac_ota_start.json"))
    primitives.via_stack(Drawing(router.grid_from_rules()), 0, 0, "li", "met3")
    assert table.read <= set(tech.RULES)
    for name in ("m1.2", "m2.2", "via.5a", "hvdifftap.15b", "poly.7", "licon.11", "li.3"):
        assert name in table.read, name


def test_every_rule_is_cited_and_positive():
    for name, rule in tech.RULES.items():
        assert "SkyWater SKY130 design rules" in rule.cite, name
        assert rule.what, name
        if name != "ct.4":  # li enclosure of mcon is zero in the manual
            assert rule.value > 0, name


def test_a_rule_missing_from_the_table_fails(monkeypatch):
    rules = dict(tech.RULES)
    del rules["m2.2"]
    monkeypatch.setattr(tech, "RULES", rules)
    with pytest.raises(KeyError):
        router.grid_from_rules()


def test_grid_pitch_is_wire_plus_each_layers_spacing(monkeypatch):
    g = router.grid_from_rules()
    assert g.pitch_x == g.wire + tech.nm("m1.2")
    assert g.pitch_y == g.wire + tech.nm("m2.2")
    assert g.wire >= tech.nm("via.1a") + 2 * tech.nm("via.5a")
    rules = dict(tech.RULES)
    rules["m2.2"] = dataclasses.replace(rules["m2.2"], value=0.100)
    monkeypatch.setattr(tech, "RULES", rules)
    cut = router.grid_from_rules()
    assert cut.pitch_y == g.wire + 100
    assert cut.pitch_x == g.pitch_x


# fets

def _gds_gates(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    gates = (poly & diff).merged()
    return Counter((p.bbox().width(), p.bbox().height()) for p in gates.each())


@pytest.mark.parametrize("case", ["mdac_ota_start.json", "mdac_ota_sizes_odd.json"])
def test_drawn_gates_equal_each_devices_w_l_nf(case):
    cell = Cell.read(CASES / case)
    built = ota.build(cell)
    for dev in cell.devices:
        gates = [g.box for g in built.gates if g.device == dev.name]
        assert len(gates) == dev.nf, dev.name
        for box in gates:
            assert abs(box.width() - dev.l_um * 1000) <= 2.5, dev.name  # drawn on the 5 nm grid
            assert abs(box.height() - dev.w_um * 1000) <= 2.5, dev.name
    # the GDS holds exactly these gates, plus the input pair's two dummies
    expect = Counter()
    for dev in cell.devices:
        expect[(tech.um_to_nm(dev.l_um), tech.um_to_nm(dev.w_um))] += dev.nf
    pair = next(d for d in cell.devices if d.role == "pair")
    expect[(tech.um_to_nm(pair.l_um), tech.um_to_nm(pair.w_um))] += 2
    assert _gds_gates(built.layout, built.top) == expect


def _one_fet(w_um, l_um, nf=2):
    d = Drawing(router.grid_from_rules())
    fingers = [Finger("M", "g", "s" if i % 2 == 0 else "d", "d" if i % 2 == 0 else "s") for i in range(nf)]
    return d, primitives.draw_island(d, "nfet", tech.um_to_nm(w_um), tech.um_to_nm(l_um), fingers, 0, 20)


def test_fet_at_the_size_limits_is_drawn():
    d, island = _one_fet(tech.um("difftap.2"), tech.um("hvpoly.13"), nf=1)
    assert [(g.box.width(), g.box.height()) for g in d.gates] == [(500, 420)]
    d, island = _one_fet(6.0, 8.0, nf=16)
    assert len(d.gates) == 16 and all(g.box.width() == 8000 and g.box.height() == 6000 for g in d.gates)


def test_fet_just_past_the_size_limits_fails():
    with pytest.raises(LayoutError, match="hvpoly.13"):
        _one_fet(2.0, tech.um("hvpoly.13") - 0.005)
    with pytest.raises(LayoutError, match="difftap.2"):
        _one_fet(tech.um("difftap.2") - 0.005, 1.0)


def test_fingers_that_share_a_diffusion_must_share_its_net():
    d = Drawing(router.grid_from_rules())
    with pytest.raises(LayoutError, match="share a diffusion"):
        primitives.draw_island(d, "nfet", 1000, 1000, [Finger("A", "g", "s", "d"), Finger("B", "g", "x", "s")], 0, 20)


def test_abba_pair_is_common_centroid():
    cell = Cell.read(CASES / "mdac_ota_start.json")
    a, b = [d for d in cell.devices if d.role == "pair"]
    fingers = ota._abba(a, b)
    pos = {name: [i for i, f in enumerate(fingers) if f.device == name] for name in (a.name, b.name)}
    assert len(pos[a.name]) == a.nf and len(pos[b.name]) == b.nf
    assert sum(pos[a.name]) / a.nf == sum(pos[b.name]) / b.nf
    for x, y in zip(fingers, fingers[1:]):
        assert x.right == y.left


def test_via_stack_pads_keep_enclosures():
    d = Drawing(router.grid_from_rules())
    pads = primitives.via_stack(d, 0, 0, "li", "met3")
    assert set(pads) == {"li", "met1", "met2", "met3"}
    via2 = d.shapes["via2"][0]
    assert pads["met3"].width() >= via2.width() + 2 * tech.nm("m3.4")
    assert pads["met3"].width() * pads["met3"].height() * 1e-6 >= tech.um("m3.6")
    assert pads["met2"].width() >= d.shapes["via"][0].width() + 2 * tech.nm("m2.5")
    with pytest.raises(LayoutError):
        primitives.via_stack(d, 0, 0, "met2", "met1")


# cell json and the entry point

def _run(tmp_path, text, capsys):
    src = tmp_path / "cell.json"
    if text is not None:
        src.write_text(text)
    out = tmp_path / "out.gds"
    out.write_text("stale")
    code = entry.main([str(src), str(out)])
    return code, out, capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "no such cell file"),
    ("{\"name\": \"x\", \"ports\": [", "not json"),
    ("{\"name\": \"x\", \"ports\": []}", "not a cell"),
    ("[1, 2]", "not a cell"),
])
def test_missing_or_garbled_cell_fails_and_writes_no_gds(tmp_path, capsys, text, message):
    code, out, err = _run(tmp_path, text, capsys)
    assert code == 1
    assert message in err
    assert not out.exists()


def test_device_with_a_garbled_size_fails_and_writes_no_gds(tmp_path, capsys):
    data = json.loads((CASES / "mdac_ota_start.json").read_text())
    data["devices"][0]["w_um"] = "2.0"
    code, out, err = _run(tmp_path, json.dumps(data), capsys)
    assert code == 1 and "M1.w_um" in err and not out.exists()
    data["devices"][0]["w_um"] = 2.0
    data["devices"][0]["nf"] = 2.5
    code, out, err = _run(tmp_path, json.dumps(data), capsys)
    assert code == 1 and "M1.nf" in err and not out.exists()


def test_device_under_the_rules_fails_and_writes_no_gds(tmp_path, capsys):
    data = json.loads((CASES / "mdac_ota_start.json").read_text())
    data["devices"][2]["l_um"] = 0.4
    code, out, err = _run(tmp_path, json.dumps(data), capsys)
    assert code == 1 and "hvpoly.13" in err and not out.exists()


def test_entry_point_writes_the_gds(tmp_path, capsys):
    out = tmp_path / "gds" / "mdac_ota.gds"
    assert entry.main([str(CASES / "mdac_ota_start.json"), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "mdac_ota"
    assert b"klamdacsizer.layout" in out.read_bytes()  # the library name says what wrote the file
    labels = set()
    for name in ("met1_pin", "met2_pin"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[name])).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(Cell.read(CASES / "mdac_ota_start.json").ports)


# router

def _connected(result, net, pins):
    """True when every pin of the net touches one component of its routed nodes and edges."""
    nodes = set(result.nodes[net])
    adj = {n: set() for n in nodes}
    for a, b in result.wires[net]:
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    for pin in pins:  # a metal or li pin joins its own nodes
        if pin.kind in ("metal", "li"):
            touched = [n for n in pin.nodes if n in adj]
            for x in touched:
                adj[x] |= set(touched) - {x}
    start = next(iter(adj))
    seen, todo = {start}, [start]
    while todo:
        for nxt in adj[todo.pop()]:
            if nxt not in seen:
                seen.add(nxt)
                todo.append(nxt)
    return all(any(n in seen for n in pin.nodes) for pin in pins)


def test_router_connects_every_pin_and_never_shares_a_node():
    g = router.grid_from_rules()
    r = Router(g, 12, 12)
    pins = {"a": [], "b": []}
    r.add_fixed(FixedWire("a", M1, (2, 2), (2, 5)))
    r.add_fixed(FixedWire("b", M1, (4, 2), (4, 5)))
    for net, col in (("a", 2), ("b", 4)):
        pins[net].append(Pin(net, "metal", [(M1, col, row) for row in range(2, 6)], f"{net}0"))
    pins["a"].append(Pin("a", "li", [(M1, c, 9) for c in range(5, 9)], "a1"))
    pins["b"].append(Pin("b", "free", [(M2, 0, row) for row in range(12)], "b1"))
    for p in pins["a"] + pins["b"]:
        r.add_pin(p)
    result = r.route()
    for net in pins:
        assert _connected(result, net, pins[net]), net
    assert not result.nodes["a"] & result.nodes["b"]
    assert result.contacts["a"], "the li pin got no contact"
    assert result.port_nodes["b1"][1] == 0


def test_router_refuses_a_net_it_cannot_reach():
    g = router.grid_from_rules()
    r = Router(g, 9, 9)
    r.add_fixed(FixedWire("a", M1, (4, 4), (4, 4)))
    r.add_pin(Pin("a", "metal", [(M1, 4, 4)], "a0"))
    r.add_fixed(FixedWire("a", M1, (0, 0), (0, 0)))
    r.add_pin(Pin("a", "metal", [(M1, 0, 0)], "a1"))
    # net b walls node (4, 4) in on met1; met2 above and around it is closed to every net
    for col, row in ((3, 3), (4, 3), (5, 3), (3, 4), (5, 4), (3, 5), (4, 5), (5, 5)):
        r.add_fixed(FixedWire("b", M1, (col, row), (col, row)))
    r.add_pin(Pin("b", "metal", [(M1, 3, 3)], "b0"))
    r.add_pin(Pin("b", "metal", [(M1, 5, 5)], "b1"))
    for col in range(3, 6):
        for row in range(3, 6):
            r.block((M2, col, row))
    with pytest.raises(RoutingError, match="net a: no path"):
        r.route()


def test_router_refuses_nodes_that_two_nets_still_share():
    g = router.grid_from_rules()
    r = Router(g, 3, 3, max_passes=4)
    # a runs left to right through the centre, b bottom to top; the centre node of met1 is the only way for both
    for net, (p, q) in (("a", ((0, 1), (2, 1))), ("b", ((1, 0), (1, 2)))):
        for i, node in enumerate((p, q)):
            r.add_fixed(FixedWire(net, M1, node, node))
            r.add_pin(Pin(net, "metal", [(M1, *node)], f"{net}{i}"))
    for col in range(3):
        for row in range(3):
            r.block((M2, col, row))
    for corner in ((0, 0), (2, 0), (0, 2), (2, 2)):
        r.block((M1, *corner))
    with pytest.raises(RoutingError, match="still shared after 4 passes"):
        r.route()


def test_router_refuses_overlapping_fixed_metal_and_pins_off_the_grid():
    g = router.grid_from_rules()
    r = Router(g, 5, 5)
    r.add_fixed(FixedWire("a", M1, (1, 1), (1, 3)))
    with pytest.raises(RoutingError, match="overlap"):
        r.add_fixed(FixedWire("b", M1, (1, 2), (1, 2)))
    with pytest.raises(RoutingError, match="off the grid"):
        r.add_pin(Pin("a", "li", [(M1, 7, 1)], "far"))
    with pytest.raises(RoutingError, match="no fixed metal"):
        r.add_pin(Pin("b", "metal", [(M1, 3, 3)], "bare"))


def test_router_draws_wires_at_the_tables_width_and_spacing():
    g = router.grid_from_rules()
    r = Router(g, 8, 4)
    r.add_fixed(FixedWire("a", M1, (1, 0), (1, 3)))
    r.add_fixed(FixedWire("b", M1, (2, 0), (2, 3)))
    shapes = r.shapes(router.Result({}, {}, {}, {}, 0))
    a, b = sorted(shapes["met1"], key=lambda box: box.left)
    assert a.width() == g.wire
    assert b.left - a.right == tech.nm("m1.2")
