# ----------------------------------------------------------------------------
# plot.py : model eye and margin against sampling phase
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from . import cases, margins, pda


def margin_plot(figures, png, note=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui = pda.UI_PS
    worst, found, _, volts, times = margins(pda.channel_from_figures(figures), figures, ui)

    # phase in UI after the mean data crossing of the PRBS7 eye
    origin = found.mean_crossing_ps
    phase = (worst.phase_ps - origin) / ui
    prbs_phase = found.phase_ps / ui
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.6), dpi=100, sharex=True)

    # levels
    upper.plot(phase, worst.one_mv, color="tab:red", lw=1.0, label="worst-case one and zero")
    upper.plot(phase, worst.zero_mv, color="tab:red", lw=1.0)
    for shift in (0, 1):
        upper.plot(prbs_phase + shift, found.top_mv, color="tab:blue", lw=0.8,
                   label="lane PRBS7 inner eye" if shift == 0 else None)
        upper.plot(prbs_phase + shift, found.bottom_mv, color="tab:blue", lw=0.8)
    upper.axhline(worst.threshold_mv, color="grey", lw=0.6, ls="--")
    upper.set_ylabel("slicer input (mV)")
    upper.legend(fontsize=7, loc="center right")

    # margin against sampling phase
    items = volts["budget_voltage_items_mv"]
    margin = (worst.one_mv - worst.zero_mv) / 2 - items
    lower.plot(phase, margin, color="tab:red", lw=1.0, label="voltage margin, worst case")
    lower.axhline(0, color="black", lw=0.6)
    centre = (worst.centre_ps - origin) / ui
    reach = times["margin_ps"] / ui
    lower.axvspan(centre - reach, centre + reach, color="tab:green", alpha=0.2,
                  label=f"timing margin ±{times['margin_ui']:.3f} UI")
    lower.axvline(centre, color="tab:green", lw=0.8)
    lower.set_ylim(-100, max(50.0, float(np.max(margin)) + 30))
    lower.set_xlabel("sampling phase after the mean data crossing (UI)")
    lower.set_ylabel("margin (mV)")
    lower.legend(fontsize=7, loc="lower center")
    lower.set_xlim(-0.5, 1.5)
    upper.set_title(f"worst-case eye {worst.height_mv:.0f} mV x {worst.width_ui:.2f} UI, "
                    f"margin {volts['margin_mv']:.0f} mV{note}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nairn.model.plot")
    parser.add_argument("figures_dir", help="holds blocks_<corner>.out and blocks_<corner>/")
    parser.add_argument("corner")
    parser.add_argument("png")
    parser.add_argument("--edges-dir", default=None, help="holds edges_<corner>/edges.json")
    parser.add_argument("--offset-stand-in-mv", type=float, default=None)
    args = parser.parse_args(argv)
    figures = cases.load_figures(args.figures_dir, args.corner, args.edges_dir)
    note = f", {args.corner}"
    if "slicer_offset_3sigma_mv" not in figures:
        if args.offset_stand_in_mv is None:
            raise pda.ModelError("no slicer_offset_3sigma_mv; give --offset-stand-in-mv")
        figures["slicer_offset_3sigma_mv"] = args.offset_stand_in_mv
        note += f"\noffset 3-sigma {args.offset_stand_in_mv:g} mV is a stand-in"
    margin_plot(figures, args.png, note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
