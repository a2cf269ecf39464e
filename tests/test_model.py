#------------------------------------------------------------------------------
# test_model.py  the model's parameter fits and instrument, known answers
#------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

import measure as m
import model
import model_params as mp
import spice

W0 = 2 * math.pi * 20e6
CORE = {"cxs": 5.37e-12, "cxg": 0.18e-12, "gxg": 3.6e-6, "cs0": 10.58e-12, "gs": 41e-6, "gm": 1.63e-3}


def core_impedances(e):
    """Z of the core two-port (XG, S) built from known elements, Cp and the pin on XG."""
    y = np.array([[1j * W0 * (e["cxs"] + e["cxg"] + mp.C_BENCH) + e["gxg"], -1j * W0 * e["cxs"]],
                  [-1j * W0 * e["cxs"] - e["gm"], 1j * W0 * (e["cxs"] + e["cs0"]) + e["gs"] + e["gm"]]])
    z = np.linalg.inv(y)
    return z[0, 0], z[1, 0], z[0, 1], z[1, 1]


def test_two_port_recovers_the_elements():
    got = mp.two_port(*core_impedances(CORE))
    for key in ("cxs", "cxg", "gxg", "cs0", "gs"):
        assert got[key] == pytest.approx(CORE[key], rel=1e-9), key
    assert got["gm_ac"] == pytest.approx(CORE["gm"], rel=1e-9)
    assert got["cxs_21"] == pytest.approx(CORE["cxs"], rel=1e-9)


def test_two_port_sees_a_swapped_port():
    zxx, zsx, zxs, zss = core_impedances(CORE)
    got = mp.two_port(zss, zxs, zsx, zxx)
    assert got["gm_ac"] != pytest.approx(CORE["gm"], rel=0.1)


def ekv_point(is1, n1, vt1, ut, vgs):
    v = (vgs - vt1) / (n1 * ut)
    f, fp = mp.ekv_shape(v)
    return is1 * f, vgs, is1 * fp / (n1 * ut)


def test_fit_ekv_recovers_a_known_device():
    ut = 0.025852
    points = [ekv_point(68e-6, 1.33, 0.623, ut, vgs) for vgs in (0.68, 0.78)]
    is1, n1, vt1 = mp.fit_ekv(ut, points)
    assert is1 == pytest.approx(68e-6, rel=1e-4)
    assert n1 == pytest.approx(1.33, rel=1e-4)
    assert vt1 == pytest.approx(0.623, abs=1e-5)


def test_fit_ekv_hot_near_the_weak_inversion_bound():
    # at 125 C, 2.5 UT gm/id of both currents passes 1: the search must stop below it
    ut = 0.034306
    points = [ekv_point(40e-6, 1.25, 0.52, ut, vgs) for vgs in (0.59, 0.62)]
    assert min(2.5 * ut * g / i for i, _, g in points) > 1
    is1, n1, vt1 = mp.fit_ekv(ut, points)
    assert n1 == pytest.approx(1.25, rel=1e-4)
    assert is1 == pytest.approx(40e-6, rel=1e-4)


def test_fit_ekv_refuses_an_impossible_device():
    ut = 0.025852
    i_a, v_a, g_a = ekv_point(68e-6, 1.33, 0.623, ut, 0.68)
    # gm/id above the weak-inversion bound 1/(n UT) for any n from 1 to 2.5
    with pytest.raises(m.MeasureError):
        mp.fit_ekv(ut, [(i_a, v_a, 2 / ut * i_a), ekv_point(68e-6, 1.33, 0.623, ut, 0.78)])


def test_high_pass_fit():
    alpha, tau = 0.78, 138e-9

    def mag(f):
        x = 2 * math.pi * f * tau
        return alpha * x / math.sqrt(1 + x * x)
    got = mp.high_pass_fit(mag(1e6), mag(20e6), 1e6, 20e6)
    assert got[0] == pytest.approx(alpha, rel=1e-6)
    assert got[1] == pytest.approx(tau, rel=1e-6)
    with pytest.raises(m.MeasureError):
        mp.high_pass_fit(mag(20e6), mag(1e6), 1e6, 20e6)


def test_threshold_amplitude():
    par = {"keff": 8.0, "ith": 0.5e-6, "itail": 1.0e-6, "nut": 0.045, "alpha": 0.75}
    a = model.threshold_amplitude(par)
    x = a * par["alpha"] / par["nut"]
    assert np.i0(x) == pytest.approx(8.0, rel=1e-6)
    assert 3.5 < x < 3.7
    par["ith"] = 1.0e-6
    with pytest.raises(m.MeasureError):
        model.threshold_amplitude(par)


def test_values_parses_and_refuses():
    text = "Doing analysis\ni_m1_n = 9.56642E-05\nvgs_n = 0.679499\nempty = \n"
    got = spice.values(text, ["i_m1_n", "vgs_n"])
    assert got == {"i_m1_n": 9.56642e-05, "vgs_n": 0.679499}
    with pytest.raises(m.MeasureError):
        spice.values(text, ["empty"])
    with pytest.raises(m.MeasureError):
        spice.values(text, ["missing"])


# The envelope instrument (benches/envelope.spice) in ngspice: a sine whose amplitude
# steps from 0.1 to 0.2 V on a 1.1 V level; the envelope must read each within 0.5 %
# once settled, and its first quarter microsecond must lag the step.
ENVELOPE_DECK = """* envelope instrument against a known sine
.include {root}/benches/envelope.spice
BSIG xg 0 V = 1.1 + (0.1 + 0.1 * u(time - 5e-6)) * sin(6.283185307 * 20e6 * time)
XENV xg env envelope
.tran 1n 10u 0 1n
.control
run
meas tran a1 avg v(env) from=4u to=5u
meas tran a2 avg v(env) from=9u to=10u
meas tran a_lag avg v(env) from=5u to=5.05u
.endc
.end
"""


def test_envelope_instrument(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the instrument cannot run")
    (tmp_path / "env.sp").write_text(ENVELOPE_DECK.format(root=model.ROOT))
    done = subprocess.run(["ngspice", "-b", "env.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    got = {k: float(v) for k, v in re.findall(r"^(a1|a2|a_lag)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M)}
    assert len(got) == 3, done.stdout[-2000:]
    assert got["a1"] == pytest.approx(0.1, rel=5e-3)
    assert got["a2"] == pytest.approx(0.2, rel=5e-3)
    assert got["a_lag"] < 0.11
