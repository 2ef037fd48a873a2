from pathlib import Path

import jinja2

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

ABOUT = {
    "mdac_ota": "folded-cascode OTA core, nfet input pair, cascoded loads, all biases mirrored from ibias, CMFB input cmfb",
}


def render(cell, source="the embedded specification", command="make views"):
    """The cell's SPICE subcircuit as text."""
    return _ENV.get_template("cell.spice.j2").render(cell=cell, source=source, command=command,
                                                     about=ABOUT.get(cell.name, cell.name))


def write(cell, folder, **kwargs):
    path = Path(folder) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, **kwargs))
    return path
