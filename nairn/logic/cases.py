# ----------------------------------------------------------------------------
# cases.py : logic bench cases, each named after its review finding
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from ..model import loop
from ..model import params as model_params
from .runner import WORD_NS, parameter_set

UI_PS = 1000.0 / 12.0
SWEEP_STEPS = 16
LOCK_BUDGET_US = 1.4
CENTRING_LIMIT_PS = 0.1 * UI_PS
TRACK_WORDS = 2500
MOVE_WORDS = 2000
HOLD_WORDS = 128

# register addresses of the settings
THRESHOLD    = 16
TRIM_LIMIT_0 = 28
TRIM_LIMIT_1 = 29
TRIM_LIMIT_2 = 30

GUARD        = 17

WAKE_LIMIT_WORDS = 64

# The logic trains ss_cold at skew 6 ps to line S 19, its lowest eye nearest
# mid-range (at 9 ps it takes the eye a UI above). Warming to ss_hot drifts
# the low codes by about 14 codes, to line S 5, short of the default guard of
# 4, so that run widens the guard to 8 codes to take the move.
EYE_LOW_SKEW_PS = 6.0
WAKE_SETS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
DBI_UNITS = "nairn.logic.units_dbi"
WORD_UNITS = "nairn.logic.units_words"
DAC_UNITS = "nairn.logic.units_dac"
IDLE_WORDS = 16


@dataclass
class Case:
    name: str
    jobs: list
    judge: object
    results: list = field(default_factory=list)
    units: list = field(default_factory=list)
    passed: bool = False
    detail: str = ""


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
def job(name, corner, skew_ps=0.0, **options):
    out = {"name": name, "params": str(parameter_set(corner)), "skew_ps": float(skew_ps)}
    out.update(options)
    return out


def narrowest_trim(params):
    for trim in range(4):
        if loop.codes_per_ui(params, trim) <= 32.0:
            return trim
    return 3


def skew_with_fall_at(params, trim, code):
    """Skew that puts the detector's lock point (UP to DOWN) at a code."""
    best = None
    for tenth in range(int(UI_PS * 10)):
        skew = tenth / 10.0
        falls = loop.detector_transitions(params, skew, trim)[1]
        for fall in falls:
            if best is None or abs(fall - code) < best[0]:
                best = (abs(fall - code), skew)
    return best[1]


def skew_with_eye_at(params, trim, code):
    """Skew that puts the eye centre nearest mid-range at a code."""
    best = None
    for half in range(int(UI_PS * 2)):
        skew = half / 2.0
        centre = loop.eye_centre_code(params, skew, trim, 32)
        if best is None or abs(centre - code) < best[0]:
            best = (abs(centre - code), skew)
    return best[1]


def skew_saturating_down(params, trim):
    """Middle of the skews at which code 32 and every code below it decide DOWN."""
    valid = []
    for tenth in range(int(UI_PS * 10)):
        skew = tenth / 10.0
        rises, falls = loop.detector_transitions(params, skew, trim)
        above = [x for x in rises + falls if x > 32.5]
        if not any(x <= 32.5 for x in rises + falls) and above and min(above) in rises:
            valid.append(skew)
    if not valid:
        raise ValueError(f"{params.corner}: no skew walks trim {trim} down from 32 to 0")
    return valid[len(valid) // 2]


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------
def trained(result):
    return result["ended"] and result["flags"]["done"] and not result["flags"]["fail"]


def centre_miss(result):
    """Codes between line S and the model's eye centre."""
    return abs(result["registers"]["code_s"] - result["model_eye_code"])


def raised(result):
    flags = result["flags"]
    names = [name for name, value in flags.items()
             if value is True and name not in ("done", "fail", "track_guard", "eye_fallback")]
    names += [f"timeout_step{step}" for step in flags["timed_out_steps"]]
    return names


def resting_s(result):
    """Mean and spread of line S over the words held after training."""
    codes = [record["code_s"] for record in result["track"]]
    if not codes:
        raise ValueError(f"{result['name']}: no words held after training")
    return sum(codes) / len(codes), min(codes), max(codes)


def judge_sweep(case):
    misses = []
    worst = 0.0
    for result in case.results:
        if not trained(result):
            misses.append(f"{result['name']} failed ({', '.join(raised(result)) or 'no flag'})")
            continue
        mean, low, high = resting_s(result)
        error = abs(mean - result["model_eye_code"])
        worst = max(worst, error)
        if error > 1.0:
            misses.append(f"{result['name']} S {mean:.1f} ({low} to {high}) against C_eye {result['model_eye_code']}")
        if raised(result):
            misses.append(f"{result['name']} raised {', '.join(raised(result))}")
    case.passed = not misses
    case.detail = (f"{len(case.results)} skews, worst |C+offset-C_eye| {worst:.2f} codes held over "
                   f"{HOLD_WORDS} words" + ("; " + "; ".join(misses) if misses else ""))


def judge_clean_lock(case):
    result = case.results[0]
    ok = trained(result) and not raised(result) and centre_miss(result) <= 1
    case.passed = ok
    if trained(result):
        case.detail = (f"C_lock {result['registers']['c_lock']}, S {result['registers']['code_s']}, "
                       f"C_eye {result['model_eye_code']}, flags {raised(result) or 'none'}")
    else:
        case.detail = f"training failed ({', '.join(raised(result))})"


def judge_restart(case):
    result = case.results[0]
    flags = result["flags"]
    case.passed = (trained(result) and flags["restarted"] and not flags["second_saturation"]
                   and centre_miss(result) <= 1)
    case.detail = (f"trim {result['registers']['trim']}, restarted {flags['restarted']}, "
                   f"second saturation {flags['second_saturation']}, C_lock {result['registers']['c_lock']}"
                   + (f", S {result['registers']['code_s']} against C_eye {result['model_eye_code']}"
                      if trained(result) else f", failed ({', '.join(raised(result))})"))


def judge_strobe_lost(case):
    """Every run stops in step 3 on a missing strobe, never on a second saturation."""
    parts = []
    ok = bool(case.results)
    for result in case.results:
        flags = result["flags"]
        step = result["registers"]["step"]
        ok &= (result["ended"] and flags["fail"] and flags["missing_strobe"]
               and not flags["second_saturation"] and step == 3)
        parts.append(f"{result['name']}: missing strobe {flags['missing_strobe']}, "
                     f"second saturation {flags['second_saturation']}, restarted {flags['restarted']}, "
                     f"stopped in step {step}")
    case.passed = ok
    case.detail = "; ".join(parts) or "no run"


def judge_flag(flag_name):
    def judge(case):
        result = case.results[0]
        flags = result["flags"]
        others = [name for name in raised(result) if name != flag_name]
        case.passed = result["ended"] and flags["fail"] and flags[flag_name]
        case.detail = (f"{flag_name} {flags[flag_name]}, fail {flags['fail']}, "
                       f"other flags {others or 'none'}, total skew {result['registers']['total_skew']}/32 UI")
    return judge


def judge_missing_strobe(case):
    result = case.results[0]
    flags = result["flags"]
    case.passed = flags["fail"] and flags["missing_strobe"] and not flags["second_saturation"]
    case.detail = (f"missing strobe {flags['missing_strobe']}, second saturation {flags['second_saturation']}, "
                   f"stopped in step {result['registers']['step']}")


def judge_data_stops(case):
    """Data that stops in steps 4 to 7 is flagged as missing data, with C held and no other flag."""
    parts = []
    ok = len(case.results) == len(case.jobs)
    for result in case.results:
        stopped = result.get("data_stopped")
        if stopped is None:
            ok = False
            parts.append(f"{result['name']}: the training never reached its step")
            continue
        flags = result["flags"]
        others = [name for name in raised(result) if name != "missing_data"]
        held = stopped["code_c_end"] == stopped["code_c"]
        ok &= result["ended"] and flags["fail"] and flags["missing_data"] and held and not others
        parts.append(f"{result['name']}: missing data {flags['missing_data']}, C {stopped['code_c']} to "
                     f"{stopped['code_c_end']}, other flags {others or 'none'}")
    case.passed = ok
    case.detail = "; ".join(parts) or "no run"


def judge_static_tracking(case):
    """A DQ held static while tracking sets no flag, and C stays within one code of its value before."""
    result = case.results[0]
    static = result.get("static")
    if not trained(result) or static is None:
        case.passed = False
        case.detail = f"not trained or never tracked ({', '.join(raised(result)) or 'no flag'})"
        return
    before = static["code_c_before"]
    furthest = max(abs(code - before) for code in static["codes_c"])
    flags = [name for name in raised(result)]
    final = status_after(result)
    case.passed = furthest <= 1 and not flags and not final
    case.detail = (f"C {before} before, at most {furthest} code(s) away over {len(static['codes_c'])} words, "
                   f"flags at the end of training {flags or 'none'}, after tracking {final or 'none'}")


def status_after(result):
    """Flags standing at the end of the run, tracking included."""
    flags = result.get("final_flags")
    if flags is None:
        return ["no final status"]
    names = [name for name, value in flags.items()
             if value is True and name not in ("done", "eye_fallback", "track_guard")]
    return names + [f"timeout_step{step}" for step in flags["timed_out_steps"]]


def judge_sides(case):
    parts = []
    sides = set()
    ok = True
    for result in case.results:
        if not trained(result):
            ok = False
            parts.append(f"{result['name']} failed ({', '.join(raised(result))})")
            continue
        c_lock = result["registers"]["c_lock"]
        sides.add("below" if c_lock > 32 else "above" if c_lock < 32 else "at")
        ok &= centre_miss(result) <= 1
        parts.append(f"{result['name']} C_lock {c_lock}, S {result['registers']['code_s']}, "
                     f"C_eye {result['model_eye_code']}")
    case.passed = ok and sides == {"below", "above"}
    case.detail = "; ".join(parts)


def judge_lock_time(source):
    def judge(case):
        runs = [r for r in source.results if trained(r)]
        if not runs:
            case.passed = False
            case.detail = "no trained run to time"
            return
        worst = max(r["registers"]["lock_words"] for r in runs) * WORD_NS / 1000.0
        density = min(r["edge_words"] / r["words"] for r in runs)
        case.passed = worst <= LOCK_BUDGET_US and density > 0.9
        case.detail = (f"worst lock {worst:.2f} us over {len(runs)} skews (budget {LOCK_BUDGET_US} us), "
                       f"fresh decisions in {density:.2f} of words")
    return judge


def judge_ui(sources):
    def judge(case):
        misses = []
        worst = 0.0
        count = 0
        for source in sources:
            params = model_params.load(source.jobs[0]["params"])
            expected_trim = narrowest_trim(params)
            for result in source.results:
                if result["registers"]["ui_wide"] == 0:
                    misses.append(f"{result['name']} no UI measured")
                    continue
                count += 1
                error = result["registers"]["ui_wide"] - result["model_ui_wide"]
                worst = max(worst, abs(error))
                if abs(error) > 1.0:
                    misses.append(f"{result['name']} UI {result['registers']['ui_wide']} codes "
                                  f"against {result['model_ui_wide']:.1f}")
                if result["registers"]["trim"] != expected_trim and trained(result):
                    misses.append(f"{result['name']} trim {result['registers']['trim']} against {expected_trim}")
        case.passed = count > 0 and not misses
        case.detail = (f"{count} measurements, worst error {worst:.2f} codes"
                       + ("; " + "; ".join(misses[:4]) if misses else ""))
    return judge


def judge_tracking(case):
    result = case.results[0]
    if not trained(result) or not result["track"]:
        case.passed = False
        case.detail = f"training failed ({', '.join(raised(result))})"
        return
    track = result["track"]
    if any(r["error_ps"] is None for r in track):
        case.passed = False
        case.detail = "the eye closed at the trained VREF during tracking"
        return
    first_over = next((r for r in track if abs(r["error_ps"]) > CENTRING_LIMIT_PS), None)
    first_flag = next((r for r in track if r["track_flag"]), None)
    case.passed = first_over is None or bool(first_over["track_flag"])
    start, end = track[0], track[-1]
    offset = result["registers"]["offset"]
    case.detail = (f"offset {offset} codes, {start['offset_ps']:.1f} ps trained, {end['offset_ps']:.1f} ps moved; "
                   f"centring {start['error_ps']:+.1f} ps trained, {end['error_ps']:+.1f} ps moved, "
                   f"worst {max(abs(r['error_ps']) for r in track):.1f} ps; C {start['code_c']} to {end['code_c']}; "
                   f"flag {'at word ' + str(first_flag['word']) if first_flag else 'not raised'}"
                   + (f"; 0.1 UI passed at word {first_over['word']}" if first_over else ""))


def judge_reset_phases(case):
    """Same codes and slips from every release phase, the gate never moved on a strobe that was not static."""
    keys = ("code_s", "offset", "trim", "vref_code", "slips", "c_eye", "total_skew")
    values = [tuple(r["registers"][k] for k in keys) for r in case.results]
    hazards = sum(r["gate_hazards"] for r in case.results)
    ok = all(trained(r) for r in case.results) and len(set(values)) == 1 and hazards == 0
    case.passed = ok
    case.detail = (", ".join(f"{r['name']}: slips {r['registers']['slips']} S {r['registers']['code_s']}"
                             for r in case.results)
                   + f"; gate moved outside a static strobe word {hazards} times")


def judge_units(detail):
    def judge(case):
        failures = [result["failure"] for result in case.results if result.get("failure")]
        case.passed = bool(case.results) and not failures
        case.detail = failures[0] if failures else detail
    return judge


judge_unit = judge_units(
    "errors one UI wide with no bounded run put the centre half a UI off, on the side with more room")


def judge_no_false_strobe(source):
    def judge(case):
        flagged = [r["name"] for r in source.results if r["flags"]["missing_strobe"]]
        case.passed = bool(source.results) and not flagged
        case.detail = f"{len(source.results)} skews, missing strobe on {flagged or 'none'}"
    return judge


# ----------------------------------------------------------------------------
# Idle and wake
# ----------------------------------------------------------------------------
def cycle_of(result, name):
    found = [cycle for cycle in result.get("idles", []) if cycle["name"] == name]
    if not found:
        raise ValueError(f"{result['name']}: no idle cycle '{name}'")
    return found[0]


def wake_misses(cycle):
    """Reasons a wake that should succeed did not, none for a clean one."""
    misses = []
    if cycle["hung"]:
        misses.append(cycle.get("stage", "hung"))
        return misses
    for name in ("wake_timed_out", "wake_misaligned"):
        if cycle[name]:
            misses.append(name)
    if not cycle["wake_done"]:
        misses.append("wake not done")
    elif not 0 < cycle["wake_words"] <= WAKE_LIMIT_WORDS:
        misses.append(f"{cycle['wake_words']} wake words")
    if not cycle["aligned_after"]:
        misses.append("words after wake differ from those sent")
    if cycle["gate_hazards"]:
        misses.append(f"gate moved on a moving strobe {cycle['gate_hazards']} times")
    if cycle["fifo_underflows"]:
        misses.append(f"{cycle['fifo_underflows']} FIFO reads ahead of the writes")
    return misses


def judge_wakes(case):
    parts = []
    misses = []
    worst = 0
    for result in case.results:
        if not trained(result):
            misses.append(f"{result['name']} training failed ({', '.join(raised(result)) or 'no flag'})")
            continue
        cycle = cycle_of(result, "plain")
        found = wake_misses(cycle)
        misses += [f"{result['name']}: {m}" for m in found]
        worst = max(worst, cycle["wake_words"])
        parts.append(f"{result['name']} {cycle['wake_words']} words (first correct word "
                     f"{cycle.get('first_good_word')})")
    absent = [r["name"] for r in case.results if r.get("idles") and not r["idles"][0]["restart_record"]]
    case.passed = bool(case.results) and not misses
    case.detail = (f"wake words {', '.join(parts)}; worst {worst} against {WAKE_LIMIT_WORDS}"
                   + (f"; Vernier restart settling not recorded in {', '.join(absent)}, taken as zero"
                      if absent else "")
                   + ("; " + "; ".join(misses) if misses else ""))


def judge_flush(source, corner):
    """Every word sent before the request arrives in time; a flush one word short traps the last."""
    def judge(case):
        result = next((r for r in source.results if r["name"].startswith(corner)), None)
        if result is None or not trained(result):
            case.passed = False
            case.detail = f"no trained {corner} run"
            return
        plain, short = cycle_of(result, "plain"), cycle_of(result, "flush one short")
        if plain.get("latency_before") is None or short.get("latency_before") is None:
            case.passed = False
            case.detail = "no word alignment before idle"
            return
        case.passed = (plain["words_late"] == 0 and not plain["hung"]
                       and short["late_words"] == [1] and short["late_words_after_wake"] == [1])
        case.detail = (f"default flush: {plain['words_checked'] - plain['words_late']} of {plain['words_checked']} "
                       f"words before the request read in time; two flush words: late words "
                       f"{short['late_words'] or 'none'} (counted back from the request), "
                       f"{short['late_words_after_wake'] or 'none'} of them read only after wake")
    return judge


def judge_edge_errors(source, corners):
    """A strobe cycle added or lost at wake is flagged, the wake ends, and the model did rotate the words."""
    def judge(case):
        parts = []
        ok = True
        for corner, name in corners:
            result = next((r for r in source.results if r["name"].startswith(corner)), None)
            if result is None or not trained(result):
                ok = False
                parts.append(f"{corner}: no trained run")
                continue
            cycle = cycle_of(result, name)
            flagged = cycle["wake_misaligned"] or cycle["wake_timed_out"]
            ok &= (not cycle["hung"] and flagged and not cycle["wake_done"] and cycle["wake_words"] > 0
                   and not cycle["aligned_after"])
            parts.append(f"{corner} {name}: {'hung, ' if cycle['hung'] else ''}misaligned {cycle['wake_misaligned']}, "
                         f"timed out {cycle['wake_timed_out']}, wake words {cycle['wake_words']}, "
                         f"words after wake {'as sent' if cycle['aligned_after'] else 'rotated'}")
        case.passed = ok
        case.detail = "; ".join(parts)
    return judge


def judge_move_at_idle(case):
    details = []
    passed = bool(case.results)
    for result in case.results:
        ok, detail = moved_at_idle(result)
        passed &= ok
        details.append(f"{result['name']}: {detail}")
    case.passed = passed
    case.detail = "; ".join(details)


def moved_at_idle(result):
    """(passed, detail) of one run tracked to a temperature end with a move at idle."""
    if not trained(result) or not result["track"]:
        return False, f"training failed ({', '.join(raised(result))})"
    if not result["idles"]:
        return False, "the tracking flag never rose, so no idle was taken"
    cycle = result["idles"][0]
    after = [r for r in result["track"] if r["word"] > cycle["word"]]
    flagged = [r for r in result["track"] if r["track_flag"] or r["word"] <= cycle["word"]]
    errors = [r["error_ps"] for r in after]
    misses = wake_misses(cycle)
    if not (cycle["moved_up"] or cycle["moved_down"]):
        misses.append("no move at idle")
    if not after or any(e is None for e in errors):
        misses.append("no centring after wake")
    else:
        worst = max(abs(e) for e in errors)
        if worst > CENTRING_LIMIT_PS:
            misses.append(f"centring {worst:.1f} ps after wake")
    first_flag = next((r["word"] for r in result["track"] if r["track_flag"]), None)
    held = [r["error_ps"] for r in result["track"] if first_flag is not None and first_flag <= r["word"] <= cycle["word"]]
    if any(e is None or abs(e) > CENTRING_LIMIT_PS for e in held):
        misses.append("centring past 0.1 UI between the flag and the move")
    before = [r["error_ps"] for r in flagged if r["error_ps"] is not None]
    parked = cycle["codes_parked"]
    return not misses, (f"flag at word {next(r['word'] for r in result['track'] if r['track_flag'])}, idle at word "
                   f"{cycle['word']} with C {after[0]['code_c'] if after else '?'} after; lines moved "
                   f"{'up' if cycle['moved_up'] else 'down' if cycle['moved_down'] else 'not'} to C {parked['code_c']} "
                   f"S {parked['code_s']} with a {'forward' if cycle['moved_up'] else 'backward'} slip; "
                   f"wake {cycle['wake_words']} words, words after wake {'aligned' if cycle['aligned_after'] else 'rotated'}; "
                   f"centring worst {max(abs(e) for e in before):.1f} ps before the move"
                   + (f", worst {max(abs(e) for e in errors):.1f} ps and last {errors[-1]:+.1f} ps after"
                      if after and None not in errors else "")
                   + ("; " + "; ".join(misses) if misses else ""))


def wakes():
    cycles = {
        "tt": [{"name": "plain"}, {"name": "flush one short", "flush_words": 2}],
        "ss_hot": [{"name": "plain"}, {"name": "one strobe cycle lost", "edge_error": -2}],
        "ff_cold": [{"name": "plain"}, {"name": "one strobe cycle added", "edge_error": 2}],
    }
    jobs = [job(f"{corner} wake", corner, track_words=IDLE_WORDS,
                idles=[dict(c, park_words=IDLE_WORDS) for c in cycles.get(corner, [{"name": "plain"}])])
            for corner in WAKE_SETS]
    return Case("wake from idle with held codes, five model sets", jobs, judge_wakes)


# ----------------------------------------------------------------------------
# Case list
# ----------------------------------------------------------------------------
def sweep(corner):
    jobs = [job(f"{corner} skew {k}/16 UI", corner, k * UI_PS / SWEEP_STEPS, track_words=HOLD_WORDS,
                record_every=4, trace=k == 0) for k in range(SWEEP_STEPS)]
    return Case(f"DR-2 R2-4 skew over one UI, {corner}", jobs, judge_sweep)


def tracking(name, trained_at, moved_to, eye_at=None):
    skew = 0.0
    label = f"{trained_at} to {moved_to}"
    if eye_at is not None:
        params = model_params.load(parameter_set(trained_at))
        skew = skew_with_eye_at(params, narrowest_trim(params), eye_at)
        label += f" eye at {eye_at}"
    return Case(name, [job(label, trained_at, skew, track_words=TRACK_WORDS,
                           move_to=str(parameter_set(moved_to)), move_words=MOVE_WORDS)],
                judge_tracking)


def all_cases():
    ff_cold = model_params.load(parameter_set("ff_cold"))
    ss_cold = model_params.load(parameter_set("ss_cold"))
    ss_trim = narrowest_trim(ss_cold)
    sweeps = [sweep("tt"), sweep("ss_cold"), sweep("ff_cold")]
    forced_trim0 = {TRIM_LIMIT_0: 127, TRIM_LIMIT_1: 127, TRIM_LIMIT_2: 127}
    cases = sweeps + [
        Case("DR-3 ff_cold at 0.93 UI locks without a flag",
             [job("ff_cold skew 0.93 UI", "ff_cold", 0.93 * UI_PS)], judge_clean_lock),
        Case("DR-3 saturation and restart, ff_cold forced to its narrowest trim",
             [job("ff_cold trim 0", "ff_cold", skew_saturating_down(ff_cold, 0), registers=forced_trim0)],
             judge_restart),
        Case("skew beyond the window times out and flags",
             [job("tt skew 4 UI", "tt", 4 * UI_PS)], judge_flag("skew_window")),
        Case("calibration that cannot succeed, eye closed at every code",
             [job("tt closed eye", "tt_closed")], judge_flag("calibration_fail")),
        Case("DR-8 approach from both sides, ss_cold",
             [job("ss_cold from below", "ss_cold", skew_with_fall_at(ss_cold, ss_trim, 40)),
              job("ss_cold from above", "ss_cold", skew_with_fall_at(ss_cold, ss_trim, 24))],
             judge_sides),
        Case("DR-11 lock time at PRBS7 edge density, tt sweep", [], judge_lock_time(sweeps[0])),
        Case("R2-2 UI measurement and trim choice, three sweeps", [], judge_ui(sweeps)),
        tracking("R2-3 RV-1 RV-3 RB-3 RB-4 trained ss_cold, tracked to ss_hot", "ss_cold", "ss_hot"),
        tracking("R2-3 RV-1 RV-3 RB-3 RB-4 trained ss_hot, tracked to ss_cold", "ss_hot", "ss_cold"),
        tracking("R2-3 RV-1 RB-3 trained ff_cold, tracked to ff_hot", "ff_cold", "ff_hot"),
        tracking("RV-1 RB-3 trained ss_hot with the eye high, tracked to ss_cold", "ss_hot", "ss_cold", eye_at=44),
        tracking("DR-7 RV-3 trained tt, tracked to 0.665 V", "tt", "tt_low"),
        tracking("DR-7 RV-3 trained tt, tracked to 0.735 V", "tt", "tt_high"),
        tracking("DR-7 RV-3 trained tt, tracked to -40 C", "tt", "tt_cold"),
        tracking("DR-7 RV-3 trained tt, tracked to 125 C", "tt", "tt_hot"),
        Case("R2-5 reset release phases",
             [job(f"tt release {phase} ps after {hold} words", "tt", release_ps=phase, hold_words=hold)
              for phase, hold in ((0, 3), (333, 4), (1001, 6))], judge_reset_phases),
        Case("RV-5 missing strobe, strobe held low",
             [job("tt strobe low", "tt", strobe_missing=True)], judge_missing_strobe),
        Case("RV-5 RB-5 strobe lost after the UI measurement, a walk of one UI flags it",
             [job("tt strobe lost at lock", "tt", strobe_lost_at_lock=True),
              job("ff_cold trim 0 strobe lost at lock", "ff_cold", skew_saturating_down(ff_cold, 0),
                  registers=forced_trim0, strobe_lost_at_lock=True)],
             judge_strobe_lost),
        Case("RV-5 missing data, static data",
             [job("tt static data", "tt", data_static=True)], judge_flag("missing_data")),
        Case("RB-5 no false missing strobe over the ff_cold sweep", [], judge_no_false_strobe(sweeps[2])),
        Case("RL-1 data stops after lock, in steps 4 to 7",
             [job(f"tt data stops in step {step}", "tt", data_stops_at_step=step) for step in (4, 5, 6, 7)],
             judge_data_stops),
        Case("RL-2 eye taller than the VREF DAC's range is flagged",
             [job("tt eye ten times taller", "tt", eye_scale=10.0)], judge_flag("vref_unbounded")),
        Case("RL-1 DQ static for 64 words while tracking",
             [job("tt static 64 words in tracking", "tt", track_words=320,
                  static_in_tracking={"start": 128, "words": 64})],
             judge_static_tracking),
        Case("R2-4 fallback eye centre stays in range, eye_centre block", [], judge_unit,
             units=[("eye_centre", "eye_centre_rule")]),
    ]

    # idle and wake
    five = wakes()
    ss_hot = model_params.load(parameter_set("ss_hot"))
    ss_hot_eye_high = skew_with_eye_at(ss_hot, narrowest_trim(ss_hot), 44)
    cases += [
        five,
        Case("R2-6 every word sent before idle is read out, tt", [], judge_flush(five, "tt")),
        Case("DR-6 one strobe cycle lost (ss_hot) and one added (ff_cold) at wake are flagged",
             [], judge_edge_errors(five, (("ss_hot", "one strobe cycle lost"),
                                          ("ff_cold", "one strobe cycle added")))),
        Case("RB-3 RV-1 one-UI move at idle after a temperature move, both ways at ss",
             [job("ss_cold eye low to ss_hot, guard 8", "ss_cold", EYE_LOW_SKEW_PS, track_words=TRACK_WORDS,
                  move_to=str(parameter_set("ss_hot")), move_words=MOVE_WORDS, idle_after_flag=64,
                  registers={GUARD: 8}),
              job("ss_hot eye at 44 to ss_cold", "ss_hot", ss_hot_eye_high, track_words=TRACK_WORDS,
                  move_to=str(parameter_set("ss_cold")), move_words=MOVE_WORDS, idle_after_flag=64)],
             judge_move_at_idle),
    ]

    # data path blocks, known answers in Icarus
    cases += [
        Case("DBI-AC encoder, random and worst-case words", [],
             judge_units("the wires equal the rule's, and at most four of nine toggle in any UI"),
             units=[("dbi_encode", "dbi_encode_rule", DBI_UNITS)]),
        Case("DBI-AC decoder and the round trip", [],
             judge_units("hand-worked wires and the rule's wires decode to the data"),
             units=[("dbi_decode", "dbi_decode_rule", DBI_UNITS)]),
        Case("PRBS15 generator and checker", [],
             judge_units("the stream matches x^15 + x^14 + 1, and the checker counts each flipped bit"),
             units=[("prbs_gen", "prbs15_gen_rule", DBI_UNITS),
                    ("prbs_check", "prbs15_check_rule", DBI_UNITS)]),
        Case("16:8 stage on the word clock's phase", [],
             judge_units("bits 0 to 7 then 8 to 15 of every pin, whatever the reset phase"),
             units=[("stage_16to8", "stage_16to8_rule", WORD_UNITS)]),
        Case("word alignment after slips, all 16 positions both ways", [],
             judge_units("each slip moves the words one bit, slips on successive word clocks too"),
             units=[("stage_8to16", "word_alignment_slips", WORD_UNITS)]),
        Case("FIFO across the clock crossing at its phase limits, drift and hold", [],
             judge_units("words in order at every phase, drift beyond the room flagged, hold keeps the pointers"),
             units=[("word_fifo", "fifo_phase_limits", WORD_UNITS), ("word_fifo", "fifo_drift", WORD_UNITS),
                    ("word_fifo", "fifo_hold", WORD_UNITS)]),
    ]

    # double-buffered DAC codes and the decisions dropped while a step
    # reaches line R, known answers in Icarus
    cases += [
        Case("DAC ping-pong, a code into the idle tree and a swap a word later", [],
             judge_units("the selected tree never changes, a swap never meets a write, and a held code "
                         "reaches the output"),
             units=[("dac_pingpong", "pingpong_reset_values", DAC_UNITS),
                    ("dac_pingpong", "pingpong_step", DAC_UNITS),
                    ("dac_pingpong", "pingpong_random", DAC_UNITS)]),
        Case("vote discard after a step of C, against line R's ping-pong", [],
             judge_units("the vote drops exactly the discard's fresh decisions after a step, and the default "
                         "leaves line R's swap and settling out of every window"),
             units=[("loop_vote", "vote_discard", DAC_UNITS),
                    ("loop_top", "discard_covers_line_r", DAC_UNITS)]),
    ]
    return cases
