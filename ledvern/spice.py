"""ngspice deck runner"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ledvern.limits.toml"
CONFIG = ROOT / "signoff" / "ledvern.toml"
KIT_OSDI = "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.sp"

LEAVES = [
    "ldv_bias", "ldv_inbuf", "ldv_stage", "ldv_dac", "ldv_tapbuf", "ldv_outbuf",
    "ldv_vdtc", "ldv_pfd", "ldv_cp", "ldv_int2", "ldv_cmp", "ldv_des4",
    "ldv_sampler", "ldv_pi",
]


class SimError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return Path(root)


def corner(name):
    """Corner settings from the locked limits, as a dict of params."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table["corner"]:
        if entry["name"] == name:
            params = dict(entry.get("params", {}))
            params["vdd"] = entry["vdd"]
            return {"name": name, "process": entry["process"], "temp": entry["temp"],
                    "params": params}
    raise SimError(f"unknown corner {name}")


def corner_from_env():
    """Corner of a signoff command bench, or tt when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    base = corner(name)
    for key in list(base["params"]):
        value = os.environ.get("SIGNOFF_" + key.upper())
        if value:
            base["params"][key] = float(value)
    if os.environ.get("SIGNOFF_TEMP"):
        base["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return base


def header(settings):
    lines = [f"* corner {settings['name']}",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODELS[settings['process']]}",
             f".temp {settings['temp']}"]
    for key, value in settings["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def _hier_text(text):
    """A deck's text with the text of every file it includes from ip/hier."""
    seen = text
    for path in re.findall(r"^\.inc(?:lude)?\s+(\S+)", text, re.M | re.I):
        path = Path(path.replace("$ROOT", str(ROOT)))
        if path.exists() and "hier" in path.parts:
            seen += _hier_text(path.read_text())
    return seen


def used_leaves(text):
    """Leaves named in a deck or in the files it includes from ip/hier."""
    seen = _hier_text(text)
    return [cell for cell in LEAVES if re.search(rf"\b{cell}\b", seen)]


def leaf_netlist(cells=LEAVES):
    parts = []
    for cell in cells:
        path = ROOT / "ip" / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def kit_cell(name):
    """A kit standard cell with its parasitic subcircuits, devices renamed M to N for OSDI."""
    text = (pdk_root() / KIT_CELLS).read_text()
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*$", text, re.M | re.S | re.I):
        bodies[match.group(1)] = match.group(0)
    if name not in bodies:
        raise SimError(f"kit cell {name} not found")
    wanted = [key for key in bodies if key.startswith(f"PM_{name}%")] + [name]
    out = []
    for key in wanted:
        body = re.sub(r"^M(\S+)", r"NM\1", bodies[key], flags=re.M)
        body = re.sub(r"\s[Ww]=\S+", "", body)
        out.append(body)
    return "\n".join(out) + "\n"


def model_build(config=CONFIG, environ=None, root=ROOT):
    """The compiled BSIM-CMG named by the sign-off configuration's [spice] osdi key.

    A relative name is taken from the project's root, as sign-off takes it. Outside
    sign-off, LEDVERN_OSDI can name another build to compare with.
    """
    environ = os.environ if environ is None else environ
    override = environ.get("LEDVERN_OSDI")
    if override and not environ.get("SIGNOFF_DIR"):
        path = Path(override)
    else:
        try:
            with open(config, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise SimError(f"cannot read the model build from {config}: {exc}") from exc
        names = table.get("spice", {}).get("osdi")
        if names is None:
            path = pdk_root() / KIT_OSDI
        else:
            if isinstance(names, str):
                names = [names]
            if len(names) != 1:
                raise SimError(f"{config} names {len(names)} model builds in [spice] osdi, not one")
            name = names[0].replace("$PDK_ROOT", str(pdk_root()))
            if "$" in name or "*" in name:
                raise SimError(f"{config}: cannot resolve the model build {names[0]}")
            path = Path(name)
            if not path.is_absolute():
                path = Path(root) / path
    if not path.is_file():
        raise SimError(f"the model build {path} is missing (make model)")
    return path.resolve()


def spiceinit(folder):
    model = model_build()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {model}\n")
    return model


def prepare(deck_text, folder, settings=None, header_path=None, netlist_path=None,
            kit_cells=(), extra_includes=()):
    """Write a runnable deck in folder: title, header, cells, then the deck body.

    $ROOT in the deck is the project's root, and a comment line '* kit cells: A B'
    asks for kit standard cells (devices renamed for OSDI).
    """
    deck_text = deck_text.replace("$ROOT", str(ROOT))
    kit_cells = list(kit_cells)
    for line in re.findall(r"^\*\s*kit cells:\s*(.+)$", deck_text, re.M | re.I):
        kit_cells += line.split()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    if header_path is None:
        header_path = folder / "header.sp"
        header_path.write_text(header(settings))
    if netlist_path is None:
        netlist_path = folder / "cells.sp"
        netlist_path.write_text(leaf_netlist(used_leaves(deck_text)))
    includes = [f".include {header_path}", f".include {netlist_path}"]
    if kit_cells:
        kit_path = folder / "kit_cells.sp"
        kit_path.write_text("".join(kit_cell(name) for name in dict.fromkeys(kit_cells)))
        includes.append(f".include {kit_path}")
    includes += [f".include {path}" for path in extra_includes]
    title, _, body = deck_text.partition("\n")
    deck = folder / "deck.sp"
    deck.write_text(title + "\n" + "\n".join(includes) + "\n" + body)
    return deck


ERROR_PATTERNS = re.compile(
    r"(^error|\berror:|fatal|singular matrix|timestep too small|aborted|"
    r"interrupted due to error|no such|could not find|unknown subckt|unable to find)",
    re.I | re.M)


def run(deck, log=None, timeout=None, niceness=0, judge=True):
    """Run ngspice in batch in the deck's folder, return the log text; raise on any error.

    niceness lowers the simulation's priority below the calling process's by that much.
    With judge False a line of the deck's own that starts with FAIL is left to the caller.
    """
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    lower = (lambda: os.nice(niceness)) if niceness else None
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                                capture_output=True, text=True, timeout=timeout, preexec_fn=lower)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{deck}: ngspice timed out after {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if (ERROR_PATTERNS.search(line)
           and "warning" not in line.lower() and not line.startswith("FAIL"))
           or (judge and line.startswith("FAIL"))]
    if result.returncode != 0 or bad:
        raise SimError(f"{deck}: ngspice failed (exit {result.returncode}): "
                       + "; ".join(bad[:5]))
    return text


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """name = number lines of a log, last value wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="run a plain ngspice bench at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--temp", type=float, help="temperature in C over the corner's")
    parser.add_argument("--kit-cell", action="append", default=[])
    args = parser.parse_args(argv)

    settings = corner(args.corner)
    for item in args.param:
        key, _, value = item.partition("=")
        settings["params"][key] = float(value)
    if args.temp is not None:
        settings["temp"] = args.temp
    name = Path(args.deck).stem
    out = (Path(args.out) if args.out else ROOT / "build" / "bench" / name / args.corner).resolve()
    deck = prepare(Path(args.deck).read_text(), out, settings, kit_cells=args.kit_cell)
    print(f"running {args.deck} at {args.corner} in {out} on {model_build()}", flush=True)
    try:
        text = run(deck)
    except SimError as exc:
        print(f"FAIL: {exc}")
        return 1
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for key, value in figures(text).items():
        print(f"{key} = {value:g}")
    for line in failed:
        print(line)
    if not figures(text):
        print("FAIL: the bench printed no figure")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
