"""Block measurements shared by the benches that make them at one corner

The blocks bench and the loop bench make the same block measurements at a corner with
the same code. Whichever reaches a measurement first makes it under a file lock and
stores its result and the files it wrote; the other waits on the lock and takes them.
A result is shared only between runs whose key matches: the corner's header, the leaf
cells that the measurements use as the run's netlist holds them, the files above the
leaves, the measuring code and decks, and the model build named in .spiceinit. A
measurement that fails stores nothing, so the other run makes it again.
"""
import fcntl
import hashlib
import pickle
import re
import shutil
from pathlib import Path

from .spice import ROOT

SHARED = ROOT / "build" / "shared"


def subckt_texts(netlist, names):
    """Text of each named subcircuit of a netlist, in the order of names; a missing one fails."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", netlist, re.M | re.S | re.I):
        found.setdefault(match.group(1).lower(), match.group(0))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise KeyError(f"the netlist holds no subcircuit {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def run_key(run, cells):
    """Digest of everything a block measurement at the run's corner depends on."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data if isinstance(data, bytes) else data.encode())

    add("header", run.header.read_bytes())
    for name, text in zip(cells, subckt_texts(run.netlist.read_text(), cells)):
        add(f"cell {name}", text)
    for path in sorted(Path(run.hier).glob("*.sp")):
        add(f"hier {path.name}", path.read_bytes())
    for path in sorted((ROOT / "ledvern").glob("*.py")) + sorted((ROOT / "benches").glob("*.sp")):
        add(f"code {path.relative_to(ROOT)}", path.read_bytes())
    add("spiceinit", (run.folder / ".spiceinit").read_bytes())
    return digest.hexdigest()[:24]


def measured(run, key, name, compute, files=(), describe=None):
    """compute()'s result, made here or taken from the run that made it with the same key.

    files are the names, in the run folder, of the files and folders that compute writes
    and that callers read later; they are stored beside the result and copied into this
    run's folder when it is taken. describe(result) gives the line printed when taken.
    """
    folder = SHARED / key
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = folder / f"{name}.pickle"
        if stored.is_file():
            record = pickle.loads(stored.read_bytes())
            for item in files:
                source, target = folder / name / item, Path(run.folder) / item
                if source.is_dir():
                    shutil.copytree(source, target, dirs_exist_ok=True)
                else:
                    shutil.copy2(source, target)
            text = describe(record["result"]) if describe else ""
            print(f"  {name}: taken from the same measurement in {record['folder']} "
                  f"(same corner, cells and code){': ' + text if text else ''}", flush=True)
            return record["result"]
        result = compute()
        target = folder / name
        target.mkdir(exist_ok=True)
        for item in files:
            source = Path(run.folder) / item
            if source.is_dir():
                shutil.copytree(source, target / item, dirs_exist_ok=True)
            else:
                shutil.copy2(source, target / item)
        partial = stored.with_suffix(".partial")
        partial.write_bytes(pickle.dumps({"result": result, "folder": str(run.folder)}))
        partial.replace(stored)
        return result
