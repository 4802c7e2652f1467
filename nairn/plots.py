# ----------------------------------------------------------------------------
# plots.py : eye plot of a lane run
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import lane, spice, txsource


def eye_plot(run_dir, png, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(run_dir) / "lane"
    wave = spice.read_wave(folder / "lane.dat")
    bits_file = folder / "lane_bits.npy"
    if not bits_file.is_file():
        raise FileNotFoundError(f"missing {bits_file}")
    bits = np.load(bits_file)
    t, v = wave["time"], wave["v(rx_dq)"]
    threshold = float(np.mean(wave["v(xrx.vref_bit)"]))
    first_bit = txsource.bit_start_ps(0, lane.T0_PS) * 1e-12
    start, eye = lane.pad_eye(wave, bits, threshold, first_bit)

    # two UI a trace, centred on the opening
    ui = lane.UI
    origin = start + eye.centre - ui if np.isfinite(eye.centre) else start
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    count = int((t[-1] - origin) / ui) - 2
    for k in range(count):
        window = (t >= origin + k * ui) & (t <= origin + (k + 2) * ui)
        axes.plot((t[window] - origin - k * ui) / ui, v[window] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(threshold * 1e3, color="grey", lw=0.6, ls="--")
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(title or f"eye {eye.height * 1e3:.0f} mV x {eye.width:.2f} UI, {count} UI")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "eye":
        print("usage: python3 -m nairn.plots eye RUN_DIR OUT.png", file=sys.stderr)
        return 2
    eye_plot(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
