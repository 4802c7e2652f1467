# ----------------------------------------------------------------------------
# plot.py : training trace of the logic on the model
# ----------------------------------------------------------------------------
import argparse
import sys

from .runner import WORD_NS
from .train import train


def trace_plot(params_path, png, workdir):
    """C and the line S code against time through one training."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = train(params_path, workdir=workdir, trace=True)
    points = result["trace"]
    if len(points) < 2:
        raise RuntimeError("the training left no trace")
    time_us = [word * WORD_NS / 1000 for word, *_ in points]
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.step(time_us, [code_r for _, code_r, *_ in points], where="post", lw=1.0, label="C (line R)")
    axis.step(time_us, [code_s for _, _, code_s, *_ in points], where="post", lw=1.0, label="line S")
    axis.axvline(result["training_time_us"], color="0.5", ls=":", lw=0.8)
    axis.set_xlabel("time after reset (µs)")
    axis.set_ylabel("code")
    axis.set_ylim(-2, 65)
    axis.set_title(f"training on {params_path}: C {result['code_c']}, S {result['code_s']}, "
                   f"trim {result['trim']}, {result['training_time_us']:.2f} µs", fontsize=8)
    axis.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.logic.plot")
    parser.add_argument("params")
    parser.add_argument("png")
    parser.add_argument("--workdir", default="build/run/logic_trace")
    args = parser.parse_args(argv)
    result = trace_plot(args.params, args.png, args.workdir)
    print(f"trained C {result['code_c']} S {result['code_s']} in {result['training_time_us']:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
