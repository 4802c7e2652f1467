# ----------------------------------------------------------------------------
# bench.py : cocotb loop closure of the logic around the model
# ----------------------------------------------------------------------------
import inspect
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from ..model import loop
from ..model import params as model_params
from .runner import OUTPUTS, PERIOD_PS, REGISTERS

# read-only register addresses
READ_ONLY = {
    "status":        0,
    "timeout_flags": 1,
    "step":          2,
    "code_c":        3,
    "code_s":        4,
    "offset":        5,
    "trim":          6,
    "vref_code":     7,
    "ui_wide":       8,
    "ui_codes":      9,
    "c_lock":        10,
    "c_eye":         11,
    "slips":         12,
    "total_skew":    13,
    "train_words":   14,
    "lock_words":    15,
    "ui_mean":       53,
    "vref_line_s":   62,
}

# status bits above done and fail
FLAGS = ("ui_fail", "restarted", "second_saturation", "missing_data", "missing_strobe",
         "calibration_fail", "vref_fail", "skew_window", "track_guard", "track_saturation",
         "eye_fallback", "vref_unbounded")


# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
async def write_register(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = value & 0xFFFF
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read_register(dut, address):
    dut.reg_address.value = address
    await Timer(1, unit="ps")
    return int(dut.reg_read_data.value)


async def read_all(dut):
    """Every read-only register, within half a word."""
    registers = {}
    for name, address in READ_ONLY.items():
        registers[name] = await read_register(dut, address)
    if registers["offset"] >= 0x8000:
        registers["offset"] -= 0x10000
    return registers


def status_flags(status, timeouts):
    out = {"done": bool(status & 1), "fail": bool(status & 2)}
    for bit, name in enumerate(FLAGS):
        out[name] = bool(status >> (bit + 2) & 1)
    out["timed_out_steps"] = [step for step in range(1, 8) if timeouts >> step & 1]
    return out


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
def quiet_inputs(dut):
    dut.rst_n.value = 0
    dut.train_start.value = 0
    if hasattr(dut, "answer"):
        dut.answer.value = 0
    else:
        dut.dec.value = 0
        dut.flag.value = 0
        if hasattr(dut, "rx_word"):
            dut.rx_word.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.reg_write.value = 0
    if not hasattr(dut, "answer"):
        dut.idle_request.value = 0
        dut.wake_request.value = 0


async def reset(dut, release_ps=0, hold_words=3):
    """Reset asserted for hold_words, released release_ps after a rising edge."""
    quiet_inputs(dut)
    for _ in range(hold_words):
        await RisingEdge(dut.clk)
    if release_ps:
        await Timer(release_ps, unit="ps")
    dut.rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)


# ----------------------------------------------------------------------------
# The logic and the model, one word clock a call
# ----------------------------------------------------------------------------
# strobe mode from (stb_toggle, stb_park)
STROBE = {(1, 0): "toggle", (0, 0): "static", (0, 1): "park"}

# idle registers and status bits
FLUSH_WORDS  = 54
WAKE_TIMEOUT = 55
IDLE_STATUS  = 56
WAKE_WORDS   = 57
IDLES        = 58
IDLE_BITS = ("parked", "wake_done", "wake_timed_out", "wake_misaligned", "moved_up", "moved_down")


def codes(request):
    """(code_r, code_s, trim, vref_code) of a request vector, each DAC at its selected tree's code."""
    return request & 0x3F, request >> 6 & 0x3F, request >> 12 & 0x3, request >> 14 & 0x3F


def selects(request):
    """(line R, line S, VREF) tree selects of a request vector."""
    return request >> 51 & 1, request >> 52 & 1, request >> 53 & 1


def swaps(last, request):
    """(line R, line S, VREF) swapped at this word's clock edge: the select moved since the last word's."""
    now = selects(request)
    return (False,) * 3 if last is None else tuple(a != b for a, b in zip(now, last))


def takes_swaps(model):
    """Whether the model's step() takes swap_r and swap_s."""
    try:
        parameters = inspect.signature(model.step).parameters
    except (TypeError, ValueError):
        return False
    if any(p.kind is inspect.Parameter.VAR_KEYWORD for p in parameters.values()):
        return True
    return "swap_r" in parameters and "swap_s" in parameters


class Lane:
    """Word loop of the logic around the model, with request pulses and a word log."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.idle_request = 0
        self.wake_request = 0
        self.writes = []
        self.writing = False
        self.log = None
        self.takes_swaps = takes_swaps(model)
        self.last_selects = None

    async def clock(self):
        """One word: outputs read half a word after the clock, the model's answer written."""
        dut = self.dut
        await FallingEdge(dut.clk)
        request = int(dut.request.value)
        strobe = STROBE.get((request >> 43 & 1, request >> 44 & 1))
        if strobe is None:
            raise RuntimeError("the strobe is asked to toggle and to park at once")
        tx_word = request >> 20 & 0xFFFF
        dq_park = request >> 45 & 1
        fifo_hold = request >> 46 & 1

        # a line swapped trees, and so took its new code, at this word's clock
        # edge where its select moved since the last word
        swapped = swaps(self.last_selects, request)
        self.last_selects = selects(request)
        extra = {"swap_r": swapped[0], "swap_s": swapped[1]} if self.takes_swaps else {}
        dec, flag, rx_word = self.model.step(
            tx_word, *codes(request),
            stb_en=request >> 37 & 1, flag_clr=request >> 36 & 1, clr_before=request >> 50 & 1,
            slip=request >> 38 & 1, strobe=strobe, dq_park=bool(dq_park), fifo_hold=bool(fifo_hold),
            slip_back=bool(request >> 47 & 1), **extra)
        dut.answer.value = self.wake_request << 19 | self.idle_request << 18 | dec << 17 | flag << 16 | rx_word

        # one register write a word, taken on the next rising edge
        if self.writing:
            dut.reg_write.value = 0
            self.writing = False
        elif self.writes:
            address, value = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = value & 0xFFFF
            dut.reg_write.value = 1
            self.writing = True
        if self.log is not None:
            self.log.append((0 if dq_park else tx_word, rx_word, fifo_hold, request))
        return request, flag


def idle_flags(status):
    return {name: bool(status >> bit & 1) for bit, name in enumerate(IDLE_BITS)}


def latency(log, indices):
    """Words from sending to receiving over the given log indices, or None where no delay fits all."""
    indices = list(indices)
    for words in range(1, 12):
        if indices and all(i - words >= 0 and log[i][1] == log[i - words][0] for i in indices):
            return words
    return None


async def idle_cycle(lane, cycle):
    """One idle and wake: the logic's figures and the sent and received words around them."""
    dut, model = lane.dut, lane.model
    if "flush_words" in cycle:
        lane.writes.append((FLUSH_WORDS, int(cycle["flush_words"])))
    model.wake_edge_error = int(cycle.get("edge_error", 0))
    hazards, underflows = model.gate_hazards, model.fifo_underflows
    lane.log = []
    for _ in range(int(cycle.get("data_words", 40))):
        await lane.clock()
    out = {"name": cycle.get("name", "idle"), "hung": False}

    # idle request, words sent up to here are data
    lane.idle_request = 1
    await lane.clock()
    lane.idle_request = 0
    sent_before = len(lane.log)
    for _ in range(64):
        request, _ = await lane.clock()
        if request >> 48 & 1:
            break
    else:
        out["hung"] = True
        out["stage"] = "never parked"
        lane.log = None
        return out
    parked_at = len(lane.log)
    for _ in range(int(cycle.get("park_words", 16))):
        await lane.clock()
    moved = await read_all(dut)

    # wake, then the logic's own end of it
    lane.wake_request = 1
    await lane.clock()
    lane.wake_request = 0
    woken = len(lane.log)
    status = 0
    for _ in range(int(cycle.get("wake_limit", 400))):
        await lane.clock()
        status = await read_register(dut, IDLE_STATUS)
        if status & 0b1110:
            break
    else:
        out["hung"] = True
        out["stage"] = "no end of wake"
    ended = len(lane.log)
    for _ in range(int(cycle.get("after_words", 40))):
        await lane.clock()

    # figures
    out.update(idle_flags(status))
    out["wake_words"] = await read_register(dut, WAKE_WORDS)
    out["idles"] = await read_register(dut, IDLES)
    out["registers"] = await read_all(dut)
    out["codes_parked"] = {name: moved[name] for name in ("code_c", "code_s")}
    out["bench_wake_words"] = ended - woken
    out["gate_hazards"] = model.gate_hazards - hazards
    out["fifo_underflows"] = model.fifo_underflows - underflows
    out["restart_record"] = model.restart_record

    # words sent before idle against those received in time, by the
    # latency of the words before the request
    log = lane.log
    before = latency(log, range(sent_before - 16, sent_before - 12))
    out["latency_before"] = before
    if before is not None:
        late = [t for t in range(sent_before - 24, sent_before)
                if log[t + before][1] != log[t][0] or log[t + before][2]]
        out["words_checked"] = 24
        out["words_late"] = len(late)
        out["late_words"] = [sent_before - t for t in late]
        trapped = [sent_before - t for t in late
                   if any(log[u][1] == log[t][0] for u in range(parked_at, len(log)))]
        out["late_words_after_wake"] = trapped
    after = latency(log, range(len(log) - 16, len(log)))
    out["latency_after"] = after
    out["aligned_after"] = after is not None
    if after is not None:
        first = next((i for i in range(woken, len(log))
                      if i - after >= woken and log[i][1] == log[i - after][0] and log[i - after][0] not in (0, 0x00FF)
                      and not log[i][2]), None)
        out["first_good_word"] = None if first is None else first - woken + 1
    if cycle.get("keep_log"):
        out["log"] = log
        out["marks"] = {"idle request": sent_before - 1, "parked": parked_at, "wake request": woken - 1,
                        "wake end": ended - 1}
    lane.log = None
    return out


# ----------------------------------------------------------------------------
# One training, then tracking and idles
# ----------------------------------------------------------------------------
async def run_job(dut, job):
    params = model_params.load(job["params"])
    if job.get("restart"):
        params = model_params.with_restart(params, job["restart"])
    if job.get("eye_scale"):
        params = model_params.taller_eye(params, job["eye_scale"])
    model = loop.LoopModel(params, skew_ps=job.get("skew_ps", 0.0), seed=job.get("seed", 1),
                           strobe_missing=job.get("strobe_missing", False),
                           data_static=job.get("data_static", False))
    second = model_params.load(job["move_to"]) if job.get("move_to") else None
    lane = Lane(dut, model)

    await reset(dut, job.get("release_ps", 0), job.get("hold_words", 3))
    for address, value in job.get("registers", {}).items():
        await write_register(dut, int(address), int(value))
    await FallingEdge(dut.clk)
    dut.train_start.value = 1
    await FallingEdge(dut.clk)
    dut.train_start.value = 0

    word_limit = int(job.get("word_limit", 12000))
    track_words = int(job.get("track_words", 0))
    record_every = int(job.get("record_every", 16))
    idle_after_flag = job.get("idle_after_flag")
    result = {"name": job["name"], "ended": False, "track": [], "idles": []}
    ended_at = None
    flagged_at = None
    edges = 0
    trace = []
    last_code_r = None

    # data that stops at the first word of a training step, and a stretch
    # of static data while tracking
    stop_step = job.get("data_stops_at_step")
    static = job.get("static_in_tracking")

    # word loop
    count = 0
    while count < word_limit + track_words:
        request, flag = await lane.clock()
        code_r, code_s, trim, vref_code = codes(request)
        trained, failed, track_flag = request >> 40 & 1, request >> 41 & 1, request >> 42 & 1
        if stop_step is not None and "data_stopped" not in result and not (trained or failed):
            step = await read_register(dut, READ_ONLY["step"])
            if step == int(stop_step):
                # C itself, as code_c_end is read: line R's tree follows it
                # through the ping-pong two words later
                model.data_static = True
                code_c = await read_register(dut, READ_ONLY["code_c"])
                result["data_stopped"] = {"word": count, "step": step, "code_c": code_c}
        if static is not None and ended_at is not None:
            tracked = count - ended_at
            if tracked == int(static["start"]):
                model.data_static = True
                result["static"] = {"code_c_before": code_r, "codes_c": []}
            elif tracked == int(static["start"]) + int(static["words"]):
                model.data_static = False
            if "static" in result and tracked >= int(static["start"]):
                result["static"]["codes_c"].append(code_r)

        # strobe lost once step 3 loads C = 32 after the sweep of step 2
        if job.get("strobe_lost_at_lock") and last_code_r == 63 and code_r == 32:
            model.strobe_missing = True
        last_code_r = code_r
        edges += flag
        if job.get("trace") and count % 4 == 0:
            trace.append((count, code_r, code_s, trim, vref_code))

        # end of training
        if ended_at is None:
            if trained or failed:
                ended_at = count
                result["ended"] = True
                result["registers"] = await read_all(dut)
                if failed or not track_words:
                    break
                if second is not None:
                    model.move(second, model.word + int(job.get("move_delay", 64)),
                               int(job.get("move_words", 2000)))
            elif count >= word_limit:
                break
            count += 1
            continue

        # tracking record, and one idle a given time after the tracking flag
        if count - ended_at > track_words:
            break
        if (count - ended_at) % record_every == 0:
            result["track"].append(track_record(model, count - ended_at, code_r, code_s, trim, vref_code,
                                                track_flag))
        if track_flag and flagged_at is None:
            flagged_at = count
        count += 1
        if idle_after_flag is not None and flagged_at is not None and not result["idles"] \
                and count - flagged_at >= int(idle_after_flag):
            words = model.word
            cycle = await idle_cycle(lane, {"name": "after the tracking flag", "data_words": 24})
            cycle["word"] = count - ended_at
            cycle["centring_before_ps"] = result["track"][-1]["error_ps"] if result["track"] else None
            result["idles"].append(cycle)
            count += model.word - words
            if cycle["hung"]:
                break

    # idles after training and tracking
    if result["ended"] and not (request >> 41 & 1):
        for cycle in job.get("idles", []):
            outcome = await idle_cycle(lane, cycle)
            registers = outcome["registers"]
            outcome["centring_after_ps"] = centring_at(model, registers["trim"], registers["code_s"],
                                                       registers["vref_code"])
            result["idles"].append(outcome)
            if outcome["hung"]:
                break

    # registers and model judgement
    if not result["ended"]:
        result["registers"] = await read_all(dut)
    result["final_registers"] = await read_all(dut)
    result["final_flags"] = status_flags(result["final_registers"]["status"],
                                         result["final_registers"]["timeout_flags"])
    registers = result["registers"]
    result["flags"] = status_flags(registers["status"], registers["timeout_flags"])
    result["words"] = model.word
    result["edge_words"] = edges
    result["trace"] = trace
    result["gate_hazards"] = model.gate_hazards
    if result["ended"]:
        # the VREF search judged at the line S code it searched; where the
        # training failed before step 6, at the line S code it ended with
        searched = registers["vref_line_s"] if registers["step"] >= 6 else registers["code_s"]
        result["vref_centre_error_mv"] = loop.vref_centre_error_mv(
            model.first, model.skew_ps, registers["trim"], searched, registers["vref_code"])
    if result["ended"] and not result["flags"]["fail"]:
        first = model.first
        trim, vref_code, code_s = registers["trim"], registers["vref_code"], registers["code_s"]
        result["model_eye_code"] = loop.eye_centre_code(first, model.skew_ps, trim, vref_code, near=code_s)
        result["centring_error_ps"] = loop.centring_error_ps(first, model.skew_ps, trim, code_s, vref_code)
        result["step_ps"] = step_size(first, trim, code_s)
    if "data_stopped" in result:
        result["data_stopped"]["code_c_end"] = result["final_registers"]["code_c"]
    result["model_ui_wide"] = loop.measured_ui_codes(model.first, model.skew_ps)
    result["model_ui_codes"] = [loop.codes_per_ui(model.first, t) for t in range(4)]
    return result


def track_record(model, word, code_r, code_s, trim, vref_code, track_flag):
    present = model.present
    return {
        "word": word, "code_c": code_r, "code_s": code_s,
        "track_flag": track_flag, "error_ps": centring_at(model, trim, code_s, vref_code),
        "step_ps": step_size(present, trim, code_s),
        "offset_ps": present.vernier_curves_ps[trim][code_s] - present.vernier_curves_ps[trim][code_r],
    }


def centring_at(model, trim, code_s, vref_code):
    """Centring error at the present set, or None where the eye is closed at the VREF code."""
    try:
        return loop.centring_error_ps(model.present, model.skew_ps, trim, code_s, vref_code)
    except ValueError:
        return None


def step_size(params, trim, code):
    curve = params.vernier_curves_ps[trim]
    low = max(code - 1, 0)
    return (curve[low + 2] - curve[low]) / 2 if low + 2 < len(curve) else curve[-1] - curve[-2]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
@cocotb.test()
async def run_jobs(dut):
    """Every job of the list in NAIRN_LOGIC_JOBS, results to NAIRN_LOGIC_RESULTS."""
    jobs = json.loads(Path(os.environ["NAIRN_LOGIC_JOBS"]).read_text())
    out = Path(os.environ["NAIRN_LOGIC_RESULTS"])
    results = []
    for job in jobs:
        results.append(await run_job(dut, job))
        out.write_text(json.dumps(results))


@cocotb.test()
async def reset_outputs(dut):
    """Every output known while reset is held and after it is released."""
    out = Path(os.environ["NAIRN_LOGIC_RESULTS"])
    Clock(dut.clk, PERIOD_PS, unit="ps").start()
    Clock(dut.clk_tx, PERIOD_PS // 2, period_high=PERIOD_PS // 4, unit="ps").start()
    quiet_inputs(dut)
    dut.tx_data.value = 0
    dut.rx_half.value = 0

    # the strobe's receive clock, at its own phase
    async def receive_clock():
        await Timer(211, unit="ps")
        Clock(dut.rx_clk, PERIOD_PS // 2, period_high=PERIOD_PS // 4, unit="ps").start(start_high=False)

    cocotb.start_soon(receive_clock())
    unknown = set()
    checked = 0

    def look(moment):
        nonlocal checked
        for name in OUTPUTS:
            checked += 1
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(f"{name} {moment}")

    await Timer(100, unit="ps")
    look("in reset")
    for _ in range(2):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    for count in range(8):
        await FallingEdge(dut.clk)
        look(f"word {count} after release")

    # every register address
    for address in range(REGISTERS):
        dut.reg_address.value = address
        await Timer(1, unit="ps")
        checked += 1
        if not dut.reg_read_data.value.is_resolvable:
            unknown.add(f"reg_read_data at {address}")
    out.write_text(json.dumps({"unknown": sorted(unknown), "checked": checked,
                               "outputs": list(OUTPUTS)}))
