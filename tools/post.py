#!/usr/bin/env python3
"""Post scripts of the santos benches: read what a deck wrote with wrdata in its run
folder ($SIGNOFF_DIR, or the folder given) and print its figures as `name = number`.

    python3 tools/post.py BENCH [FOLDER]

Every figure comes from tools/measure.py; a missing file or a measure that can't be
taken exits non-zero with its message (never a zero figure).
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402

F0 = 20e6


def negres(folder):
    data = m.read_wrdata(folder / "negres.txt", ["xgn", "xgf"])
    f = data["frequency"]
    one = np.ones_like(f)
    m.figure("rneg_normal_ohm", m.rneg_from_ac(f, data["xgn"], one, F0))
    m.figure("rneg_fast_ohm", m.rneg_from_ac(f, data["xgf"], one, F0))
    m.figure("xg_reactance_normal_ohm", m.reactance(f, data["xgn"], one, F0))


def gated_output(t, clk_out, vdd, period):
    """Print CLK_OUT's gated cycles and runts, and its duty from the first gated cycle:
    duty_pct is the cycle farthest from 50 %. Returns CLK_OUT's rising and falling edges."""
    cycles, runts = m.gated_cycles(t, clk_out, vdd, period)
    m.figure("gated_cycles", cycles)
    m.figure("runts", runts)
    up, down = m.edges(t, clk_out, vdd / 2)
    m.ensure(len(up) >= 2, "CLK_OUT never ran")
    worst, mean, _ = m.duty(t, clk_out, vdd, t_from=up[0])
    m.figure("duty_pct", worst)
    m.figure("duty_mean_pct", mean)
    return up, down


def run(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(folder / "run.txt", ["xg", "clk_raw", "clk_out", "ready", "en", "ena", "wake"])
    t = d["time"]
    up_raw, _ = m.edges(t, d["clk_raw"], vdd / 2)
    m.ensure(len(up_raw) > 10, f"CLK_RAW made {len(up_raw)} rising edges")
    period = float(np.median(np.diff(up_raw)))
    t_wake = m.edges(t, d["wake"], vdd / 2)[0]
    t_ready = m.edges(t, d["ready"], vdd / 2)[0]
    m.ensure(len(t_wake) >= 1, "WAKE never rose")
    m.ensure(len(t_ready) >= 1, "READY never rose")
    m.figure("t_ready_us", t_ready[0] * 1e6)
    m.figure("edges_to_ready", np.count_nonzero((up_raw > t_wake[0]) & (up_raw < t_ready[0])))
    up_out, down_out = gated_output(t, d["clk_out"], vdd, period)
    # R8: EN falls just after a CLK_RAW rising edge; the last pulse must be whole (a runt
    # above makes gated_cycles 0) and the analog enable must follow within the EN delay.
    t_en = m.edges(t, d["en"], vdd / 2)[1]
    t_ena = m.edges(t, d["ena"], vdd / 2)[1]
    m.ensure(len(t_en) >= 1 and len(t_ena) >= 1, "EN or the analog enable never fell")
    m.figure("en_off_ns", (t_ena[0] - t_en[0]) * 1e9)
    m.figure("last_pulse_ns", (down_out[-1] - up_out[-1]) * 1e9)
    m.figure("period_ns", period * 1e9)
    t_env, vpp = m.envelope(t, d["xg"], F0)
    m.figure("xg_vpp_start", vpp[0])
    m.figure("xg_vpp_end", vpp[t_env < t_en[0]][-1])


def settle_time(t, v, t0, band):
    """Time after t0 from which v stays within band of its final value (the mean of its
    last microsecond), v first smoothed over one 20 MHz period."""
    v = m.running_mean(t, v, 1.0 / F0)
    final = float(np.mean(v[t >= t[-1] - 1e-6]))
    outside = np.flatnonzero(np.abs(v - final) > band)
    m.ensure(len(outside) == 0 or t[outside[-1]] < t[-1] - 2e-6,
             f"still outside +-{band:g} of {final:g} within the last 2 us of the run")
    return max(0.0, (t[outside[-1]] if len(outside) else t[0]) - t0)


def wake(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(folder / "wake.txt", ["xg", "en", "wake", "iref", "bufin"])
    t = d["time"]
    t_en = m.edges(t, d["en"], vdd / 2)[0]
    m.ensure(len(t_en) == 1, "EN did not rise once")
    m.figure("bias_settle_us", 1e6 * settle_time(t, d["iref"], t_en[0], 1e-3))
    m.figure("buf_settle_us", 1e6 * settle_time(t, d["bufin"], t_en[0], 5e-3))
    t_wake = m.edges(t, d["wake"], vdd / 2)[0]
    m.ensure(len(t_wake) >= 1, "WAKE never rose")
    m.figure("wake_us", 1e6 * (t_wake[0] - t_en[0]))
    # R11: the swing that the enable step leaves on XG, once XG's DC has settled (last 5 us).
    t_env, vpp = m.envelope(t, d["xg"], F0)
    m.figure("kick_mvpp", 1e3 * float(np.mean(vpp[t_env >= t[-1] - 5e-6])))


def dead(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(folder / "dead.txt", ["xg", "clk_raw", "clk_out", "ready", "wake"])
    t = d["time"]
    m.ensure(len(m.edges(t, d["wake"], vdd / 2)[0]) >= 1, "WAKE never rose, so the sequencer was never released")
    for name in ("clk_raw", "clk_out", "ready"):
        m.figure(f"{name}_edges", sum(len(e) for e in m.edges(t, d[name], vdd / 2)))


def reg_detect(folder):
    rows = [line.split()[1:] for line in (folder / "run.log").read_text().splitlines() if line.startswith("detect ")]
    m.ensure(len(rows) >= 4, f"run.log holds {len(rows)} detect lines, need 4")
    step, i5, idet, ith, itail = np.array(rows, float).T
    vpp = []
    for k in step.astype(int):
        d = m.read_wrdata(folder / f"detect{k}", ["xg"])
        t_env, env = m.envelope(d["time"], d["xg"], F0)
        vpp.append(float(np.mean(env[t_env >= 3e-6])))
    vpp = np.array(vpp)
    level, tail = float(ith[-1]), float(np.mean(np.abs(itail)))
    m.figure("r", level / tail)
    above = np.flatnonzero(i5 >= level)
    m.ensure(len(above) > 0 and above[0] > 0, f"mean I5 never crosses ITH = {level:g} uA in the sweep")
    k = above[0]
    w = (np.log(level) - np.log(i5[k - 1])) / (np.log(i5[k]) - np.log(i5[k - 1]))
    m.figure("threshold_vpp", float(np.exp(np.log(vpp[k - 1]) + w * (np.log(vpp[k]) - np.log(vpp[k - 1])))))
    m.figure("detect_slope", float((np.log(i5[k]) - np.log(i5[k - 1])) / (np.log(vpp[k]) - np.log(vpp[k - 1]))))
    for v, i in zip(vpp, i5):
        print(f"detector: XG {v:.4f} Vpp, mean I5 {i:.4f} uA")


def reenable(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(folder / "reenable.txt", ["xg", "clk_raw", "clk_out", "ready", "en", "wake"])
    t = d["time"]
    t_en = m.edges(t, d["en"], vdd / 2)[0]
    t_ready = m.edges(t, d["ready"], vdd / 2)[0]
    m.ensure(len(t_en) == 1 and len(t_ready) >= 1, "EN did not rise once, or READY never rose")
    up_raw, _ = m.edges(t, d["clk_raw"], vdd / 2)
    period = float(np.median(np.diff(up_raw[up_raw > t_ready[0]])))
    up_out, _ = gated_output(t, d["clk_out"], vdd, period)
    m.figure("t_ready_us", 1e6 * (t_ready[0] - t_en[0]))
    m.figure("clk_raw_edges_before_wake", int(np.count_nonzero(up_raw < m.edges(t, d["wake"], vdd / 2)[0][0])))
    t_env, vpp = m.envelope(t, d["xg"], F0)
    m.figure("xg_vpp_at_enable", float(np.interp(t_en[0], t_env, vpp)))
    m.figure("xg_vpp_at_gate", float(np.interp(up_out[0], t_env, vpp)))


# ---- santos_buf alone (benches/buf_qual.sp, benches/buf_duty.sp) ----
BUF_PERIOD = 1.0 / F0


def crossings(t, v, vdd):
    """Crossings of 10, 50 and 90 % of vdd, all counted."""
    return sum(len(e) for level in (0.1, 0.5, 0.9) for e in m.edges(t, v, level * vdd))


def swing_before(t, xg, t_at):
    """XG's peak-to-peak swing over the period before t_at."""
    sel = (t >= t_at - BUF_PERIOD) & (t <= t_at)
    m.ensure(np.count_nonzero(sel) >= 10, f"too few samples of XG before {t_at:g} s")
    return float(np.ptp(xg[sel]))


def steady(path, vdd):
    """A steady-swing run of santos_buf: XG's swing over the last microsecond, CLK_RAW's
    runts, and its duty over the cycles from 5 us (the cycle farthest from 50 %, and the
    mean; at least 40 cycles). Returns (vpp, runts, worst, mean)."""
    d = m.read_wrdata(path, ["clk_raw", "xg"])
    t, clk = d["time"], d["clk_raw"]
    runts = m.gated_cycles(t, clk, vdd, BUF_PERIOD)[1]
    worst, mean, cycles = m.duty(t, clk, vdd, t_from=5e-6)
    m.ensure(len(cycles) >= 40, f"{path.name}: {len(cycles)} whole cycles from 5 us, need 40")
    return float(np.ptp(d["xg"][t >= t[-1] - 1e-6])), runts, worst, mean


def buf_qual(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    wake = m.read_wrdata(folder / "wake.txt", ["clk_raw", "xg", "a"])
    m.figure("settle_us", 1e6 * settle_time(wake["time"], wake["a"], 0.1e-6, 5e-3))
    wake_edges = crossings(wake["time"], wake["clk_raw"], vdd)
    m.figure("wake_edges", wake_edges)

    ramp = m.read_wrdata(folder / "ramp.txt", ["clk_raw", "xg", "idd"])
    t = ramp["time"]
    up, _ = m.edges(t, ramp["clk_raw"], vdd / 2)
    m.ensure(len(up) >= 2, "CLK_RAW did not toggle in the ramp run")
    qual = swing_before(t, ramp["xg"], up[0])
    m.figure("qual_vpp", qual)
    m.figure("qual_t_us", 1e6 * up[0])
    m.figure("runts", m.gated_cycles(t, ramp["clk_raw"], vdd, BUF_PERIOD)[1])
    sel = t >= 23e-6
    m.figure("idd_ua", -1e6 * float(np.trapezoid(ramp["idd"][sel], t[sel]) / np.ptp(t[sel])))

    below = m.read_wrdata(folder / "below.txt", ["clk_raw", "xg"])
    tb = below["time"]
    m.figure("below_vpp", float(np.ptp(below["xg"][tb >= tb[-1] - 1e-6])))
    m.figure("edges_below", wake_edges + crossings(tb, below["clk_raw"], vdd))

    vpp, runts, worst, mean = steady(folder / "q11.txt", vdd)
    m.figure("q11_vpp", vpp)
    m.figure("runts_q11", runts)
    m.figure("duty_qual_pct", worst)
    m.figure("duty_qual_mean_pct", mean)


def buf_duty(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    runts_duty = 0
    for sw in (200, 300, 400, 550, 800):
        vpp, runts, worst, mean = steady(folder / f"duty{sw}", vdd)
        runts_duty += runts
        m.figure(f"vpp_{sw}", vpp)
        m.figure(f"duty_pct_{sw}", worst)
        m.figure(f"duty_mean_pct_{sw}", mean)
    m.figure("runts_duty", runts_duty)

    d = m.read_wrdata(folder / "slow.txt", ["clk_raw", "xg"])
    t = d["time"]
    m.figure("runts_slow", m.gated_cycles(t, d["clk_raw"], vdd, BUF_PERIOD)[1])
    up, _ = m.edges(t, d["clk_raw"], vdd / 2)
    m.ensure(len(up) >= 2, "CLK_RAW did not toggle in the slow ramp")
    m.figure("slow_first_vpp", swing_before(t, d["xg"], up[0]))
    long = np.flatnonzero(np.diff(up) > 1.5 * BUF_PERIOD)
    m.figure("slow_long", len(long))
    m.figure("slow_last_long_vpp", swing_before(t, d["xg"], up[long[-1]]) if len(long) else 0.0)


BENCHES = {"negres": negres, "reenable": reenable, "run": run, "wake": wake, "dead": dead,
           "reg_detect": reg_detect, "buf_qual": buf_qual, "buf_duty": buf_duty}


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    m.main(lambda: BENCHES[sys.argv[1]](folder))


if __name__ == "__main__":
    main()
