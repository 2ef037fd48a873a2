import argparse
import sys

from . import spec as spec_module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="klamdacsizer", description="Sizes the MDAC stage and writes its views.")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="size the OTA and write its netlist, bench decks, prediction file, "
                                              "sizing record and GDS")
    views.add_argument("--spec", default=str(spec_module.DEFAULT), help="specification file (TOML)")
    views.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    views.add_argument("--out", help="folder the views are written under; by default build/ for the embedded "
                                     "specification and build/specs/PATH/ for another, PATH its path in the project")
    args = parser.parse_args(argv)
    from . import views as views_module
    try:
        written = views_module.build(args.spec, args.tables, args.out)
    except views_module.ViewError as error:
        print(f"klamdacsizer: {error}", file=sys.stderr)
        print("klamdacsizer: nothing was written", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0
