# ----------------------------------------------------------------------------
# plot.py : training trace of the logic on the model
# ----------------------------------------------------------------------------
import argparse
import sys

from .runner import WORD_NS
from .train import train
from .wake import wake


def trace_plot(params_path, png, workdir):
    """C, the line S code and the VREF code against time through one training."""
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
    axis.step(time_us, [vref for *_, vref in points], where="post", lw=0.6, color="0.55", label="VREF code")
    axis.axvline(result["training_time_us"], color="0.5", ls=":", lw=0.8)
    axis.set_xlabel("time after reset (µs)")
    axis.set_ylabel("code")
    axis.set_ylim(-2, 65)
    axis.set_title(f"training on {params_path}: C {result['code_c']}, S {result['code_s']}, "
                   f"trim {result['trim']}, VREF {result['vref_code']}, {result['training_time_us']:.2f} µs", fontsize=8)
    axis.legend(loc="lower right", fontsize=7, framealpha=0.7)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    return result


def wake_plot(params_path, png, workdir):
    """Strobe, gate, FIFO hold and the words sent and received through one idle and wake."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = wake(params_path, workdir=workdir, trace=True)
    log, marks = result["log"], result["marks"]
    words = range(len(log))
    request = [entry[3] for entry in log]
    rows = (("strobe toggling", 43), ("strobe parked", 44), ("data parked", 45),
            ("gate (mid-word)", 37), ("FIFO read held", 46))
    fig, axes = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for row, (label, bit) in enumerate(rows):
        # the gate as sampled moves half a word after the word that asked for it
        shift = -0.5 if bit == 37 else 0.0
        levels = [row * 1.5 + 0.9 * (value >> bit & 1) for value in request]
        axes[0].step([w + shift for w in words], levels, where="post", lw=1.0)
        axes[0].text(-1, row * 1.5 + 0.3, label, ha="right", fontsize=7)
    for label, word in marks.items():
        for axis in axes:
            axis.axvline(word + 1, color="0.6", ls=":", lw=0.8)
        axes[0].text(word + 1, len(rows) * 1.5, label, fontsize=7, rotation=30)
    axes[0].set_yticks([])
    latency = 3
    same = [int(w >= latency and log[w][1] == log[w - latency][0]) for w in words]
    axes[1].step(words, [entry[0] for entry in log], where="post", lw=0.8, label="word sent")
    axes[1].step(words, [entry[1] for entry in log], where="post", lw=0.8, label="word received")
    axes[1].plot(words, [s * 70000 for s in same], ".", ms=3, label=f"received = sent {latency} words back")
    axes[1].set_xlabel("word clock")
    axes[1].legend(fontsize=7, loc="lower left", framealpha=0.6)
    fig.suptitle(f"idle and wake on {params_path}: wake {result['wake_words']} words, "
                 f"first correct word {result['first_correct_word']}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.logic.plot")
    parser.add_argument("params")
    parser.add_argument("png")
    parser.add_argument("--workdir", default="build/run/logic_trace")
    parser.add_argument("--wake", action="store_true", help="idle and wake instead of training")
    args = parser.parse_args(argv)
    if args.wake:
        result = wake_plot(args.params, args.png, args.workdir)
        print(f"wake {result['wake_words']} words, first correct word {result['first_correct_word']}")
        return 0
    result = trace_plot(args.params, args.png, args.workdir)
    print(f"trained C {result['code_c']} S {result['code_s']} in {result['training_time_us']:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
