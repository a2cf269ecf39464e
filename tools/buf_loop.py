#!/usr/bin/env python3
#------------------------------------------------------------------------------
# buf_loop.py  loop gain of santos_buf's linear stage
#------------------------------------------------------------------------------
# The loop is cut at the inverter's gates: in a copy of the cell's netlist, every
# device with its gate on A and its drain on B takes its gate from a new net A_G.
# A 0 V source joins A_G to A, so the operating point is the block's own; an ac
# voltage and then an ac current are injected there, and the return ratio comes
# from both runs (R. Tian et al., "Striving for small-signal stability", IEEE
# Circuits and Devices Magazine, 2001). Works on the schematic and on the
# extracted netlist, where A and B keep their names.

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure as m  # noqa: E402
import spice  # noqa: E402

F0 = 20e6

BODY = """
VDD    vdd   0  {vdd}
VEN    ena   0  {vdd}
* XG held at its bias through the crystal pin's source (1 kohm, 6 pF)
VXG    xg_s  0  1.1
RXG    xg_s  xg 1k
CXG    xg    0  6p
XDUT   vdd 0 xg ena clk_raw  santos_buf
CLD    clk_raw 0 15f
VT     xdut.a_g xdut.a  dc 0 ac 0
IT     0 xdut.a  dc 0 ac 0
.control
set num_threads=1
op
print v(xdut.a) v(xdut.b)
alter VT ac = 1
ac dec 40 1e5 1e10
alter VT ac = 0
alter IT ac = 1
ac dec 40 1e5 1e10
let vu = ac1.v(xdut.a)
let iu = ac1.vt#branch
let ii = vt#branch
wrdata loop.txt vu ii
.endc
.end
"""


def inverter_devices(line):
    """True for a transistor of the inverter: gate on A, drain or source on B."""
    word = line.split()
    return (len(word) > 5 and word[0][0] in "XxMm" and "fet" in line
            and word[2].lower() == "a" and "b" in (word[1].lower(), word[3].lower()))


def cut(cells, expected):
    """The santos_buf subcircuit with the inverter's gates moved from A to A_G.
    Extraction lists a device's drain and source in either order."""
    lines, inside, moved = [], False, 0
    for line in cells.splitlines():
        word = line.split()
        if word and word[0].lower() == ".subckt":
            inside = word[1] == "santos_buf"
        elif word and word[0].lower() == ".ends":
            inside = False
        elif inside and inverter_devices(line):
            word[2] = "A_G"
            line = " ".join(word)
            moved += 1
        lines.append(line)
    m.ensure(moved == expected,
             f"found {moved} inverter devices (gate A, drain or source B) in santos_buf, "
             f"{expected} in ip/santos_buf.spice")
    return "\n".join(lines) + "\n", moved


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    schematic = (ROOT / "ip" / "santos_buf.spice").read_text().splitlines()
    expected = sum(1 for line in schematic if inverter_devices(line))
    cells, moved = cut(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), expected)
    spice.run(folder, "loop", "* santos_buf linear stage, loop gain\n" + header + "\n" + cells + BODY.format(vdd=vdd))
    data = m.read_wrdata(folder / "loop.txt", ["vu", "ii"])
    f, vu, ii = data["frequency"], data["vu"], data["ii"]
    tv = -vu / (vu + 1)
    ti = -(1 + ii) / ii
    t = (tv * ti - 1) / (tv + ti + 2)
    mag = np.abs(t)
    above = np.flatnonzero(mag >= 1)
    m.ensure(len(above) > 0 and above[-1] < len(f) - 1, "the loop gain never crosses 1 in the sweep")
    k = above[-1]
    w = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fu = float(np.exp(np.log(f[k]) + w * (np.log(f[k + 1]) - np.log(f[k]))))
    phase = np.degrees(np.unwrap(np.angle(t)))
    ph_u = float(phase[k] + w * (phase[k + 1] - phase[k]))
    at_f0 = np.interp(np.log(F0), np.log(f), mag)
    m.figure("phase_margin_deg", 180.0 + ph_u)
    m.figure("unity_mhz", fu / 1e6)
    m.figure("loop_gain_20mhz_db", 20 * np.log10(at_f0))
    m.figure("loop_gain_peak_db", 20 * np.log10(mag.max()))
    print(f"inverter devices cut at the gate: {moved}")


if __name__ == "__main__":
    m.main(main)
