# ----------------------------------------------------------------------------
# drift.py : codes trained at 0.70 V, held at 0.665 V on the transistor lane
# ----------------------------------------------------------------------------
# python3 -m nairn.drift --workdir build/run/drift      (make drift)
#
# Design review DR-7. The logic trains on the model set of tt and tracks
# while the supply falls 5 % (the set tt_low of nairn.logic.supply_sets).
# The codes it holds at the end then run on the transistor lane at 0.665 V
# and 25 C, whose own waveforms give the centring error and the errors. The
# lane's blocks part at 0.665 V runs too, for the VREF taps and the model
# eye that the lane compares against, and its own training is printed beside
# the held codes (what a training at 0.665 V would choose), not used.
import argparse
import sys
import time
from pathlib import Path

from . import corners
from .bench import _child_cpu, emit, run_blocks
from .spice import SimError

CORNER = "tt_low"
TRAINED_AT = "tt"


def tracked_codes(workdir, seed=1):
    """Codes the logic holds after tracking tt to tt_low on the model."""
    from .logic.cases import MOVE_WORDS, TRACK_WORDS, job
    from .logic.runner import LogicError, build, parameter_set, simulate

    task = job("tt to tt_low", TRAINED_AT, track_words=TRACK_WORDS, seed=seed,
               move_to=str(parameter_set(CORNER)), move_words=MOVE_WORDS)
    runner = build(workdir, always=False)
    results = simulate(runner, workdir, "run_jobs", [task])
    if len(results) != 1:
        raise LogicError(f"{len(results)} results for one tracking job")
    return held_codes(results[0])


def held_codes(result):
    """Codes at the end of a tracking job's record; LogicError where it has none."""
    from .logic.runner import LogicError

    if not result.get("ended") or result.get("flags", {}).get("fail"):
        raise LogicError("the training on the tt set failed, so there are no codes to hold")
    track = result.get("track") or []
    if not track:
        raise LogicError("the tracking job recorded no word after the training")
    last = track[-1]
    registers = result["registers"]
    codes = {"code_c": last["code_c"], "code_s": last["code_s"],
             "trim": registers["trim"], "vref_code": registers["vref_code"]}
    for name, value in codes.items():
        limit = 4 if name == "trim" else 64
        if not isinstance(value, int) or not 0 <= value < limit:
            raise LogicError(f"held {name} is {value!r}")
    if last.get("error_ps") is None:
        raise LogicError("the model's eye closed at the held codes")
    return codes, {"model_centre_error_end_ps": float(last["error_ps"]),
                   "model_centre_error_start_ps": float(track[0]["error_ps"]),
                   "trained_code_c_tt": int(track[0]["code_c"]),
                   "trained_code_s_tt": int(track[0]["code_s"]),
                   "track_flag_end": int(bool(last["track_flag"]))}


def main(argv=None):
    from . import lane
    from .logic.runner import LogicError

    parser = argparse.ArgumentParser(prog="python3 -m nairn.drift")
    parser.add_argument("--workdir", default="build/run/drift")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    start = time.time()
    try:
        codes, model = tracked_codes(workdir / "logic", args.seed)
        emit(model)
        corner = corners.local(CORNER, workdir / "lane")
        figures = run_blocks(corner)
        own = figures.get("trained") or {}
        emit({f"own_training_{k}": own[k] for k in ("code_c", "code_s", "trim", "vref_code") if k in own})
        figures["trained"] = codes
        out = lane.run(corner, figures)
    except (SimError, LogicError, RuntimeError, ValueError, KeyError) as err:
        print(f"drift lane failed: {err}", file=sys.stderr)
        return 1
    emit({f"held_{k}": v for k, v in codes.items()})
    emit({name if name.startswith("lane_") else f"lane_{name}": value for name, value in out.items()})
    print(f"cpu_seconds = {_child_cpu() + time.process_time():.1f}")
    print(f"wall_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
