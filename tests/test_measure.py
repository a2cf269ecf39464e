#------------------------------------------------------------------------------
# test_measure.py  tests of tools/measure.py against closed forms
#------------------------------------------------------------------------------
# An analytic RLC with an ideal negative resistance (tests/cases/rlc_negres_*.sp), run in
# ngspice with no kit, and synthetic waveforms on non-uniform time grids like ngspice's.
# Each tolerance comes from the numerics of its case, as its comment says.

import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

import measure as m

CASES = Path(__file__).resolve().parent / "cases"


def deck_params(deck):
    """The .param values of a fixture deck (plain numbers), so the closed forms use the deck's own values."""
    lines = re.findall(r"^\.param(.*)$", (CASES / deck).read_text(), re.M)
    return {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", " ".join(lines))}


def run_ngspice(deck, folder):
    """Run a fixture deck in folder with one thread; fail (never skip) if ngspice is missing or fails."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the fixture cannot run")
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    start = time.perf_counter()
    run = subprocess.run([exe, "-b", deck], cwd=folder, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    assert run.returncode == 0, f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    print(f"ngspice {deck}: {seconds:.2f} s")
    return seconds


def grid(t_end, dt_min, dt_max, seed):
    """A non-uniform time grid from 0 to t_end with seeded random steps in [dt_min, dt_max]."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(dt_min, dt_max, int(2 * t_end / dt_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def clock(pulses, t_edge, t_end, vdd):
    """Corners of a piecewise-linear clock: pulses = [(rise time at vdd/2, high width at vdd/2, height)].

    Each edge is a ramp t_edge long centred on its vdd/2 crossing (for a pulse of
    reduced height, the ramp centre still sits at the pulse's half height).
    """
    corners = [(0.0, 0.0)]
    for t_rise, width, height in pulses:
        corners += [(t_rise - t_edge / 2, 0.0), (t_rise + t_edge / 2, height),
                    (t_rise + width - t_edge / 2, height), (t_rise + width + t_edge / 2, 0.0)]
    corners.append((t_end, 0.0))
    tc, vc = zip(*corners)
    return np.array(tc), np.array(vc)


# ---------------------------------------------------------------------------
# read_wrdata

def test_read_wrdata_real_pairs(tmp_path):
    f = tmp_path / "tran.txt"
    f.write_text(" 0.0 1.0 0.0 -1.0\n 1e-9 2.0 1e-9 -2.0\n 3e-9 3.5 3e-9 -3.5\n")
    d = m.read_wrdata(f, ["out", "neg"])
    assert list(d) == ["time", "out", "neg"]
    assert np.array_equal(d["time"], [0.0, 1e-9, 3e-9])
    assert np.array_equal(d["out"], [1.0, 2.0, 3.5])
    assert np.array_equal(d["neg"], [-1.0, -2.0, -3.5])


def test_read_wrdata_complex_with_header(tmp_path):
    f = tmp_path / "ac.txt"
    f.write_text(" frequency v(p) v(p) frequency i(vs) i(vs)\n"
                 " 1e6 -5e2 -1e3 1e6 1 0\n 2e6 -4e2 -2e3 2e6 0.5 0.5\n")
    d = m.read_wrdata(f, ["v", "i"])
    assert list(d) == ["frequency", "v", "i"]
    assert np.array_equal(d["v"], [-500 - 1000j, -400 - 2000j])
    assert np.array_equal(d["i"], [1 + 0j, 0.5 + 0.5j])


def test_read_wrdata_single_scale(tmp_path):
    f = tmp_path / "single.txt"
    f.write_text("0 1 2 3\n1 4 5 6\n")
    d = m.read_wrdata(f, ["a", "b", "c"], scale="vin")
    assert np.array_equal(d["vin"], [0, 1]) and np.array_equal(d["c"], [3, 6])


@pytest.mark.parametrize("text, why", [
    ("", "no data rows"),
    ("\n  \n", "no data rows"),
    ("0 1 0 2\n1 2 1\n", "different lengths"),
    ("0 1 0 2\n1 2 1 x\n", "not a row of numbers"),
    ("0 1 0 2 0 3 0 4 0 5\n", "do not fit"),
    ("0 1 0 2\n1 2 1.5 3\n", "scale of vector"),
    ("0 1 0 nan\n", "NaN"),
])
def test_read_wrdata_rejects(tmp_path, text, why):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    with pytest.raises(m.MeasureError, match=why):
        m.read_wrdata(f, ["a", "b"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(m.MeasureError, match="no such file"):
        m.read_wrdata(tmp_path / "absent.txt", ["a"])


# ---------------------------------------------------------------------------
# .ac: ideal negative resistor in series with a capacitor (ngspice)

def test_rneg_from_ac_rlc(tmp_path):
    p = deck_params("rlc_negres_ac.sp")
    run_ngspice("rlc_negres_ac.sp", tmp_path)
    d = m.read_wrdata(tmp_path / "rlc_negres_ac.txt", ["v", "i"])
    f0 = 20e6
    w = 2 * math.pi * f0
    # Closed form with the deck's DC-path resistor RDC across C1 (it moves Re(Z) by 1.3e-7 of RN).
    z = -p["rn"] + 1 / (1 / p["rdc"] + 1j * w * p["c1"])
    rneg = m.rneg_from_ac(d["frequency"], d["v"], d["i"], f0)
    # Re(Z) is flat in frequency, so interpolation adds nothing; wrdata's 9 digits add 1e-8.
    # The brief's 0.1 % stands.
    assert rneg == pytest.approx(-z.real, rel=1e-3)
    # Im(Z) ~ 1/f is interpolated linearly in ln f with step h = ln(10)/50: error <= h^2/8 = 2.7e-4.
    assert m.reactance(d["frequency"], d["v"], d["i"], f0) == pytest.approx(z.imag, rel=3e-4)


def test_rneg_from_ac_outside_grid():
    f = np.array([1e6, 1e7])
    with pytest.raises(m.MeasureError, match="outside"):
        m.rneg_from_ac(f, np.ones(2, complex), np.ones(2, complex), 20e6)


# ---------------------------------------------------------------------------
# Transient: motional arm with -RN, growth rate against sigma = (RN - RS) / (2 LS) (ngspice)

def test_growth_rate_rlc(tmp_path):
    p = deck_params("rlc_negres_tran.sp")
    run_ngspice("rlc_negres_tran.sp", tmp_path)
    d = m.read_wrdata(tmp_path / "rlc_negres_tran.txt", ["va"])
    t_env, vpp = m.envelope(d["time"], d["va"], 20e6)
    assert 900 <= len(t_env) <= 1100  # 50 us at 20 MHz: about 1000 cycles
    sigma = m.growth_rate(t_env, vpp, t_from=1e-6)
    closed = (p["rn"] - p["rs"]) / (2 * p["ls"])
    # The brief's 2 %; trapezoidal integration at h = T/200 biases sigma by (w h)^2/4 = 2.5e-4.
    assert sigma == pytest.approx(closed, rel=0.02)


# ---------------------------------------------------------------------------
# envelope and growth_rate on a synthetic growing sine

def test_envelope_growing_chirp():
    """Growing sine whose frequency drifts +-1 % about f0 and whose mean drifts, on a non-uniform grid.

    A mean taken over 1/f0 alone leaks a frequency offset df into the swing as df/f0 (1 % here);
    envelope() takes it again over each cycle's own period."""
    f0, sigma, t_end = 20e6, 1e5, 20e-6
    t = grid(t_end, 0.1e-9, 0.5e-9, seed=1)  # steps up to T/100
    phase = 2 * math.pi * f0 * (t + 0.01 * t_end / math.pi * np.sin(math.pi * t / t_end))
    v = 0.9 + 0.1 * t / t_end + 1e-3 * np.exp(sigma * t) * np.sin(phase)
    t_env, vpp = m.envelope(t, v, f0)
    assert len(t_env) == pytest.approx(400, abs=2)
    # Error of a cycle's swing, relative: the running mean integrates v as linear between samples,
    # which over one period is off by at most (w h)^2/12 * 2/pi = 2.1e-4 of A for steps h <= T/100
    # (w h = 0.063), and the swing takes the difference of two such errors: <= 2.1e-4 of the swing;
    # the parabola through the extreme sample adds about (w h)^4/8 = 2e-6. Tolerance 2.2e-4.
    assert vpp[200] == pytest.approx(2e-3 * math.exp(sigma * t_env[200]), rel=2.2e-4)
    # A least-squares slope over a span L with errors within eps moves by at most 3 eps / L; here
    # sigma L = 2, so sigma moves by at most 3 * 2.2e-4 / 2 = 3.3e-4 of itself (the in-cycle growth
    # factor cosh(sigma T/4) is the same for every cycle and leaves the slope). Tolerance 3.3e-4.
    assert m.growth_rate(t_env, vpp) == pytest.approx(sigma, rel=3.3e-4)


def test_envelope_repeated_time_points():
    """wrdata's 9 digits can print two time points alike; the envelope must not change."""
    t = grid(2e-6, 0.1e-9, 0.5e-9, seed=5)
    v = np.sin(2 * math.pi * 20e6 * t)
    k = np.arange(100, len(t) - 100, 37)
    t2, v2 = np.insert(t, k, t[k]), np.insert(v, k, v[k])
    ref, twice = m.envelope(t, v, 20e6), m.envelope(t2, v2, 20e6)
    assert np.allclose(ref[0], twice[0], rtol=0, atol=1e-18)  # the same sums, reordered: rounding only
    assert np.allclose(ref[1], twice[1], rtol=1e-12, atol=0)


def test_envelope_never_oscillates():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(m.MeasureError, match="no full cycle"):
        m.envelope(t, 0.5 + 0 * t, 20e6)


def test_growth_rate_too_few_points():
    with pytest.raises(m.MeasureError, match="need 3"):
        m.growth_rate([0, 1, 2, 3], [1, 2, 4, 8], t_from=2.5)


# ---------------------------------------------------------------------------
# t90: logistic amplitude law A = AF / (1 + exp(-sigma (t - T0))), closed form t90 = T0 + ln 9 / sigma

AF, SIGMA, T0 = 0.8, 2e5, 40e-6


def logistic(t):
    return AF / (1 + np.exp(-SIGMA * (t - T0)))


def test_t90_logistic_envelope():
    period = 50e-9
    t_env = np.arange(0, T0 + 30 / SIGMA, period)
    # Linear interpolation between points Delta apart: time error <= Delta^2/8 * |A''/A'| =
    # Delta^2 * sigma * |1 - 2p| / 8 = 5e-11 s at p = 0.9; the last 10 % lie at sigma (t - T0) > 27,
    # so the mean final swing is short of AF by < 1e-11: tolerance 1e-10 s.
    assert m.t90(t_env, logistic(t_env)) == pytest.approx(T0 + math.log(9) / SIGMA, abs=1e-10)
    # final given: 90 % of 0.5 is reached where the law crosses 0.45
    p = 0.45 / AF
    assert m.t90(t_env, logistic(t_env), final=0.5) == pytest.approx(
        T0 + math.log(p / (1 - p)) / SIGMA, abs=1e-10)


def test_t90_through_envelope():
    """A sine of logistic amplitude through envelope() then t90()."""
    f0 = 20e6
    t = grid(T0 + 30 / SIGMA, 0.05e-9, 0.25e-9, seed=2)  # steps up to T/200
    v = 0.6 + logistic(t) / 2 * np.sin(2 * math.pi * f0 * t)
    t_env, vpp = m.envelope(t, v, f0)
    # A relative swing error eps shifts t90 by eps / (d ln A / dt) = eps / (sigma (1 - p)), p = 0.9.
    # The running mean's error, (w h)^2/12 * 2/pi = 5.3e-5 of the swing for steps h <= T/200, enters
    # twice (in the swing near t90 and in the final swing): 2 * 5.3e-5 / 2e4 = 5.3e-9 s; interpolation
    # between cycles 5e-11 s; the swing of a cycle stands for 2 A(t_mid) to A'' (T/4)^2, i.e.
    # sigma |1 - 2p| T^2 / 16 = 2.5e-11 s. Tolerance 5.4e-9 s (a tenth of a period).
    assert m.t90(t_env, vpp) == pytest.approx(T0 + math.log(9) / SIGMA, abs=5.4e-9)


def test_t90_never_reached():
    t_env = np.linspace(0, 1e-6, 50)
    with pytest.raises(m.MeasureError, match="never reaches"):
        m.t90(t_env, np.full(50, 0.1), final=1.0)
    with pytest.raises(m.MeasureError, match="not positive"):
        m.t90(t_env, np.zeros(50))


# ---------------------------------------------------------------------------
# edges and duty: trapezoidal clocks on non-uniform grids

VDD, PERIOD, EDGE = 1.8, 50e-9, 2e-9


def test_edges_interpolates():
    t = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    v = np.array([0.0, 0.5, 1.5, 1.5, 0.0])
    rising, falling = m.edges(t, v, 0.9)
    assert rising == pytest.approx([1.8], abs=1e-12)
    assert falling == pytest.approx([4 + 3 * 0.6 / 1.5], abs=1e-12)
    assert len(m.edges(t, 0 * v, 0.9)[0]) == 0


def test_duty_known_duties():
    duties = [44, 52, 50, 50, 47, 55.5]  # % per cycle; worst is 44 (6 from 50)
    start = 20e-9
    pulses = [(start + k * PERIOD, d / 100 * PERIOD, VDD) for k, d in enumerate(duties + [50])]
    tc, vc = clock(pulses, EDGE, start + 8 * PERIOD, VDD)
    t = grid(tc[-1], 0.05e-9, 0.6e-9, seed=3)
    v = np.interp(t, tc, vc)
    worst, mean, cycles = m.duty(t, v, VDD)
    # Each vdd/2 crossing sits mid-ramp with 1 ns of ramp each side, more than the largest step
    # (0.6 ns), so both samples around it lie on the ramp and linear interpolation is exact;
    # only float rounding (1e-16 of 1e-6 s) remains: tolerance 1e-9 %.
    assert cycles == pytest.approx(duties, abs=1e-9)
    assert worst == pytest.approx(44, abs=1e-9)
    assert mean == pytest.approx(np.mean(duties), abs=1e-9)
    # from t_from on: the first rising edge at or after it starts the count
    _, _, later = m.duty(t, v, VDD, t_from=start + 2 * PERIOD)
    assert later == pytest.approx(duties[2:], abs=1e-9)


def test_duty_no_cycle():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(m.MeasureError, match="no full cycle"):
        m.duty(t, 0 * t, VDD)
    with pytest.raises(m.MeasureError, match="no full cycle"):  # a single edge
        m.duty(t, np.where(t > 0.5e-6, VDD, 0.0), VDD)


# ---------------------------------------------------------------------------
# gated_cycles

def gated(pulses, t_end=1.2e-6, seed=4):
    tc, vc = clock(pulses, EDGE, t_end, VDD)
    t = grid(t_end, 0.05e-9, 0.5e-9, seed=seed)
    return t, np.interp(t, tc, vc)


def burst(n, start=100e-9, width=PERIOD / 2, height=VDD):
    return [(start + k * PERIOD, width, height) for k in range(n)]


def test_gated_clean_burst():
    t, v = gated(burst(10))
    assert m.gated_cycles(t, v, VDD, PERIOD) == (10, 0)


def test_gated_narrow_runt_in_middle():
    pulses = burst(10)
    pulses[5] = (pulses[5][0], 0.2 * PERIOD, VDD)  # a 20 % wide pulse
    t, v = gated(pulses)
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 1)


def test_gated_low_runt_in_middle():
    pulses = burst(10)
    pulses[4] = (pulses[4][0], 0.2 * PERIOD, VDD)  # the high pulse narrows ...
    pulses[5] = (pulses[4][0] + 0.45 * PERIOD, PERIOD * 0.8, VDD)  # ... and the low gap is 25 %
    t, v = gated(pulses)
    count, runts = m.gated_cycles(t, v, VDD, PERIOD)
    assert count == 0 and runts == 2


def test_gated_short_swing_runt():
    pulses = burst(10)
    pulses[5] = (pulses[5][0], PERIOD / 2, 0.7 * VDD)  # full width, but reaches only 70 % of vdd
    t, v = gated(pulses)
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 1)


def test_gated_glitch_below_threshold():
    pulses = burst(10)
    pulses.append((800e-9, 10e-9, 0.4 * VDD))  # after the burst: a glitch to 40 %, never crossing vdd/2
    t, v = gated(pulses)
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 1)


def test_gated_never_starts():
    t, v = gated([])
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 0)


def test_gated_glitch_before_the_first_edge():
    """A glitch to 40 % while the clock still idles low is a runt, as is one with no clock after it."""
    t, v = gated([(60e-9, 10e-9, 0.4 * VDD)] + burst(10))
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 1)
    t, v = gated([(60e-9, 10e-9, 0.4 * VDD)])
    assert m.gated_cycles(t, v, VDD, PERIOD) == (0, 1)


def test_gated_idles_high():
    """A clock that idles high and starts with a falling edge: clean (ten low pulses, so nine
    high-then-low cycles), then with a dip to 60 % before the first edge."""
    t, v = gated(burst(10))
    assert m.gated_cycles(t, VDD - v, VDD, PERIOD) == (9, 0)
    t, v = gated([(60e-9, 10e-9, 0.4 * VDD)] + burst(10))
    assert m.gated_cycles(t, VDD - v, VDD, PERIOD) == (0, 1)


def test_gated_end_of_data_cuts_a_pulse():
    """A run that ends 5 ns into a high pulse: that pulse is neither a cycle nor a runt."""
    t, v = gated(burst(10), t_end=100e-9 + 9 * PERIOD + 5e-9)
    assert m.gated_cycles(t, v, VDD, PERIOD) == (9, 0)


# ---------------------------------------------------------------------------
# post-script helpers

def test_ensure_and_main(capsys):
    m.ensure(True, "unused")
    with pytest.raises(m.MeasureError, match="no swing"):
        m.ensure(False, "no swing")

    def body():
        m.figure("osc.vpp", 0.4)
        m.ensure(False, "run.txt: no data rows")

    with pytest.raises(SystemExit) as stop:
        m.main(body)
    assert stop.value.code == "error: run.txt: no data rows"  # exit status 1, message on stderr
    assert capsys.readouterr().out == "osc.vpp = 0.4\n"
    with pytest.raises(m.MeasureError, match="not a finite"):
        m.figure("osc.t90", float("nan"))
