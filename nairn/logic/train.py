# ----------------------------------------------------------------------------
# train.py : RTL training around the model at one parameter set
# ----------------------------------------------------------------------------
from pathlib import Path

from ..model import params as model_params
from .runner import WORD_NS, LogicError, build, default_workdir, simulate

WORD_LIMIT = 12000

# registers that place the lines and VREF
CODE_REGISTERS = ("code_c", "offset", "code_s", "trim", "vref_code", "vref_line_s")


class TrainingFailed(LogicError):
    """The logic ended the training with its fail flag: a design outcome, not a crash.

    codes holds the registers the logic ended with, where the bench read them.
    """

    def __init__(self, step, raised, codes=None):
        super().__init__(f"training failed in step {step}: {', '.join(raised) or 'no flag'}")
        self.step = step
        self.raised = raised
        self.codes = codes


def parameter_file(params, workdir):
    """Path of a checked parameter set: params as given, or a ModelParams saved in workdir."""
    workdir.mkdir(parents=True, exist_ok=True)
    if isinstance(params, model_params.ModelParams):
        path = workdir / "params.json"
        model_params.save(params, path)
    else:
        path = Path(params).resolve()
    model_params.load(path)
    return path


def one_job(workdir, job, word_limit):
    """Result of one bench job whose training ended without its fail flag."""
    bench = build(workdir, always=False)
    results = simulate(bench, workdir, "run_jobs", [job])
    if len(results) != 1:
        raise LogicError(f"{len(results)} results for one {job['name']} job")
    result = results[0]
    if not result["ended"]:
        raise LogicError(f"training never ended within {word_limit} words")
    flags = result["flags"]
    if flags["fail"]:
        raised = [name for name, value in flags.items() if value is True and name not in ("done", "fail")]
        raised += [f"timeout_step{step}" for step in flags["timed_out_steps"]]
        registers = result["registers"]
        codes = {name: registers[name] for name in CODE_REGISTERS}
        codes["vref_centre_error_mv"] = result.get("vref_centre_error_mv")
        raise TrainingFailed(registers["step"], raised, codes)
    return result


def train(params, skew_ps=0.0, seed=1, workdir=None, registers=None, word_limit=WORD_LIMIT, trace=False):
    """Codes the logic trains to on the model; LogicError on a failed or endless training.

    params is a ModelParams or the path of a parameter set.
    """
    workdir = Path(workdir or default_workdir("logic_train")).resolve()
    path = parameter_file(params, workdir)
    job = {"name": "train", "params": str(path), "skew_ps": float(skew_ps), "seed": int(seed),
           "registers": {str(k): int(v) for k, v in (registers or {}).items()},
           "word_limit": int(word_limit), "trace": bool(trace)}
    result = one_job(workdir, job, word_limit)
    flags = result["flags"]

    registers = result["registers"]
    out = {name: registers[name] for name in ("code_c", "offset", "code_s", "trim", "vref_code",
                                              "ui_wide", "ui_mean", "ui_codes", "c_lock", "c_eye",
                                              "slips", "total_skew", "vref_line_s")}
    out["training_time_us"] = registers["train_words"] * WORD_NS / 1000.0
    out["lock_time_us"] = registers["lock_words"] * WORD_NS / 1000.0
    out["flags"] = flags
    out["tracking_flag"] = flags["track_guard"] or flags["track_saturation"]
    out["restarted"] = flags["restarted"]
    out["model_eye_code"] = result["model_eye_code"]
    out["centring_error_ps"] = result["centring_error_ps"]
    out["vref_centre_error_mv"] = result["vref_centre_error_mv"]
    if trace:
        out["trace"] = result["trace"]
    return out
