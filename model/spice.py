"""Run one ngspice deck in a folder of its own and read what it measured.

Every bench goes through run(): it writes the .spiceinit (the kit's BSIM-CMG OSDI, one
thread), runs ngspice in batch mode with its log kept in a file, and fails (SpiceError) when
ngspice exits non-zero, prints an error word, never prints the deck's end marker (ngspice can
abort with exit code 0), or leaves a requested measure unset. Nothing here passes by default.
"""
import os
import re
import subprocess
import time
from pathlib import Path

from model import simcache

DONE = "mulvane_run_complete"
# Words that void a run; matched case-insensitively on ngspice's log.
ERROR_WORDS = ("error", "timestep too small", "aborted", "singular matrix",
               "doanalyses", "fatal", "no such vector")
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


class SpiceError(RuntimeError):
    """A simulation that failed, or whose results can't be trusted."""


def corner():
    """The corner that signoff set for this command bench, from SIGNOFF_* variables."""
    need = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise SpiceError("not run by signoff: %s unset (use 'signoff sim')" % ", ".join(missing))
    c = {k[len("SIGNOFF_"):].lower(): v for k, v in os.environ.items() if k.startswith("SIGNOFF_")}
    for k in ("vdd", "temp", "rfac", "cfac", "cwire"):
        c[k] = float(c[k])
    c["dir"] = Path(c["dir"])
    return c


def spiceinit(folder):
    """The simulator set-up that every run uses: kit OSDI model, one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError("kit model library missing: %s" % osdi)
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "osdi %s\n" % osdi)
    (Path(folder) / ".spiceinit").write_text(text)


def preamble(c):
    """Lines that put a deck at signoff's corner: header (models, .temp, params) and cells."""
    return ".include %s\n.include %s\n" % (c["header"], c["netlist"])


def reordered(deck):
    """DECK with its top-level element lines in reverse order: the same circuit, the same
    analysis, other node and equation numbers.

    An element line keeps its continuation lines ('+'); the title (the first line), comments,
    dot lines, the insides of .subckt ... .ends and of .control ... .endc stay where they are,
    and the element lines fill the places of the element lines, last first.
    """
    lines = deck.split("\n")
    groups, starts, depth, control = [], [], 0, False
    i = 1                                   # the first line is the title, whatever it holds
    while i < len(lines):
        low = lines[i].strip().lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif depth == 0 and not control and low[:1].isalpha():
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                j += 1
            starts.append((i, j))
            groups.append(lines[i:j])
            i = j
            continue
        i += 1
    out, k, i = [], 0, 0
    rev = groups[::-1]
    for a, b in starts:
        out += lines[i:a] + rev[k]
        k, i = k + 1, b
    return "\n".join(out + lines[i:])


def run(deck, folder, name, measures=(), timeout=None):
    """Run DECK (text) as FOLDER/NAME.sp; return {measure: value} of its log.

    The deck's .control block must end with `echo mulvane_run_complete`. Every name in
    MEASURES must be set in the log, else SpiceError. TIMEOUT (seconds) is a guard against a
    hung simulator only; the run's length is set by the deck's step count and stop time.

    A run that ngspice stops with "timestep too small" runs once more with its element lines
    in reverse order (reordered()): at fast (-40 C) such stops come and go with the order of
    the same equations, not with the circuit (doc/notes/fast-timestep-order.md). The first
    run's deck and log are kept as NAME.first.sp and NAME.first.log; a second stop fails.
    """
    try:
        return _run(deck, folder, name, measures, timeout)
    except SpiceError:
        folder = Path(folder)
        log = folder / (name + ".log")
        if not log.is_file() or "timestep too small" not in log.read_text(
                errors="replace").lower():
            raise
        for ext in (".sp", ".log"):
            (folder / (name + ext)).replace(folder / (name + ".first" + ext))
        print("# %s: timestep too small; once more with its element lines reordered" % name,
              flush=True)
        return _run(reordered(deck), folder, name, measures, timeout)


def _run(deck, folder, name, measures, timeout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    sp = folder / (name + ".sp")
    log = folder / (name + ".log")
    sp.write_text(deck)
    k = simcache.key(deck, folder, (folder / ".spiceinit").read_text())
    with simcache.entry(k) as e:
        if e is not None and simcache.restore(e, folder, name):
            return _read_log(log, name, measures)
        before = simcache.snapshot(folder)
        t0 = time.time()
        rc = _ngspice(sp, log, name, timeout)
        if rc != 0:
            raise SpiceError("%s: ngspice exited %d (log %s)" % (name, rc, log))
        found = _read_log(log, name, measures)
        if e is not None:
            simcache.store(e, folder, name, before, time.time() - t0)
        return found


def _ngspice(sp, log, name, timeout):
    """Run ngspice on SP in its folder, its output in LOG; its exit code."""
    with open(log, "w") as f:
        try:
            return subprocess.run(["ngspice", "-b", sp.name], cwd=sp.parent, stdout=f,
                                  stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise SpiceError("%s: ngspice did not finish (guard %s s)" % (name, timeout))


def _read_log(log, name, measures):
    """The measures of a finished run's LOG; SpiceError for any sign of a failed run."""
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        low = line.lower()
        if any(w in low for w in ERROR_WORDS) and "warning" not in low:
            raise SpiceError("%s: %s (log %s)" % (name, line.strip(), log))
    if not any(line.strip() == DONE for line in text.splitlines()):
        raise SpiceError("%s: run stopped before its end (log %s)" % (name, log))
    found = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    for line in text.splitlines():
        if "failed" in line.lower() and "meas" in line.lower():
            raise SpiceError("%s: %s (log %s)" % (name, line.strip(), log))
    missing = [m for m in measures if m.lower() not in found]
    if missing:
        raise SpiceError("%s: measures not set: %s (log %s)" % (name, ", ".join(missing), log))
    return found


def read_wrdata(path, ncols=None):
    """Read an ngspice wrdata file (pairs of time and value columns) as a list of columns.

    Returns [t, v1, v2, ...]. A missing, empty, short or garbled file raises SpiceError.
    """
    import numpy as np
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise SpiceError("waveform file missing or empty: %s" % p)
    rows = []
    for i, line in enumerate(p.read_text(errors="replace").splitlines()):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise SpiceError("%s line %d: not numbers: %r" % (p, i + 1, line[:60]))
    if len(rows) < 2:
        raise SpiceError("%s: fewer than two samples" % p)
    width = len(rows[0])
    if any(len(r) != width for r in rows) or width % 2:
        raise SpiceError("%s: ragged or odd columns" % p)
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise SpiceError("%s: nan or inf in the data" % p)
    if ncols is not None and width // 2 != ncols:
        raise SpiceError("%s: %d signals, expected %d" % (p, width // 2, ncols))
    t = a[:, 0]
    if np.any(np.diff(t) < 0):
        raise SpiceError("%s: time runs backwards" % p)
    return [t] + [a[:, 2 * k + 1] for k in range(width // 2)]


def emit(name, value, fmt="%.6g"):
    """Print one figure for signoff: `name = number`."""
    print(("%s = " + fmt) % (name, value), flush=True)


def cpu_seconds():
    """CPU time (s) of this process and every simulator it has waited for so far."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def emit_cpu():
    """Print the bench's CPU time so far as `cpu_s = number` (every bench ends with it), and
    the runs that this process took from the store of finished runs (model/simcache.py) with
    the wall seconds that their first runs took."""
    h = simcache.hits()
    emit("sim_store_runs", h["runs"], "%d")
    emit("sim_store_first_wall_s", h["wall_s"], "%.1f")
    emit("cpu_s", cpu_seconds(), "%.1f")
