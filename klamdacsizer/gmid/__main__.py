import argparse
import sys
import time

from klamdacsizer.gmid import build
from klamdacsizer.sim.runner import RunError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m klamdacsizer.gmid",
                                     description="Builds the gm/ID tables, by default of every device and corner.")
    parser.add_argument("--out", required=True, help="folder for {device}_{corner}.npz")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    parser.add_argument("--runs", help="folder for the run folders (default OUT/runs)")
    parser.add_argument("--keep-sweeps", action="store_true", help="keep each run's rawfile")
    parser.add_argument("--devices", nargs="+", default=list(build.MODELS), choices=list(build.MODELS))
    parser.add_argument("--corners", nargs="+", default=list(build.CORNERS), choices=list(build.CORNERS))
    grid = build.Grid()
    parser.add_argument("--widths", nargs="+", type=float, default=list(grid.widths), help="finger widths, um")
    parser.add_argument("--lengths", nargs="+", type=float, default=list(grid.lengths), help="L values, um")
    parser.add_argument("--vds", nargs="+", type=float, default=list(grid.vds), help="|VDS| values, V")
    parser.add_argument("--vsb", nargs="+", type=float, default=list(grid.vsb), help="VSB values, V")
    parser.add_argument("--vgs-step", type=float, default=grid.vgs_step, help="|VGS| step, V (0 to 3.3 V)")
    parser.add_argument("--temp", type=float, default=grid.temp, help="temperature of the sweeps, C")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        grid = build.Grid(widths=tuple(args.widths), lengths=tuple(args.lengths), vds=tuple(args.vds),
                          vsb=tuple(args.vsb), vgs_step=args.vgs_step, temp=args.temp)
        written = build.build(args.out, args.devices, args.corners, grid, args.jobs, args.runs, args.keep_sweeps)
    except (RunError, build.TableError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    for path in written.values():
        print(f"gmid: wrote {path}")
    print(f"gmid: {len(written)} tables, {len(grid.widths)} W x {len(grid.lengths)} L x {len(grid.vsb)} VSB x "
          f"{len(grid.vds)} VDS x {grid.n_vgs} VGS each, in {seconds:.1f} s with {args.jobs} processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
