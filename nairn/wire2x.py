# ----------------------------------------------------------------------------
# wire2x.py : blocks figures at wire_scale 1 and 2, the report and its plot
# ----------------------------------------------------------------------------
# python3 -m nairn.wire2x FOLDER --run NAME --rst doc/wire2x.inc --plot doc/plots/wire2x_margins.png
#
# FOLDER holds the blocks bench's output at tt, ss_hot and ss_cold with
# wire_scale 1 and 2, either as a sign-off run leaves it
# (spec/blocks/<corner>/command.log and spec/blocks/<corner>_wire_scale_2/command.log)
# or as make wire2x writes it (blocks_<corner>_w<scale>.out).
#
# A margin runs out where the straight line through its two points meets
# its limit: wire_scale = 1 + (margin_1 - limit) / (margin_1 - margin_2).
# The one that meets its limit at the smaller wire scale runs out first; a
# margin that does not shrink never does. Where a transistor dead-zone scan
# is recorded at one wire scale only, the budget holds the scan there and
# the model's derived figure at the other, so the change is judged with the
# derived dead zone at both: timing margin plus (budgeted - derived) / UI.
import argparse
import math
import sys
from pathlib import Path

from .model.cases import read_printed
from .model.pda import ModelError

CORNERS = ("tt", "ss_hot", "ss_cold")
SCALES = (1, 2)
LIMIT_MV = 80.0
LIMIT_UI = 0.15
UI_PS = 1e12 / 12e9

# (figure, heading, format) of the table
COLUMNS = (
    ("vernier_step_max_ps", "Largest step (ps)", "{:.2f}"),
    ("vernier_range_ps", "Range (ps)", "{:.1f}"),
    ("centre_error_signed_ui", "Centring error (UI)", "{:+.3f}"),
    ("pda_margin_mv", "Voltage margin (mV)", "{:.0f}"),
    ("pda_margin_ui", "Timing margin (UI)", "{:.3f}"),
    ("slicer_resolve_ps", "Slicer resolve (ps)", "{:.1f}"),
)
TIMING_ITEMS = ("rounding", "dead_zone", "duty", "jitter", "drift")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def output_path(folder, corner, scale):
    """The blocks output of a corner and wire scale under either layout."""
    folder = Path(folder)
    signoff = folder / "spec" / "blocks" / (corner if scale == 1 else f"{corner}_wire_scale_{scale}") / "command.log"
    local = folder / f"blocks_{corner}_w{scale}.out"
    for path in (signoff, local):
        if path.is_file():
            return path
    raise ModelError(f"no blocks output for {corner} at wire_scale {scale} under {folder}")


def needed(figures, path):
    names = [name for name, _, _ in COLUMNS] + ["budget_half_eye_ps", "budget_dead_zone_model_ps"]
    names += [f"budget_{item}_ps" for item in TIMING_ITEMS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return figures


def read_runs(folder):
    """{(corner, scale): figures} of all six runs; ModelError where one is missing."""
    runs = {}
    for corner in CORNERS:
        for scale in SCALES:
            path = output_path(folder, corner, scale)
            runs[corner, scale] = needed(read_printed(path), path)
    return runs


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------
def scale_at_limit(first, second, limit):
    """Wire scale at which a margin, straight through scales 1 and 2, meets its limit."""
    loss = first - second
    if loss <= 0:
        return math.inf
    return 1.0 + (first - limit) / loss


def derived_margin_ui(figures):
    """Timing margin with the model's derived dead zone in place of a scan's."""
    return figures["pda_margin_ui"] + (figures["budget_dead_zone_ps"] - figures["budget_dead_zone_model_ps"]) / UI_PS


def runs_out_first(one, two):
    """('voltage' or 'timing', wire scale) of the margin that meets its limit first."""
    voltage = scale_at_limit(one["pda_margin_mv"], two["pda_margin_mv"], LIMIT_MV)
    timing = scale_at_limit(derived_margin_ui(one), derived_margin_ui(two), LIMIT_UI)
    return ("voltage", voltage) if voltage < timing else ("timing", timing)


def item_ps(figures, item):
    return figures["budget_dead_zone_model_ps" if item == "dead_zone" else f"budget_{item}_ps"]


def growing_item(one, two):
    """(item, growth in ps) of the timing budget item that grows most."""
    growth = {item: item_ps(two, item) - item_ps(one, item) for item in TIMING_ITEMS}
    item = max(growth, key=growth.get)
    return item, growth[item]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def table(runs, run_name):
    head = ["Corner", "Wire scale"] + [heading for _, heading, _ in COLUMNS] + ["Dead zone budgeted (ps)"]
    rows = []
    for corner in CORNERS:
        for scale in SCALES:
            figures = runs[corner, scale]
            scanned = "dz_transistor_half_width_ps" in figures
            rows.append([corner, str(scale)] + [fmt.format(figures[name]) for name, _, fmt in COLUMNS]
                        + [f"{figures['budget_dead_zone_ps']:.2f}" + (" (scan)" if scanned else " (derived)")])
    lines = [f".. generated by python3 -m nairn.wire2x from the blocks bench of {run_name}; do not edit", "",
             f"Blocks bench of {run_name} (schematic blocks, model margins):", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Change from wire_scale 1 to 2, with the derived dead zone at both scales:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Half eye (ps)", "     - Timing margin, derived dead zone (UI)",
              "     - Item that grows most", "     - Runs out first", "     - At wire scale"]
    for corner in CORNERS:
        one, two = runs[corner, 1], runs[corner, 2]
        item, growth = growing_item(one, two)
        margin, scale = runs_out_first(one, two)
        lines += [f"   * - {corner}",
                  f"     - {one['budget_half_eye_ps']:.1f} to {two['budget_half_eye_ps']:.1f}",
                  f"     - {derived_margin_ui(one):.3f} to {derived_margin_ui(two):.3f}",
                  f"     - {item.replace('_', ' ')}, {growth:+.2f} ps",
                  f"     - {margin}",
                  "     - " + ("never" if math.isinf(scale) else f"{scale:.1f}")]
    return "\n".join(lines) + "\n"


def plot(runs, path, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (volts, times) = plt.subplots(1, 2, figsize=(7, 2.8))
    for corner in CORNERS:
        line, = volts.plot(SCALES, [runs[corner, s]["pda_margin_mv"] for s in SCALES], "o-", label=corner)
        times.plot(SCALES, [runs[corner, s]["pda_margin_ui"] for s in SCALES], "o-", label=corner)
        derived = [derived_margin_ui(runs[corner, s]) for s in SCALES]
        if any(abs(d - runs[corner, s]["pda_margin_ui"]) > 1e-9 for d, s in zip(derived, SCALES)):
            times.plot(SCALES, derived, "x--", color=line.get_color(), label=f"{corner}, derived dead zone")
    volts.axhline(LIMIT_MV, color="k", ls="--", lw=0.8)
    times.axhline(LIMIT_UI, color="k", ls="--", lw=0.8)
    volts.set_ylabel("voltage margin (mV)")
    times.set_ylabel("timing margin (UI)")
    for axis in (volts, times):
        axis.set_xlabel("wire scale")
        axis.set_xticks(SCALES)
        axis.set_ylim(bottom=0)
    times.legend(fontsize=7)
    fig.suptitle(f"Model margins on schematic blocks, {run_name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nairn.wire2x")
    parser.add_argument("folder")
    parser.add_argument("--run", required=True, help="name of the run that made the outputs")
    parser.add_argument("--rst", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folder)
    except ModelError as err:
        print(f"wire2x: {err}", file=sys.stderr)
        return 1
    Path(args.rst).write_text(table(runs, args.run))
    plot(runs, args.plot, args.run)
    for corner in CORNERS:
        margin, scale = runs_out_first(runs[corner, 1], runs[corner, 2])
        item, growth = growing_item(runs[corner, 1], runs[corner, 2])
        print(f"{corner}: {margin} margin runs out first (wire scale {scale:.2f}); {item} grows {growth:+.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
