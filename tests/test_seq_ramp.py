#------------------------------------------------------------------------------
# test_seq_ramp.py  post script of the seq_ramp bench on known waveforms
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
F = 20e6
T_WAKE = 0.5e-6
T_QUAL = 1.0e-6 + 5e-9   # first CLK_RAW rise: a rising zero of XG's sine
A_QUAL = 0.1 * np.exp(T_QUAL / 40e-6)


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "tools/post.py"), "seq_ramp", str(folder)],
                          capture_output=True, text=True, env={"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def figures(out):
    assert out.returncode == 0, out.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.splitlines())}


def step(t, t_at):
    """0 to 1 through a 0.2 ns linear edge starting at t_at."""
    return np.clip((t - t_at) / 0.2e-9, 0.0, 1.0)


def write(folder, ready_edge=258, gate_phase=30e-9, dip=None, tau=40e-6, t_stop=16e-6):
    """XG: a sine whose swing grows as 0.1 Vpp x exp(t/tau), times dip[2] from dip[0] to
    dip[1]; CLK_RAW: a 50 % square on XG's phase from T_QUAL; READY 0.5 ns after the
    ready_edge-th CLK_RAW rise after WAKE; CLK_OUT opens gate_phase after READY."""
    t = np.arange(0.0, t_stop, 0.25e-9)
    phase = np.sin(2 * np.pi * F * (t - 5e-9))
    amp = 0.1 * np.exp(t / tau)
    if dip:
        amp = np.where((t >= dip[0]) & (t < dip[1]), dip[2] * amp, amp)
    xg = 1.1 + 0.5 * amp * phase
    clk = VDD * np.clip(0.5 + 20 * phase, 0.0, 1.0) * step(t, T_QUAL - 1e-9)
    wake = VDD * step(t, T_WAKE)
    t_ready = T_QUAL + (ready_edge - 1) / F + 0.5e-9
    ready = VDD * step(t, t_ready)
    clk_out = clk * step(t, t_ready + gate_phase)
    np.savetxt(folder / "seq_ramp.txt", np.column_stack([t, xg, t, clk, t, clk_out, t, ready, t, wake]), fmt="%.9e")
    return t_ready


def test_ready_on_258th_edge(tmp_path):
    t_ready = write(tmp_path)
    figs = figures(run(tmp_path))
    assert figs["ready_edge"] == 258
    assert figs["edges_below_qual"] == 0
    assert abs(figs["qual_vpp"] / A_QUAL - 1) < 2e-3
    assert abs(figs["ready_vpp"] / (0.1 * np.exp(t_ready / 40e-6)) - 1) < 2e-3
    assert abs(figs["qual_t_us"] - 1e6 * T_QUAL) < 1e-3
    assert abs(figs["qual_growth_pct"] - 0.125) < 0.005
    assert figs["clk_out_runts"] == 0
    assert figs["clk_raw_runts"] == 0
    assert figs["clk_raw_edges_before_wake"] == 0
    assert figs["clk_out_cycles"] >= 25


def test_counted_before_qualification(tmp_path):
    # READY on the 250th visible edge: 8 counts the sequencer took before the first edge
    write(tmp_path, ready_edge=250)
    assert figures(run(tmp_path))["ready_edge"] == 250


def test_wrong_edge_count(tmp_path):
    write(tmp_path, ready_edge=259)
    assert figures(run(tmp_path))["ready_edge"] == 259


def test_edges_below_qualification(tmp_path):
    # XG's swing falls to 80 % for 2 us (40 cycles) while CLK_RAW keeps toggling
    write(tmp_path, dip=(4e-6, 6e-6, 0.8))
    figs = figures(run(tmp_path))
    assert 38 <= figs["edges_below_qual"] <= 42
    assert figs["ready_edge"] == 258


def test_clk_out_runt(tmp_path):
    # the gate opens 10 ns into a high phase: a 15 ns first pulse
    write(tmp_path, gate_phase=10e-9)
    figs = figures(run(tmp_path))
    assert figs["clk_out_runts"] == 1
    assert figs["clk_out_cycles"] == 0


def test_first_edge_on_fast_ramp_fails(tmp_path):
    # XG grows 1.7 % a cycle up to the first edge, as on the ramp's fast part
    write(tmp_path, tau=2.99e-6)
    out = run(tmp_path)
    assert out.returncode != 0
    assert "fast part of the ramp" in out.stderr


def test_clk_out_never_runs_fails(tmp_path):
    write(tmp_path, gate_phase=1.0)
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    out = run(tmp_path)
    assert out.returncode != 0
    assert "no such file" in out.stderr
