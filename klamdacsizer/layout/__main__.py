import json
import os
import sys
import tempfile
from pathlib import Path

from ..circuit import Cell
from . import ota
from .primitives import LayoutError
from .router import RoutingError


class CellFileError(ValueError):
    """The cell json is missing or does not describe a cell."""


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise CellFileError(f"{path}: no such cell file")
    try:
        cell = Cell.from_json(path.read_text())
    except json.JSONDecodeError as err:
        raise CellFileError(f"{path}: not json: {err}") from err
    except (KeyError, TypeError, AttributeError) as err:
        raise CellFileError(f"{path}: not a cell (name, ports, devices with their fields): {err!r}") from err
    if not isinstance(cell.name, str) or not cell.name:
        raise CellFileError(f"{path}: the cell has no name")
    for d in cell.devices:
        for field in ("w_um", "l_um"):
            value = getattr(d, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CellFileError(f"{path}: {d.name}.{field} is {value!r}, not a number")
        if isinstance(d.nf, bool) or not isinstance(d.nf, int):
            raise CellFileError(f"{path}: {d.name}.nf is {d.nf!r}, not a whole number")
    return cell


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m klamdacsizer.layout CELL_JSON OUT_GDS", file=sys.stderr)
        return 2
    src, out = argv
    out = Path(out)
    # A failed run leaves no GDS, not even one from an earlier run.
    if out.exists():
        out.unlink()
    try:
        cell = read_cell(src)
        built = ota.build(cell)
    except (CellFileError, LayoutError, RoutingError) as err:
        print(f"klamdacsizer.layout: {err}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(fd)
    ota.write(built, tmp)
    os.replace(tmp, out)
    print(f"{out}: {cell.name}, {built.width_um:.2f} um x {built.height_um:.2f} um = {built.area_um2:.1f} um2, "
          f"{built.channel} free tracks between rows, routed in {built.passes} passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
