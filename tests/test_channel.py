# ----------------------------------------------------------------------------
# test_channel.py : interposer ladder fit, netlists and pulse response
# ----------------------------------------------------------------------------
import dataclasses
import shutil
import subprocess

import numpy as np
import pytest

from nairn import channel, spice

FIT_HZ = 6e9
UI = 1 / 12e9
RISE = 15e-12
START = 20e-12
STEP = 0.5e-12
RECORD = 1.5e-9

# Port indices of the S-matrix, as in the subcircuit
N_IN, V_IN, P_IN, N_OUT, V_OUT, P_OUT = range(6)


def db(value):
    return float(channel.decibel(value))


def s6(line=channel.LINE, freq=FIT_HZ):
    return channel.s_parameters(freq, line)[0]


def bare_s21_db(line=channel.LINE, freq=FIT_HZ):
    return db(channel.s_parameters(freq, line, lines=1)[0][1, 0])


def run_ngspice(folder, name, body, control):
    """Run one deck in folder; returns the printed values and the log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the netlist cannot be checked")
    deck = folder / f"{name}.sp"
    includes = [f'.include "{channel.ROOT / "spice" / f}"' for f in ("channel3.sp", "channel1.sp")]
    deck.write_text("\n".join([f"* {name}", *includes, body.strip(), ".control", "set num_threads=1",
                               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                               control.strip(), f"echo {spice.DONE}", ".endc", ".end", ""]))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    text = proc.stdout + proc.stderr
    spice.check_log(text, deck, proc.returncode)
    return spice.parse_values(proc.stdout)


# Three copies of the coupled line, one near end driven in each
COUPLED_BENCH = """
Vv sv 0 {source}
Rsv sv av 50
Xv nav av pav nbv bv pbv channel3
Rnav nav 0 50
Rpav pav 0 50
Vn sn 0 {source}
Rsn sn an 50
Xn an avn pan nbn bn pbn channel3
Ravn avn 0 50
Rpan pan 0 50
Vp sp 0 {source}
Rsp sp ap 50
Xp nap avp ap nbp bp pbp channel3
Rnap nap 0 50
Ravp avp 0 50
Rnbv nbv 0 50
Rbv bv 0 50
Rpbv pbv 0 50
Rnbn nbn 0 50
Rbn bn 0 50
Rpbn pbn 0 50
Rnbp nbp 0 50
Rbp bp 0 50
Rpbp pbp 0 50
"""


# ----------------------------------------------------------------------------
# Fit of the model
# ----------------------------------------------------------------------------
def loss_fits(line):
    return abs(bare_s21_db(line) + 2.5) <= 0.1


def fext_fits(line):
    s = s6(line)
    return all(abs(db(s[V_OUT, port]) + 25.0) <= 0.5 for port in (N_IN, P_IN))


def test_bare_line_loss_at_6ghz():
    assert bare_s21_db() == pytest.approx(-2.5, abs=0.1)


@pytest.mark.parametrize("change", [
    {"length_mm": 8.0},
    {"length_mm": 2.0},
    {"resistance_skin": 2 * channel.LINE.resistance_skin},
    {"resistance_dc": 2 * channel.LINE.resistance_dc},
])
def test_loss_check_catches_factor_of_two(change):
    assert loss_fits(channel.LINE)
    assert not loss_fits(dataclasses.replace(channel.LINE, **change))


def test_fext_from_each_neighbour_at_6ghz():
    s = s6()
    assert db(s[V_OUT, N_IN]) == pytest.approx(-25.0, abs=0.5)
    assert db(s[V_OUT, P_IN]) == pytest.approx(-25.0, abs=0.5)


@pytest.mark.parametrize("change", [
    {"coupling_c": 2 * channel.LINE.coupling_c},
    {"coupling_c": channel.LINE.coupling_c / 2},
    {"length_mm": 2.0},
])
def test_fext_check_catches_factor_of_two(change):
    assert fext_fits(channel.LINE)
    assert not fext_fits(dataclasses.replace(channel.LINE, **change))


def test_fext_is_at_far_end_of_victim():
    s = s6()
    near = db(s[V_IN, N_IN])
    far = db(s[V_OUT, N_IN])
    assert abs(near + 25.0) > 3.0
    assert abs(near - far) > 3.0
    assert db(s[N_OUT, N_IN]) == pytest.approx(-2.7, abs=0.3)


def test_uncoupled_lines_show_no_crosstalk():
    apart = dataclasses.replace(channel.LINE, coupling_c=0.0, coupling_l=0.0, coupling_l_outer=0.0)
    s = s6(apart)
    assert abs(s[V_OUT, N_IN]) < 1e-12 and abs(s[V_OUT, P_IN]) < 1e-12
    assert abs(s[V_OUT, V_IN] - channel.s_parameters(FIT_HZ, apart, lines=1)[0][1, 0]) < 1e-12


def test_impedance_and_delay():
    z0, delay = channel.characteristic(channel.LINE)
    assert z0 == pytest.approx(45.0, abs=2.0)
    assert delay == pytest.approx(6.6, abs=0.2)
    assert ladder_phase_delay_ps() == pytest.approx(6.6 * channel.LINE.length_mm, rel=0.03)


def ladder_phase_delay_ps():
    """Phase delay of the bare ladder's S21 at 6 GHz, unwrapped from 10 MHz."""
    freq = np.linspace(1e7, FIT_HZ, 600)
    phase = np.unwrap(np.angle(channel.s_parameters(freq, lines=1)[:, 1, 0]))
    return -phase[-1] / (2 * np.pi * FIT_HZ) * 1e12


def test_skin_resistance_rises_as_root_f():
    line = channel.LINE
    freq = np.array([1e3, 6e9, 24e9])
    resistance = channel.series_impedance(line, freq, 1)[:, 0, 0].real
    skin = resistance - line.resistance_dc
    assert resistance[0] == pytest.approx(line.resistance_dc, rel=1e-6)
    assert skin[1] == pytest.approx(line.resistance_skin, rel=1e-9)
    assert skin[2] / skin[1] == pytest.approx(2.0, rel=0.1)
    band = np.linspace(4e9, 25e9, 30)
    skin = channel.series_impedance(line, band, 1)[:, 0, 0].real - line.resistance_dc
    assert np.all(np.abs(skin / (line.resistance_skin * np.sqrt(band / FIT_HZ)) - 1) < 0.1)


def test_dielectric_conductance_at_6ghz():
    line = channel.LINE
    conductance = channel.shunt_admittance(line, FIT_HZ, 1)[0, 0, 0].real
    assert conductance == pytest.approx(2 * np.pi * FIT_HZ * line.capacitance * line.loss_tangent, rel=1e-9)


def test_sections_converge():
    freq = np.array([6e9, 25e9])
    line = channel.LINE
    coarse = channel.s_parameters(freq, line)
    fine = channel.s_parameters(freq, line, sections=2 * line.sections)
    for port in ((V_OUT, V_IN), (V_OUT, N_IN)):
        coarse_db = channel.decibel(coarse[:, port[0], port[1]])
        fine_db = channel.decibel(fine[:, port[0], port[1]])
        assert np.all(np.abs(coarse_db - fine_db) < 0.05)
        turn = np.angle(coarse[:, port[0], port[1]] / fine[:, port[0], port[1]], deg=True)
        assert np.all(np.abs(turn) < 1.0)
    section_ps = channel.characteristic(line)[1] * line.section_mm
    assert section_ps < 0.1 * RISE * 1e12


def test_near_and_far_blocks_are_reciprocal():
    s = channel.s_parameters([1e9, 6e9, 20e9])
    assert np.allclose(s, np.transpose(s, (0, 2, 1)), atol=1e-12)
    assert np.all(np.abs(np.linalg.eigvals(np.conj(np.transpose(s, (0, 2, 1))) @ s)) <= 1 + 1e-9)


# ----------------------------------------------------------------------------
# Garbled parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"length_mm": -4.0},
    {"length_mm": 0.0},
    {"capacitance": float("nan")},
    {"inductance": "0.17n"},
    {"inductance": None},
    {"resistance_skin": -1.0},
    {"sections": 0},
    {"sections": 2.5},
    {"coupling_c": 0.6},
    {"coupling_l": 0.9, "coupling_l_outer": 0.0},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(ValueError):
        dataclasses.replace(channel.LINE, **change)


def test_writer_needs_its_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.write_spice(tmp_path / "missing")


# ----------------------------------------------------------------------------
# Committed netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, coupled, ports", [
    ("channel3", True, "n_in v_in p_in n_out v_out p_out"),
    ("channel1", False, "in out"),
])
def test_committed_netlist_is_generated(name, coupled, ports):
    text = (channel.ROOT / "spice" / f"{name}.sp").read_text()
    assert text == channel.netlist(coupled=coupled), "regenerate with python3 -m nairn.channel --write spice"
    assert text.splitlines()[1].startswith(f"* {name}.sp : ")
    assert "Generated by nairn/channel.py; do not edit by hand" in text
    assert f".subckt {name} {ports}\n" in text
    assert "res_scale" not in text and "cap_scale" not in text


# ----------------------------------------------------------------------------
# Netlists in ngspice
# ----------------------------------------------------------------------------
def test_ac_of_netlists_matches_model(tmp_path):
    body = COUPLED_BENCH.format(source="dc 0 ac 1") + """
Vx sx 0 dc 0 ac 1
Rsx sx ax 50
Xx ax bx channel1
Rbx bx 0 50
"""
    probes = {
        "bare":       ("bx",   None),
        "through":    ("bv",   (V_OUT, V_IN)),
        "fext_left":  ("bn",   (V_OUT, N_IN)),
        "fext_right": ("bp",   (V_OUT, P_IN)),
        "next_left":  ("avn",  (V_IN, N_IN)),
    }
    lines = ["ac lin 1 6e9 6e9"]
    for name, (node, _) in probes.items():
        lines += [f"let {name}_db = db(2*v({node}))", f"let {name}_ph = ph(2*v({node}))",
                  f"print {name}_db {name}_ph"]
    values = run_ngspice(tmp_path, "channel_ac", body, "\n".join(lines))

    s = s6()
    bare = channel.s_parameters(FIT_HZ, lines=1)[0][1, 0]
    for name, (node, port) in probes.items():
        model = bare if port is None else s[port]
        assert values[f"{name}_db"] == pytest.approx(db(model), abs=0.1), name
        turn = np.angle(np.exp(1j * (values[f"{name}_ph"] - np.angle(model))), deg=True)
        assert abs(turn) < 2.0, name
    assert values["bare_db"] == pytest.approx(-2.5, abs=0.1)
    assert values["fext_left_db"] == pytest.approx(-25.0, abs=0.5)
    assert values["fext_right_db"] == pytest.approx(-25.0, abs=0.5)


def test_pulse_response_matches_inverse_fft(tmp_path):
    fall = START + UI
    pwl = f"pwl(0 0 {START} 0 {START + RISE} 1 {fall} 1 {fall + RISE} 0)"
    control = f"tran {STEP} {RECORD} 0 {STEP}\nwrdata pulse.dat v(bv) v(bn) v(bp)"
    run_ngspice(tmp_path, "channel_pulse", COUPLED_BENCH.format(source=pwl), control)
    wave = spice.read_wave(tmp_path / "pulse.dat")

    time, model = channel.pulse_response(width=UI, rise=RISE, start=START, step=STEP, duration=4e-9)
    through = np.interp(wave["time"], time, model[:, 1, 1])
    peak = np.max(np.abs(through))
    assert peak == pytest.approx(0.42, rel=0.1)

    cases = {"v(bv)": model[:, 1, 1], "v(bn)": model[:, 1, 0], "v(bp)": model[:, 1, 2]}
    for vector, expected in cases.items():
        want = np.interp(wave["time"], time, expected)
        got = wave[vector]
        scale = np.max(np.abs(want))
        assert got[np.argmax(np.abs(got))] == pytest.approx(want[np.argmax(np.abs(want))], rel=0.03), vector
        assert np.sqrt(np.mean((got - want) ** 2)) < 0.02 * scale, vector
        assert abs(wave["time"][np.argmax(np.abs(got))] - wave["time"][np.argmax(np.abs(want))]) < 2e-12

    # A crosstalk pulse is a small fraction of the through pulse
    crosstalk = np.max(np.abs(wave["v(bn)"]))
    assert 0.03 * peak < crosstalk < 0.15 * peak
