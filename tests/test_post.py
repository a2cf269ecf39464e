#------------------------------------------------------------------------------
# test_post.py  post scripts of the block benches against known waveforms
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def run(folder, vdd="1.8"):
    return subprocess.run([sys.executable, str(ROOT / "tools/post.py"), "bias_start", str(folder)],
                          capture_output=True, text=True, env={"SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"})


def write(folder, t, en, iref, wake):
    rows = np.column_stack([t, en, t, iref, t, wake])
    np.savetxt(folder / "bias_start.txt", rows)


def test_settle(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    en = np.where(t > 1e-6, 1.8, 0.0)
    tau = 0.8e-6
    iref = np.where(t > 1e-6, 5e-6 * (1 - np.exp(-(t - 1e-6) / tau)), 0.0)
    wake = np.where(t > 16e-6, 1.8, 0.0)
    write(tmp_path, t, en, iref, wake)
    out = run(tmp_path)
    assert out.returncode == 0, out.stderr
    figs = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert abs(float(figs["start_us"]) - 0.8 * np.log(50)) < 0.05   # 3.13 us
    assert abs(float(figs["iref_ua"]) - 5.0) < 0.01
    assert abs(float(figs["wake_us"]) - 15.0) < 0.01


def test_never_started_fails(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    write(tmp_path, t, np.where(t > 1e-6, 1.8, 0.0), np.zeros_like(t), np.zeros_like(t))
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0
