#------------------------------------------------------------------------------
# spice.py  ngspice runs of the command benches
#------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import measure as m
from kit import spiceinit


def run(folder, name, text):
    """Write folder/NAME.sp, run it in ngspice with one thread and return its output.

    The log goes to folder/NAME.log. An exit code other than 0, or a line that starts
    with error or fatal, raises MeasureError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal"))]
    m.ensure(done.returncode == 0 and not errors, f"ngspice failed on {folder}/{name}.sp: {errors[:2]}")
    return done.stdout


def values(text, names):
    """The numbers printed as `name = number` in an ngspice output, for each of names.

    A name printed twice takes its last value; a name not printed raises MeasureError.
    """
    found = {}
    for key, number in re.findall(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[key.lower()] = number
    out = {}
    for name in names:
        m.ensure(name.lower() in found, f"ngspice printed no value of {name}")
        try:
            out[name] = float(found[name.lower()])
        except ValueError:
            raise m.MeasureError(f"{name} = {found[name.lower()]} is not a number") from None
    return out
