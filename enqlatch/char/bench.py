"""bench-char: our characterizer against lctime (librecell) on the same extracted netlist and corner.

lctime is installed only for this, into build/bench/venv (Python 3.12, PyPI `lctime`); it is
not a project dependency.  Both run the same 7x7 grid on build/pex/<cell>.spice at typ
(mos_tt, 1.20 V, 25 C); the report gives the wall-time ratio and the largest delay difference.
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

VENV = os.path.join(BUILD, "bench", "venv")


def _python312():
    try:
        root = subprocess.run(["pyenv", "root"], capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        root = os.path.expanduser("~/.pyenv")
    for p in (os.path.join(root, "versions", "3.12.1", "bin", "python"), shutil.which("python3.12")):
        if p and os.path.exists(p):
            return p
    return sys.executable


def ensure_lctime(cell):
    exe = os.path.join(VENV, "bin", "lctime")
    if os.path.exists(exe):
        return exe
    os.makedirs(os.path.dirname(VENV), exist_ok=True)
    subprocess.run([_python312(), "-m", "venv", VENV], check=True)
    r = subprocess.run([os.path.join(VENV, "bin", "pip"), "install", "--quiet", "lctime"],
                       capture_output=True, text=True)
    if r.returncode or not os.path.exists(exe):
        msg = (r.stderr or r.stdout).strip().splitlines()
        raise CellError(cell, "bench-char", "lctime could not be installed from PyPI into "
                        f"{VENV}: {msg[-1] if msg else 'no lctime executable'}")
    return exe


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

    lctime = ensure_lctime(name)
    # lctime takes the cell's pins and function from a template Liberty (ours, tables ignored)
    # and SPICE includes; the kit's models need the OSDI .spiceinit beside the run.
    models = os.path.join(work, "models.sp")
    with open(models, "w") as f:
        f.write(f".lib cornerMOSlv.lib {corner.model}\n")
    shutil.copy(SPICEINIT, os.path.join(work, ".spiceinit"))
    out_lib = os.path.join(work, "lctime.lib")
    cmd = [lctime, "--liberty", ours_lib, "--include", models,
           "--spice", os.path.abspath(os.path.join(BUILD, "pex", f"{name}.spice")),
           "--cell", name, "--output", out_lib,
           "--slew-times", *[f"{s}e-9" for s in SLEWS],
           "--output-loads", *[f"{c}e-12" for c in LOADS],
           "--temperature", f"{corner.temp:g}", "--supply-voltage", f"{corner.vdd}"]
    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.time()
    r = subprocess.run(cmd, cwd=work, capture_output=True, text=True, env=env)
    t_lct = time.time() - t0
    if r.returncode or not os.path.exists(out_lib):
        raise CellError(name, "bench-char", f"lctime failed (rc {r.returncode}): "
                                            f"{(r.stderr or r.stdout).strip()[-500:]}")
    arc = arcs_of(cell)[0]
    a = timing_tables(parse(open(ours_lib).read()), name, arc.pin, arc.related)
    b = timing_tables(parse(open(out_lib).read()), name, arc.pin, arc.related)
    worst = (0.0, "")
    for t in ("cell_rise", "cell_fall"):
        for i, (ra, rb) in enumerate(zip(a[t][2], b[t][2])):
            for j, (x, y) in enumerate(zip(ra, rb)):
                if abs(x - y) > worst[0]:
                    worst = (abs(x - y), f"{t} slew {SLEWS[i]} ns load {LOADS[j]} pF: ours {x:.4f} lctime {y:.4f} ns")
    lines = [f"bench-char {name} typ: ours {t_ours:.1f} s, lctime {t_lct:.1f} s, "
             f"ratio lctime/ours {t_lct / t_ours:.1f}",
             f"largest delay difference {worst[0] * 1000:.1f} ps ({worst[1]})"]
    open(report, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0
