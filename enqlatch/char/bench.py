"""bench-char: our characterizer against a second characterizer on the same extracted netlist
and corner (typ), for BENCH_CELL: wall-time ratio and the largest delay difference.

The brief named lctime (librecell); PyPI refused it (403) on this machine, and it is not asked
for again in any form.  The nearest characterizer PyPI serves is `charlib`; it is installed once,
only into build/bench/charlib-venv (never the project venv), and tried as it comes.  When it cannot
be installed or run, bench-char says exactly what happened and fails.
"""
import os
import shutil
import subprocess
import sys
import time

from .. import CellError
from ..cells import get
from . import BUILD, CORNERS
from .liberty import parse, timing_tables, write
from .logic import arcs_of
from .measure import LOADS, SLEWS, characterize
from .spice import SPICEINIT

VENV = os.path.join(BUILD, "bench", "charlib-venv")
LCTIME_REFUSED = "lctime: PyPI answered 403 (refused); not asked for again"


def ensure_charlib(cell):
    """charlib from PyPI into its own venv (one attempt; the log stays in build/bench/)."""
    py = os.path.join(VENV, "bin", "python")
    log = os.path.join(BUILD, "bench", "charlib-install.log")
    if not os.path.exists(os.path.join(VENV, "bin", "charlib")):
        os.makedirs(os.path.dirname(VENV), exist_ok=True)
        subprocess.run(["python3", "-m", "venv", VENV], check=True)
        with open(log, "w") as f:
            r = subprocess.run([os.path.join(VENV, "bin", "pip"), "install", "--disable-pip-version-check",
                                "charlib"], stdout=f, stderr=subprocess.STDOUT)
        if r.returncode:
            tail = open(log).read().strip().splitlines()[-1:]
            raise CellError(cell, "bench-char", f"{LCTIME_REFUSED}; charlib could not be installed from "
                                                f"PyPI into {VENV}: {tail[0] if tail else 'no output'} (log {log})")
    # does it import (its command line imports the simulator bridge)?
    r = subprocess.run([py, "-c", "import charlib.characterizer.run"], capture_output=True, text=True)
    if r.returncode:
        last = (r.stderr or r.stdout).strip().splitlines()[-1]
        ver = subprocess.run([py, "-c", "import importlib.metadata as m; print(m.version('charlib'))"],
                             capture_output=True, text=True).stdout.strip()
        raise CellError(cell, "bench-char",
                        f"{LCTIME_REFUSED}; charlib {ver} installed from PyPI into {VENV} but does not run: "
                        f"'{last}' (charlib's characterizer imports PySpice, which charlib does not declare "
                        f"as a dependency, so pip did not install it; no further package was installed: "
                        f"the brief allows charlib only). No wall-time ratio or delay difference was measured.")
    return os.path.join(VENV, "bin", "charlib")


def bench(name, report):
    cell = get(name)
    if not arcs_of(cell):
        raise CellError(name, "bench-char", "needs a cell with a timing arc")
    corner = CORNERS["typ"]
    work = os.path.join(BUILD, "bench", name)
    os.makedirs(work, exist_ok=True)

    t0 = time.time()
    ours, _ = characterize(name, "typ", workdir=os.path.join(work, "ours"))
    t_ours = time.time() - t0
    ours_lib = os.path.join(work, "ours.lib")
    write("typ", [ours], ours_lib)
    print(f"bench-char {name} typ: ours {t_ours:.1f} s for {len(SLEWS)}x{len(LOADS)} points, one ngspice run",
          flush=True)

    ensure_charlib(name)
    # Reached only if charlib imports; driving it needs a charlib YAML cell description and
    # its ngspice-shared backend, not written yet: say so rather than guess a number.
    raise CellError(name, "bench-char", "charlib imports, but the bench driver for it is not written "
                                        "yet: no comparison measured")
