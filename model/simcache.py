"""A store of finished ngspice runs, keyed by all that the simulator reads.

Several benches run the same deck at the same corner (the loop, cosim, loop14 and ripple
benches take the same search and line decks; the loop and model benches the same pump and
divider decks), and a fault's copy of the project reruns a bench whose decks mostly do not
reach the block that the fault touches. A run whose key is in the store is not simulated
again: its log and the files it wrote are copied back into the run's folder, and spice.run
reads them as it reads a fresh run's.

The key (sha256) is made of what decides the run, and of nothing that does not:
- the simulator: the ngspice binary's path, size and time, and the .spiceinit that spice.run
  writes (the kit's OSDI model, hashed by content, one thread);
- the deck after its title line, with every .include / .lib file read in place, recursively
  (the kit's model cards, signoff's header with its temperature, seed and parameters), comment
  lines dropped;
- of the subcircuits defined in those files, only the ones the deck instantiates, followed
  through their own instances: a bench's cells file holds every cell on its list, and a cell
  that the deck never places changes nothing in its run;
- the content of every file in the run's folder that a deck line names (the cosim's compiled
  RTL, cosim.vvp).
A run that fails stores nothing. Entries are written to a temporary folder and renamed, and
one lock file a key makes a second bench that asks for a deck in flight wait for it, not run
it twice. MULVANE_SIM_CACHE names the store's folder (default build/simcache in the project);
MULVANE_SIM_CACHE=off runs every deck.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_INC = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I)
_SPLIT = re.compile(r"[\s=\"'\[\](),]+")
_file_memo = {}
_hits = {"runs": 0, "wall_s": 0.0}


def folder():
    """The store's folder, or None when MULVANE_SIM_CACHE is 'off'."""
    v = os.environ.get("MULVANE_SIM_CACHE", "").strip()
    if v.lower() == "off":
        return None
    return Path(v) if v else ROOT / "build" / "simcache"


def hits():
    """Runs of this process taken from the store, and their first runs' wall seconds."""
    return dict(_hits)


def _content_hash(path):
    """sha256 of a file's bytes (memoised by path, size and time)."""
    p = Path(path)
    st = p.stat()
    k = (str(p), st.st_size, st.st_mtime_ns)
    if k not in _file_memo:
        _file_memo[k] = hashlib.sha256(p.read_bytes()).hexdigest()
    return _file_memo[k]


def _lines(path_or_text, base, seen, is_text=False):
    """The lines of a deck or file with its .include / .lib files read in place.

    Comment lines go; a continuation line ('+') is joined to its line. A file that can't be
    found is kept as its include line (it makes ngspice fail, and a failed run stores nothing).
    """
    if is_text:
        text = path_or_text
    else:
        p = Path(path_or_text)
        st = p.stat()
        mk = ("lines", str(p), st.st_size, st.st_mtime_ns)
        if mk not in _file_memo:
            _file_memo[mk] = _lines(p.read_text(errors="replace"), base, seen, is_text=True)
        return list(_file_memo[mk])
    out = []
    for raw in text.split("\n"):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = out[-1] + " " + s[1:].strip()
            continue
        m = _INC.match(s)
        if m:
            name = m.group(2).strip("\"'")
            p = Path(name) if os.path.isabs(name) else Path(base) / name
            if p.is_file():
                rp = str(p.resolve())
                if rp in seen:
                    continue                 # ngspice reads a file once per .lib section;
                seen.add(rp)                 # the whole file is in the key already
                out += _lines(p, p.parent, seen)
                continue
        out.append(s)
    return out


def _prune(lines):
    """Top-level lines, and the subcircuits reached from their instances, in file order."""
    subs, top, stack = {}, [], []
    order = []
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            parts = low.split()
            stack.append((parts[1] if len(parts) > 1 else "", [s]))
            continue
        if low.startswith(".ends") and stack:
            name, body = stack.pop()
            body.append(s)
            if stack:
                stack[-1][1].extend(body)    # a nested definition stays in its parent
            else:
                subs[name] = body
                order.append(name)
            continue
        if stack:
            stack[-1][1].append(s)
        else:
            top.append(s)

    def refs(body):
        found = set()
        for s in body:
            if s[:1].lower() == "x":
                for tok in _SPLIT.split(s.lower())[1:]:
                    if tok in subs:
                        found.add(tok)
        return found

    reach, todo = set(), refs(top)
    while todo:
        n = todo.pop()
        if n not in reach:
            reach.add(n)
            todo |= refs(subs[n][1:]) - reach
    return top + [s for n in order if n in reach for s in subs[n]]


def key(deck, run_folder, spiceinit_text):
    """The store's key of DECK run in RUN_FOLDER with SPICEINIT_TEXT."""
    h = hashlib.sha256()
    ng = shutil.which("ngspice") or "ngspice-missing"
    try:
        st = Path(ng).stat()
        h.update(("%s %d %d\n" % (ng, st.st_size, st.st_mtime_ns)).encode())
    except OSError:
        h.update(ng.encode())
    for s in spiceinit_text.splitlines():
        parts = s.split(None, 1)
        if parts and parts[0] == "osdi" and Path(parts[1]).is_file():
            h.update(("osdi %s\n" % _content_hash(parts[1])).encode())
        else:
            h.update((s + "\n").encode())
    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    lines = _prune(_lines(body, run_folder, set(), is_text=True))
    for s in lines:
        h.update((s + "\n").encode())
    # files in the run's folder that the deck's own lines name (inputs such as cosim.vvp)
    named = set()
    for s in body.split("\n"):
        if _INC.match(s):
            continue                         # read in place above, subcircuits pruned
        for tok in _SPLIT.split(s):
            if tok and ("." in tok or "/" in tok) and not tok[:1].isdigit():
                p = Path(run_folder) / tok
                if p.is_file() and tok not in named:
                    named.add(tok)
    for tok in sorted(named):
        h.update(("file %s %s\n" % (tok, _content_hash(Path(run_folder) / tok))).encode())
    return h.hexdigest()


@contextmanager
def entry(k):
    """Hold key K's lock; yield its entry folder (complete or not yet) or None (no store)."""
    top = folder()
    if top is None:
        yield None
        return
    d = top / k[:2]
    d.mkdir(parents=True, exist_ok=True)
    with open(d / (k + ".lock"), "a") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            yield d / k
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)


def snapshot(run_folder):
    """{name: (size, mtime_ns)} of the files in RUN_FOLDER."""
    out = {}
    for p in Path(run_folder).iterdir():
        if p.is_file():
            st = p.stat()
            out[p.name] = (st.st_size, st.st_mtime_ns)
    return out


def store(e, run_folder, name, before, wall_s):
    """Keep the finished run NAME: its log and the files it wrote in RUN_FOLDER."""
    run_folder = Path(run_folder)
    after = snapshot(run_folder)
    skip = {name + ".sp", name + ".log", ".spiceinit"}
    wrote = sorted(n for n, v in after.items() if n not in skip and before.get(n) != v)
    tmp = Path(str(e) + ".tmp%d" % os.getpid())
    if tmp.exists():
        shutil.rmtree(tmp)
    (tmp / "files").mkdir(parents=True)
    shutil.copyfile(run_folder / (name + ".log"), tmp / "run.log")
    for n in wrote:
        shutil.copyfile(run_folder / n, tmp / "files" / n)
    (tmp / "meta.json").write_text(json.dumps({"name": name, "files": wrote,
                                               "folder": str(run_folder), "wall_s": wall_s,
                                               "time": time.time()}))
    if e.exists():
        shutil.rmtree(e)
    tmp.rename(e)


def restore(e, run_folder, name):
    """Copy entry E's log and files into RUN_FOLDER as run NAME's; False if E is not whole."""
    meta_p = Path(e) / "meta.json"
    if not meta_p.is_file():
        return False
    meta = json.loads(meta_p.read_text())
    src = [Path(e) / "files" / n for n in meta["files"]]
    if not (Path(e) / "run.log").is_file() or not all(p.is_file() for p in src):
        return False
    run_folder = Path(run_folder)
    for p in src:
        shutil.copyfile(p, run_folder / p.name)
    shutil.copyfile(Path(e) / "run.log", run_folder / (name + ".log"))
    with open(run_folder / "simcache.txt", "a") as f:
        f.write("%s: from the store, %s (first run %s in %s, %.1f s)\n"
                % (name, Path(e).name[:16], meta["name"], meta["folder"], meta["wall_s"]))
    _hits["runs"] += 1
    _hits["wall_s"] += float(meta["wall_s"])
    return True
