# ----------------------------------------------------------------------------
# wake.py : idle and wake of the trained logic on the model
# ----------------------------------------------------------------------------
from pathlib import Path

from .runner import LogicError, default_workdir
from .train import WORD_LIMIT, one_job, parameter_file

DATA_WORDS = 40
PARK_WORDS = 16


def wake(params, seed=1, skew_ps=0.0, workdir=None, data_words=DATA_WORDS, park_words=PARK_WORDS,
         registers=None, word_limit=WORD_LIMIT, trace=False):
    """Wake figures of the logic on the model: train, send data, idle, wake.

    params is a ModelParams or the path of a parameter set. wake_words counts
    word clocks from the one that takes the wake request to the one at which
    the logic's checker passes the first data word; a wake that times out or
    finds its alignment words rotated returns its flag and the count at that
    point, never zero. TrainingFailed where the training ends on a flag,
    LogicError where the training or the wake never ends. With trace, the
    words sent and received around the idle and the request word of each
    (log) come back too.
    """
    workdir = Path(workdir or default_workdir("logic_wake")).resolve()
    path = parameter_file(params, workdir)
    job = {"name": "wake", "params": str(path), "skew_ps": float(skew_ps), "seed": int(seed),
           "registers": {str(k): int(v) for k, v in (registers or {}).items()},
           "word_limit": int(word_limit), "track_words": 1,
           "idles": [{"name": "wake", "data_words": int(data_words), "park_words": int(park_words),
                      "keep_log": bool(trace)}]}
    result = one_job(workdir, job, word_limit)
    if not result["idles"]:
        raise LogicError("the bench ran no idle after training")
    cycle = result["idles"][0]
    if cycle["hung"]:
        raise LogicError(f"idle and wake never ended ({cycle.get('stage', 'no end')})")

    out = {name: cycle[name] for name in ("wake_words", "wake_done", "wake_timed_out", "wake_misaligned",
                                          "moved_up", "moved_down", "gate_hazards", "fifo_underflows")}
    out["data_aligned"] = cycle["aligned_after"]
    out["first_correct_word"] = cycle.get("first_good_word")
    out["words_late_before_idle"] = cycle.get("words_late")
    out["restart_settling"] = "recorded" if cycle["restart_record"] else "not recorded, taken as zero"
    out["codes_held"] = all(cycle["registers"][k] == result["registers"][k]
                            for k in ("trim", "vref_code", "offset"))
    out["wake_failed"] = not cycle["wake_done"]
    if trace:
        out["log"] = cycle["log"]
        out["marks"] = cycle["marks"]
    return out
