#------------------------------------------------------------------------------
# kit.py  location of the process kit, with a clear stop when missing
#------------------------------------------------------------------------------

import os
import sys
from pathlib import Path


def models_lib():
    """Path of the kit's combined ngspice model library; exits with a message if absent."""
    root = os.environ.get("PDK_ROOT", "")
    kit = os.environ.get("PDK", "sky130A") or "sky130A"
    if not root:
        sys.exit("error: PDK_ROOT is not set; point it at the folder that holds the kit " + kit)
    lib = Path(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not Path(root, kit).is_dir():
        sys.exit(f"error: kit {kit} not found under PDK_ROOT={root}")
    if not lib.is_file():
        sys.exit(f"error: kit {kit} has no ngspice models at {lib}")
    return lib


def spiceinit(folder):
    """Write the .spiceinit that every project run uses: one thread, the kit's parser mode."""
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
