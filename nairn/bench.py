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
DEAD_ZONE_RECORD = Path(__file__).resolve().parents[1] / "tests" / "cases" / "dead_zone.json"
STROBE_GATE_RECORD = Path(__file__).resolve().parents[1] / "tests" / "cases" / "strobe_gate.json"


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
def run_blocks(corner, gate=False):
    """Block figures at the corner, the model on them and the logic's training.

    Only what the rows, the model and the training need runs here; the rest
    of the characterisation is in make targets. No row or model input reads
    the transmitter bench (impedance, pattern, launch skew), so it runs in
    make tx-char, and the lane carries the transmitter's function. With gate,
    the short strobe-gate check (DR-6) runs too; the lane asks for it, whose
    rows gate_phase and gate_offsets read it, and the blocks runs, which a
    fault on a block row reruns, leave it out. A slicer that does not
    resolve ends the bench after its own figures, since the model and the
    training need its offset and its row reads nothing else (design review,
    RR-8), and a Vernier line that loses edges leaves out the strobe path,
    the model and the training, which need its curve; the other blocks are
    still measured. Line S's code step (code_step) runs in the blocks runs
    at single wire loads, not in the lane's.
    """
    from .blocks import edges, phase_det, slicer, strobe_path, vernier, vref_settle

    # the slicer first: a slicer that resolves nothing ends the bench with
    # its own figures, since every other figure of the blocks either needs
    # its offset or is read by no row that such a slicer leaves standing;
    # the VREF settling feeds the model's VREF
    figures, cpu = {}, {}
    for module in (slicer, vernier, phase_det, edges, vref_settle):
        name = module.__name__.rsplit(".", 1)[1]
        start = time.process_time(), _child_cpu()
        figures.update(module.measure(sub_corner(corner, name)))
        cpu[name] = _child_cpu() - start[1] + time.process_time() - start[0]
        if module is slicer and not figures.get("slicer_resolved", 1.0):
            print(f"at {corner.name}: the slicer does not resolve, so the bench ends with its figures",
                  file=sys.stderr)
            figures.update({"trained": None, "model_skipped": 1, "cpu_slicer_s": cpu[name]})
            return figures

    # the strobe path and the model stand on the Vernier curve; a line that
    # lost edges has none, and its rows fail by the Vernier figures
    line_whole = "vernier_curve_ps" in figures
    if line_whole:
        start = _child_cpu()
        figures.update(strobe_path.measure(sub_corner(corner, "strobe_path"), figures))
        cpu["strobe_path"] = _child_cpu() - start
    else:
        print(f"at {corner.name}: the Vernier curve lacks codes (lost edges, or tree outputs off their taps), "
              f"so there is no strobe path, model, training or margin", file=sys.stderr)

    # the code step runs in the blocks bench alone, whose row reads it, and
    # only at single wire loads, which its row takes
    if not gate and corner.wire_scale == 1 and "vernier_trim" in figures:
        from .blocks import code_step
        start = _child_cpu()
        stepped, _ = code_step.measure(sub_corner(corner, "code_step"), figures)
        figures.update(stepped)
        cpu["code_step"] = _child_cpu() - start

    if gate and line_whole:
        from .blocks import strobe_gate
        start = _child_cpu()
        checked, _ = strobe_gate.short(sub_corner(corner, "strobe_gate"), figures)
        figures.update(checked)
        cpu["strobe_gate"] = _child_cpu() - start

    # the detector's dead zone from a transistor scan, where make dead_zone
    # recorded one at this corner and wire load; the model budgets the wider
    from .blocks import dead_zone
    measured = dead_zone.recorded_half_width(DEAD_ZONE_RECORD, corner.name, corner.wire_scale)
    if measured is not None:
        figures["dz_transistor_half_width_ps"] = measured

    for name in ("vernier_curve", "vernier_fall_curve"):
        curve = figures.get(f"{name}_ps")
        if curve is not None:
            (Path(corner.workdir) / f"{name}.json").write_text(json.dumps(curve))

    start = time.process_time(), _child_cpu()
    if figures.get("slicer_resolved", 1.0) and line_whole:
        out, trained = model_and_training(corner, figures)
        figures.update(out)
        figures["model_skipped"] = 0
    else:
        if line_whole:
            print(f"at {corner.name}: the slicer does not resolve, so there is no model, training or margin",
                  file=sys.stderr)
        trained = None
        figures["model_skipped"] = 1
    figures["trained"] = trained
    cpu["model_training"] = _child_cpu() - start[1] + time.process_time() - start[0]
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    return figures


def model_and_training(corner, figures):
    """Model figures, the logic trained on the model, and both margins there.

    The centring error is the strobe path's sampling instant at the trained
    line S code, composed from the strobe-path bench's delays and the Vernier
    curve of the trained trim, against the model's eye centre. The voltage
    margin is taken at the trained VREF and the timing margin charges that
    centring. Where the training fails, both margins, the centring and the
    VREF search's error are taken at the codes the logic ended with, and
    training_failed says so, so the rows fail by their figures.
    """
    from . import model
    from .logic import train
    from .logic.train import TrainingFailed
    from .model import params as model_params

    out, eyes = model.evaluate(figures)
    merged = {**figures, **out}
    if "code_step_lag_ps" not in merged:
        lag, source = committed_lag(corner.name)
        merged["code_step_lag_ps"] = lag
        print(f"at {corner.name}: the code step does not run in this bench, so the model's line lag is "
              f"{lag:.0f} ps from {source}", file=sys.stderr)
    out["model_line_lag_ps"] = merged["code_step_lag_ps"]
    params = model_params.from_figures(merged, corner.name,
                                       generator=f"blocks bench at {corner.name}")
    model_params.save(params, Path(corner.workdir) / "model_params.json")
    try:
        trained = train(params, skew_ps=0.0, seed=corner.seed, workdir=Path(corner.workdir) / "logic_train")
    except TrainingFailed as err:
        out["training_failed"] = 1
        out["training_fail_step"] = err.step
        if err.codes is None:
            print(f"at {corner.name}: {err}; the logic's end codes were not read, so no margin at "
                  f"trained codes", file=sys.stderr)
            return out, None
        print(f"at {corner.name}: {err}; margins, centring and VREF error at the codes the logic "
              f"ended with", file=sys.stderr)
        ended = err.codes
        out.update(at_codes(params, eyes, figures, out, ended))
        out["vref_centre_error_signed_mv"] = ended["vref_centre_error_mv"]
        out["vref_centre_error_mv"] = abs(ended["vref_centre_error_mv"])
        for name in ("code_c", "offset", "code_s", "trim", "vref_code", "vref_line_s"):
            out[f"ended_{name}"] = ended[name]
        return out, None
    out["training_failed"] = 0
    out["trained_code_c"] = trained["code_c"]
    out["trained_offset"] = trained["offset"]
    out["trained_code_s"] = trained["code_s"]
    out["trained_trim"] = trained["trim"]
    out["trained_vref_code"] = trained["vref_code"]
    out["training_time_us"] = trained["training_time_us"]
    out["model_eye_code_trained"] = trained["model_eye_code"]
    out["trained_vref_line_s"] = trained["vref_line_s"]
    out["vref_centre_error_signed_mv"] = trained["vref_centre_error_mv"]
    out["vref_centre_error_mv"] = abs(trained["vref_centre_error_mv"])
    out.update(at_codes(params, eyes, figures, out, trained))
    return out, trained


# The code step runs in the blocks bench alone at single wire loads (its
# CPU), so a bench without it (the lane's blocks, doubled loads) gives its
# model the lag of the committed model set at its corner, made from the
# blocks runs that the set names, or, at a corner without a set, the largest
# of the five corners' sets.
def committed_lag(name, folder=None):
    """(line_lag_ps, where it came from) for a bench without the code step."""
    from .logic.defaults import CORNERS
    from .model import params as model_params

    folder = corners.ROOT / "tests" / "cases" if folder is None else Path(folder)
    own = folder / f"model_{name}.json"
    if own.is_file():
        return model_params.load(own).line_lag_ps, f"tests/cases/{own.name}"
    lags = [model_params.load(folder / f"model_{corner}.json").line_lag_ps for corner in CORNERS]
    return max(lags), "the largest of the five corners' sets in tests/cases"


def at_codes(params, eyes, figures, out, codes):
    """Centring and both margins at a set of codes; the half-step item goes."""
    from . import model

    signed = centring_ui(params, codes, out["model_eye_centre_ps"])
    margins = model.trained_margins(figures, eyes, params, codes)
    out.pop("budget_rounding_ps", None)
    return {"centre_error_signed_ui": signed, "centre_error_ui": abs(signed), **margins}


def wake_figures(corner):
    """Idle and wake of the logic on the corner's model (lane.wake_words).

    wake_words counts word clocks from the wake request to the first
    error-free data word with held codes. A wake that times out or finds its
    alignment words rotated still gives its count, which is never zero, and
    a flag; a wake that cannot run gives wake_error and no count, so the row
    fails.
    """
    from .logic import wake
    from .logic.runner import LogicError
    from .model import params as model_params

    try:
        params = model_params.load(Path(corner.workdir) / "model_params.json")
        params = with_restart_record(params, corner.name)
        out = wake(params, seed=corner.seed, workdir=Path(corner.workdir) / "logic_wake")
    except (LogicError, model_params.ParamError, ValueError) as err:
        print(f"at {corner.name}: idle and wake on the model failed: {err}", file=sys.stderr)
        return {"wake_error": 1}
    return {"wake_error": 0, "wake_words": out["wake_words"], "wake_timed_out": int(out["wake_timed_out"]),
            "wake_misaligned": int(out["wake_misaligned"]), "wake_codes_held": int(out["codes_held"]),
            "wake_data_aligned": int(out["data_aligned"]), "wake_gate_hazards": out["gate_hazards"],
            "wake_fifo_underflows": out["fifo_underflows"],
            "wake_restart_recorded": int(out["restart_settling"] == "recorded")}


def with_restart_record(params, corner_name, record=None):
    """params with the line S settling after wake that make strobe_gate
    recorded at the corner; unchanged where the record has no such corner."""
    from dataclasses import replace

    from .blocks import strobe_gate
    from .model import params as model_params

    entries = strobe_gate.read_record(record or STROBE_GATE_RECORD)
    if corner_name not in entries:
        return params
    codes, rows = model_params.restart_record(*strobe_gate.restart_rows(entries[corner_name]))
    return replace(params, vernier_restart_codes=codes, vernier_restart_ps=rows)


def centring_ui(params, trained, eye_centre_ps):
    """Worse slicer's sampling instant at the trained codes against the eye centre, in UI."""
    from .lane import wrap_ui
    from .model.params import side_curve
    errors = []
    for side in ("even", "odd"):
        curve = side_curve(params, trained["trim"], side)
        instant = params.strobe_skew_ps + params.strobe_s_fixed_ps[side] + curve[trained["code_s"]]
        errors.append(float(wrap_ui(instant - eye_centre_ps)) / UI_PS)
    return max(errors, key=abs)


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
        print(f"the lane never runs with doubled wire loads (wire_scale {corner.wire_scale:g})", file=sys.stderr)
        return 1
    try:
        figures = run_blocks(corner, gate=args.mode == "lane")
        if args.mode == "lane" and figures["trained"] is None:
            # a failed training still runs the lane, at the codes the logic
            # ended with, so the lane's rows fail by their figures
            if "ended_code_c" not in figures:
                raise RuntimeError("the logic's training failed on the model and its end codes were not read, "
                                   "so the lane has no codes to run")
            figures["trained"] = {name: int(figures[f"ended_{name}"])
                                  for name in ("code_c", "code_s", "trim", "vref_code")}
            print(f"at {corner.name}: the lane runs the codes the failed training ended with", file=sys.stderr)
        if args.mode == "lane":
            # the lane judges the centring on its own waveforms
            from . import lane
            shown = dict(figures)
            shown["blocks_centre_error_ui"] = shown.pop("centre_error_ui")
            shown["blocks_centre_error_signed_ui"] = shown.pop("centre_error_signed_ui")
            emit(shown)
            emit(wake_figures(corner))
            emit(lane.run(corner, figures))
        else:
            emit(figures)
    except (SimError, RuntimeError, ValueError, KeyError) as err:
        print(f"bench {args.mode} failed at {corner.name}: {err}", file=sys.stderr)
        print(f"cpu_seconds = {_child_cpu() + time.process_time():.1f}")
        return 1
    print(f"cpu_seconds = {_child_cpu() + time.process_time():.1f}")
    print(f"wall_seconds = {time.time() - start:.1f}")
    print(f"bench {args.mode} at {corner.name}: {_child_cpu() + time.process_time():.0f} CPU s, "
          f"{(time.time() - start) / 60:.1f} min", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
