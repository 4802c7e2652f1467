# ----------------------------------------------------------------------------
# bench.py : cocotb loop closure of the logic around the model
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from ..model import loop
from ..model import params as model_params
from .runner import OUTPUTS, PERIOD_PS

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
}

# status bits above done and fail
FLAGS = ("ui_fail", "restarted", "second_saturation", "missing_data", "missing_strobe",
         "calibration_fail", "vref_fail", "skew_window", "track_guard", "track_saturation",
         "eye_fallback")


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
        dut.rx_word.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.reg_write.value = 0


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
# One training, then tracking
# ----------------------------------------------------------------------------
async def run_job(dut, job):
    params = model_params.load(job["params"])
    model = loop.LoopModel(params, skew_ps=job.get("skew_ps", 0.0), seed=job.get("seed", 1),
                           strobe_missing=job.get("strobe_missing", False),
                           data_static=job.get("data_static", False))
    second = model_params.load(job["move_to"]) if job.get("move_to") else None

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
    result = {"name": job["name"], "ended": False, "track": []}
    ended_at = None
    edges = 0
    trace = []
    last_code_r = None

    # word loop, outputs read half a word after the clock
    for count in range(word_limit + track_words):
        await FallingEdge(dut.clk)
        request = int(dut.request.value)
        code_r = request & 0x3F
        code_s = request >> 6 & 0x3F
        trim = request >> 12 & 0x3
        vref_code = request >> 14 & 0x3F
        dec, flag, rx_word = model.step(request >> 20 & 0xFFFF, code_r, code_s, trim, vref_code,
                                        stb_en=request >> 37 & 1, flag_clr=request >> 36 & 1,
                                        slip=request >> 38 & 1)
        dut.answer.value = dec << 17 | flag << 16 | rx_word
        trained, failed, track_flag = request >> 40 & 1, request >> 41 & 1, request >> 42 & 1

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
            continue

        # tracking record
        if count - ended_at > track_words:
            break
        if (count - ended_at) % record_every == 0:
            present = model.present
            try:
                error = loop.centring_error_ps(present, model.skew_ps, trim, code_s, vref_code)
            except ValueError:
                error = None
            result["track"].append({
                "word": count - ended_at, "code_c": code_r, "code_s": code_s,
                "track_flag": track_flag, "error_ps": error,
                "step_ps": step_size(present, trim, code_s),
                "offset_ps": present.vernier_curves_ps[trim][code_s] - present.vernier_curves_ps[trim][code_r],
            })

    # registers and model judgement
    if not result["ended"]:
        result["registers"] = await read_all(dut)
    result["final_registers"] = await read_all(dut)
    registers = result["registers"]
    result["flags"] = status_flags(registers["status"], registers["timeout_flags"])
    result["words"] = model.word
    result["edge_words"] = edges
    result["trace"] = trace
    if result["ended"] and not result["flags"]["fail"]:
        first = model.first
        trim, vref_code, code_s = registers["trim"], registers["vref_code"], registers["code_s"]
        result["model_eye_code"] = loop.eye_centre_code(first, model.skew_ps, trim, vref_code, near=code_s)
        result["centring_error_ps"] = loop.centring_error_ps(first, model.skew_ps, trim, code_s, vref_code)
        result["step_ps"] = step_size(first, trim, code_s)
    result["model_ui_wide"] = loop.measured_ui_codes(model.first, model.skew_ps)
    result["model_ui_codes"] = [loop.codes_per_ui(model.first, t) for t in range(4)]
    return result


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
    quiet_inputs(dut)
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
    for address in range(64):
        dut.reg_address.value = address
        await Timer(1, unit="ps")
        checked += 1
        if not dut.reg_read_data.value.is_resolvable:
            unknown.add(f"reg_read_data at {address}")
    out.write_text(json.dumps({"unknown": sorted(unknown), "checked": checked,
                               "outputs": list(OUTPUTS)}))
