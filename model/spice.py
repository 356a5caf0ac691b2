"""Running ngspice for the model: decks through signoff's header and netlist, and their output.

Every deck of the model starts with the corner's header ($SIGNOFF_HEADER: models, temperature,
vdd, corner_index), the cells' netlist ($SIGNOFF_NETLIST: colpair as signoff gives it, its
extraction where the configuration draws it) and the project's schematics from spice/ for the
blocks that netlist does not define. ngspice runs on one thread with the .spiceinit that signoff
writes in its own run folders. A run that ngspice fails, a figure it does not print and a
table it does not write are errors (SimError), never a default value.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

# The lines signoff's own run folders hold in .spiceinit (ngbehavior=hsa reads the kit's models).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The leaf blocks a model deck may need besides colpair, and the children of colpair's schematic.
LEAVES = ["bitcell", "replica_cell", "precharge", "sense_amp", "write_driver", "out_latch",
          "dff", "control", "row_decoder", "replica_trim"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimError(Exception):
    """A simulation failed or its output cannot be read; the message says which and why."""


class Corner:
    """The corner signoff runs this command at, from its environment, and the run folder."""

    def __init__(self, env=None, root=None):
        env = os.environ if env is None else env
        need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_CORNER_INDEX"]
        missing = [k for k in need if not env.get(k)]
        if missing:
            raise SimError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.index = int(env["SIGNOFF_CORNER_INDEX"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        # spice/, benches/ and trim/ of the project signoff started us in (a patched copy under a fault)
        self.root = Path(root or os.getcwd()).resolve()
        for p in (self.header, self.netlist, self.root / "spice"):
            if not p.exists():
                raise SimError(f"{p} is missing")
        (self.dir / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{self.root}' )\n")

    def includes(self, header=None):
        """The deck's first lines: header, netlist, and spice/ leaves the netlist does not define."""
        text = self.netlist.read_text()
        defined = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
        lines = [f".include {header or self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / 'spice' / (c + '.spice')}" for c in LEAVES if c not in defined]
        return "\n".join(lines) + "\n"

    def mismatch_header(self, seed):
        """A copy of the header with the kit's mismatch on and a fixed seed, as signoff's samples."""
        text = self.header.read_text()
        if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
            raise SimError(f"{self.header}: no '.param MC_MM_SWITCH=0' or '.option seed=' line to turn")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
        path = self.dir / f"header_mm{seed}.spice"
        path.write_text(text)
        return path


def run(corner, name, deck, timeout=600):
    """Write DECK as NAME.sp in the run folder, run ngspice there, return its log text."""
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    start = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SimError(f"deck {name}: ngspice ran past {timeout} s")
    log = proc.stdout + proc.stderr
    (corner.dir / f"{name}.log").write_text(log + f"\nmodel: {name} ran {time.time() - start:.1f} s\n")
    if proc.returncode != 0:
        raise SimError(f"deck {name}: ngspice exited {proc.returncode} (see {name}.log)")
    bad = [l for l in log.splitlines() if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|"
                                                     r"timestep too small|no such vector|"
                                                     r"could not find a valid modelname", l, re.I)]
    if bad:
        raise SimError(f"deck {name}: " + bad[0].strip())
    return log


def figures(log, names, deck="deck"):
    """The `name = number` lines NAMES from an ngspice log; a missing or non-finite one is an error."""
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    out = {}
    for n in names:
        if n not in found:
            raise SimError(f"{deck}: no figure '{n}' in the output")
        if not np.isfinite(found[n]):
            raise SimError(f"{deck}: figure '{n}' is {found[n]}")
        out[n] = found[n]
    return out


def table(path, ncols):
    """A wrdata file: each vector is written as (scale, value) pairs; returns scale, values[ncols]."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimError(f"{path.name}: not a table of numbers ({exc})")
    if data.shape[0] < 2 or data.shape[1] != 2 * ncols:
        raise SimError(f"{path.name}: {data.shape[1]} columns in {data.shape[0]} rows, "
                       f"expected {2 * ncols} columns and at least 2 rows")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path.name}: a value is not finite")
    return data[:, 0], data[:, 1::2]
