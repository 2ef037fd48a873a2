import dataclasses
import math

DBU_UM = 0.001


@dataclasses.dataclass(frozen=True)
class Rule:
    value: float  # um, or um2 for an area
    what: str  # what the generator uses the rule for, in our words
    cite: str  # title and section of the manual


def _periphery(section):
    return f"SkyWater SKY130 design rules, Periphery Rules, section ({section}.-)"


# kit GDS layer map
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
}

RULES = {
    # general
    "x.1b": Rule(0.005, "manufacturing grid of every vertex", _periphery("x")),
    # wells and thick-oxide marker
    "nwell.1": Rule(0.840, "nwell width", _periphery("nwell")),
    "nwell.2a": Rule(1.270, "nwell to nwell spacing", _periphery("nwell")),
    "hvi.1": Rule(0.600, "hvi width", _periphery("hvi")),
    "hvi.2a": Rule(0.700, "hvi to hvi spacing", _periphery("hvi")),
    "hvdifftap.14": Rule(0.290, "diffusion width inside hvi", _periphery("hvdifftap")),
    "hvdifftap.15a": Rule(0.300, "diffusion to diffusion spacing inside hvi", _periphery("hvdifftap")),
    "hvdifftap.15b": Rule(0.370, "n+ diffusion to non-abutting p+ tap spacing inside hvi", _periphery("hvdifftap")),
    "hvdifftap.17": Rule(0.330, "nwell enclosure of p+ diffusion (HV nwell)", _periphery("hvdifftap")),
    "hvdifftap.18": Rule(0.430, "n+ diffusion to HV nwell spacing", _periphery("hvdifftap")),
    "hvdifftap.19": Rule(0.330, "nwell enclosure of n+ tap (HV nwell)", _periphery("hvdifftap")),
    "hvdifftap.20": Rule(0.430, "p+ tap to HV nwell spacing", _periphery("hvdifftap")),
    "hvdifftap.22": Rule(0.180, "hvi enclosure of diffusion and tap", _periphery("hvdifftap")),
    "difftap.2": Rule(0.420, "minimum channel width (finger width)", _periphery("difftap")),
    "difftap.3": Rule(0.270, "p+ diffusion to n+ tap spacing inside the nwell", _periphery("difftap")),
    "hvntm.1": Rule(0.700, "hvntm width", _periphery("hvntm")),
    "hvntm.2": Rule(0.700, "hvntm to hvntm spacing", _periphery("hvntm")),
    "hvntm.3": Rule(0.185, "hvntm enclosure of n+ diffusion inside hvi", _periphery("hvntm")),
    "hvntm.6a": Rule(0.185, "hvntm to p+ tap spacing", _periphery("hvntm")),
    # implants
    "psd.1": Rule(0.380, "nsdm and psdm width (n/ psd.1)", _periphery("n/ psd")),
    "psd.2": Rule(0.380, "nsdm and psdm spacing (n/ psd.2)", _periphery("n/ psd")),
    "psd.5a": Rule(0.125, "implant enclosure of diffusion (n/ psd.5a)", _periphery("n/ psd")),
    "psd.5b": Rule(0.125, "implant enclosure of tap (n/ psd.5b)", _periphery("n/ psd")),
    "psd.7": Rule(0.130, "implant to opposite-type diffusion or tap spacing (n/ psd.7)", _periphery("n/ psd")),
    # poly
    "poly.1a": Rule(0.150, "poly width", _periphery("poly")),
    "poly.2": Rule(0.210, "poly to poly spacing", _periphery("poly")),
    "poly.4": Rule(0.075, "poly on field to diffusion spacing", _periphery("poly")),
    "poly.5": Rule(0.055, "poly on field to tap spacing", _periphery("poly")),
    "poly.7": Rule(0.250, "diffusion extension beyond poly", _periphery("poly")),
    "poly.8": Rule(0.130, "poly extension beyond diffusion (end cap)", _periphery("poly")),
    "hvpoly.13": Rule(0.500, "gate length inside hvi", _periphery("hvpoly")),
    # contacts to li
    "licon.1": Rule(0.170, "licon width and length", _periphery("licon")),
    "licon.2": Rule(0.170, "licon to licon spacing", _periphery("licon")),
    "licon.5a": Rule(0.040, "diffusion enclosure of licon", _periphery("licon")),
    "licon.5c": Rule(0.060, "diffusion enclosure of licon on one of two adjacent sides", _periphery("licon")),
    "licon.7": Rule(0.120, "tap enclosure of licon on one of two adjacent sides", _periphery("licon")),
    "licon.8": Rule(0.050, "poly enclosure of poly licon", _periphery("licon")),
    "licon.8a": Rule(0.080, "poly enclosure of poly licon on one of two adjacent sides", _periphery("licon")),
    "licon.9": Rule(0.110, "poly licon to psdm spacing", _periphery("licon")),
    "licon.11": Rule(0.055, "diffusion licon to gate spacing", _periphery("licon")),
    "licon.13": Rule(0.090, "npc to diffusion or tap licon spacing", _periphery("licon")),
    "licon.14": Rule(0.190, "poly licon to diffusion or tap spacing", _periphery("licon")),
    "licon.15": Rule(0.100, "npc enclosure of poly licon", _periphery("licon")),
    "npc.1": Rule(0.270, "npc width", _periphery("npc")),
    "npc.2": Rule(0.270, "npc to npc spacing", _periphery("npc")),
    "npc.4": Rule(0.090, "npc to gate spacing", _periphery("npc")),
    # local interconnect
    "li.1": Rule(0.170, "li width", _periphery("li")),
    "li.3": Rule(0.170, "li to li spacing", _periphery("li")),
    "li.5": Rule(0.080, "li enclosure of licon on one of two adjacent sides", _periphery("li")),
    "li.6": Rule(0.0561, "li area (um2)", _periphery("li")),
    # mcon and metal 1
    "ct.1": Rule(0.170, "mcon width and length", _periphery("ct")),
    "ct.2": Rule(0.190, "mcon to mcon spacing", _periphery("ct")),
    "ct.4": Rule(0.000, "li enclosure of mcon", _periphery("ct")),
    "m1.1": Rule(0.140, "met1 width", _periphery("m1")),
    "m1.2": Rule(0.140, "met1 to met1 spacing", _periphery("m1")),
    "m1.4": Rule(0.030, "met1 enclosure of mcon", _periphery("m1")),
    "m1.5": Rule(0.060, "met1 enclosure of mcon on one of two adjacent sides", _periphery("m1")),
    "m1.6": Rule(0.083, "met1 area (um2)", _periphery("m1")),
    # via and metal 2
    "via.1a": Rule(0.150, "via width and length", _periphery("via")),
    "via.2": Rule(0.170, "via to via spacing", _periphery("via")),
    "via.4a": Rule(0.055, "met1 enclosure of via", _periphery("via")),
    "via.5a": Rule(0.085, "met1 enclosure of via on one of two adjacent sides", _periphery("via")),
    "m2.1": Rule(0.140, "met2 width", _periphery("m2")),
    "m2.2": Rule(0.140, "met2 to met2 spacing", _periphery("m2")),
    "m2.4": Rule(0.055, "met2 enclosure of via", _periphery("m2")),
    "m2.5": Rule(0.085, "met2 enclosure of via on one of two adjacent sides", _periphery("m2")),
    "m2.6": Rule(0.0676, "met2 area (um2)", _periphery("m2")),
    # via2 and metal 3
    "via2.1a": Rule(0.200, "via2 width and length", _periphery("via2")),
    "via2.2": Rule(0.200, "via2 to via2 spacing", _periphery("via2")),
    "via2.4": Rule(0.040, "met2 enclosure of via2", _periphery("via2")),
    "via2.5": Rule(0.085, "met2 enclosure of via2 on one of two adjacent sides", _periphery("via2")),
    "m3.1": Rule(0.300, "met3 width", _periphery("m3")),
    "m3.2": Rule(0.300, "met3 to met3 spacing", _periphery("m3")),
    "m3.4": Rule(0.065, "met3 enclosure of via2", _periphery("m3")),
    "m3.6": Rule(0.240, "met3 area (um2)", _periphery("m3")),
    # latch-up
    "LU.2": Rule(15.0, "n+ diffusion to contacted p+ tap distance, at most",
                 "SkyWater SKY130 design rules, latch-up rules, LU.2 (as the kit's Magic deck checks it)"),
    "LU.3": Rule(15.0, "p+ diffusion to contacted n+ tap distance, at most",
                 "SkyWater SKY130 design rules, latch-up rules, LU.3 (as the kit's Magic deck checks it)"),
}


def um(name):
    """A rule's value in um."""
    return RULES[name].value


def nm(name):
    """A rule's value in nm (lengths only)."""
    return int(round(RULES[name].value / DBU_UM))


def grid():
    return nm("x.1b")


def snap_up(value_nm):
    g = grid()
    return int(math.ceil(value_nm / g)) * g


def snap(value_nm):
    g = grid()
    return int(round(value_nm / g)) * g


def um_to_nm(value_um):
    return snap(value_um / DBU_UM)


def stack_gaps():
    """Pairs of pseudo-layers and the least vertical gap between a row and the element above it (nm), both
    orders. 'polycon' is a poly licon, 'nwell' a diffusion or tap of the nwell grown by its enclosure."""
    r = nm
    rules = [
        ("ndiff", "ndiff", r("hvdifftap.15a")), ("pdiff", "pdiff", r("hvdifftap.15a")),
        ("ndiff", "pdiff", r("hvdifftap.15a")),
        ("ndiff", "ptap", r("hvdifftap.15b")), ("pdiff", "ntap", r("difftap.3")),
        ("ptap", "ptap", r("difftap.3")), ("ntap", "ntap", r("difftap.3")), ("ptap", "ntap", r("difftap.3")),
        ("poly", "poly", r("poly.2")), ("poly", "ndiff", r("poly.4")), ("poly", "pdiff", r("poly.4")),
        ("poly", "ptap", r("poly.5")), ("poly", "ntap", r("poly.5")),
        ("polycon", "ptap", r("licon.14")), ("polycon", "ntap", r("licon.14")),
        ("polycon", "ndiff", r("licon.14")), ("polycon", "pdiff", r("licon.14")),
        ("licon", "licon", r("licon.2")),
        ("li", "li", r("li.3")), ("mcon", "mcon", r("ct.2")),
        ("npc", "npc", r("npc.2")), ("npc", "licon", r("licon.13")),
        ("npc", "ndiff", r("npc.4")), ("npc", "pdiff", r("npc.4")),
        ("nsdm", "nsdm", r("psd.2")), ("psdm", "psdm", r("psd.2")), ("nsdm", "psdm", 0),
        ("nsdm", "ptap", r("psd.7")), ("nsdm", "pdiff", r("psd.7")),
        ("psdm", "ntap", r("psd.7")), ("psdm", "ndiff", r("psd.7")),
        ("psdm", "polycon", r("licon.9")),
        ("hvntm", "hvntm", r("hvntm.2")), ("hvntm", "ptap", r("hvntm.6a")), ("hvntm", "pdiff", r("hvntm.6a")),
        ("nwell", "ndiff", r("hvdifftap.18")), ("nwell", "ptap", r("hvdifftap.20")),
    ]
    out = {}
    for a, b, gap in rules:
        out[(a, b)] = max(out.get((a, b), 0), gap)
        out[(b, a)] = max(out.get((b, a), 0), gap)
    return out
