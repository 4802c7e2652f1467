# ----------------------------------------------------------------------------
# bench.py : blocks and lane command benches
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import sys
import time
from pathlib import Path

from . import corners
from .spice import SimError

UI_PS = 1e12 / 12e9


def sub_corner(corner, name):
    workdir = Path(corner.workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, workdir=workdir)


def emit(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            if math.isnan(value) or math.isinf(value):
                raise SimError(f"figure {name} is not a number")
            print(f"{prefix}{name} = {value:.6g}", flush=True)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def run_blocks(corner, lane_only=False):
    """Block figures at the corner; the lane needs only those its codes use."""
    from .blocks import clocking, phase_det, slicer, strobe_path, tx, vernier

    figures, cpu = {}, {}
    modules = (vernier, slicer, phase_det) if lane_only else (tx, vernier, slicer, phase_det, clocking)
    for module in modules:
        name = module.__name__.rsplit(".", 1)[1]
        start = time.process_time(), _child_cpu()
        result = module.measure(sub_corner(corner, name))
        cpu[name] = _child_cpu() - start[1] + time.process_time() - start[0]
        figures.update(result)

    start = _child_cpu()
    figures.update(strobe_path.measure(sub_corner(corner, "strobe_path"), figures))
    cpu["strobe_path"] = _child_cpu() - start

    curve = figures.get("vernier_curve_ps")
    if curve is not None:
        (Path(corner.workdir) / "vernier_curve.json").write_text(json.dumps(curve))
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    return figures


def _child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.bench")
    parser.add_argument("mode", choices=("blocks", "lane"))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args(argv)

    if args.corner:
        workdir = args.workdir or f"build/run/{args.mode}_{args.corner}"
        corner = corners.local(args.corner, workdir, wire_scale=args.wire_scale)
    else:
        corner = corners.from_signoff()

    start = time.time()
    if args.mode == "lane" and corner.wire_scale != 1:
        # The doubled-load rows of the lane read only the centring error,
        # which needs the logic's codes; nothing judged would come of a run.
        print(f"lane at wire_scale {corner.wire_scale:g} not run: its only row needs the logic's codes",
              file=sys.stderr)
        print(f"cpu_seconds = {time.process_time():.1f}")
        return 0
    try:
        figures = run_blocks(corner, lane_only=args.mode == "lane")
        emit(figures)
        if args.mode == "lane":
            from . import lane
            emit(lane.run(corner, figures))
    except (SimError, RuntimeError, ValueError, KeyError) as err:
        print(f"bench {args.mode} failed at {corner.name}: {err}", file=sys.stderr)
        print(f"cpu_seconds = {_child_cpu() + time.process_time():.1f}")
        return 1
    print(f"cpu_seconds = {_child_cpu() + time.process_time():.1f}")
    print(f"wall_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
