"""Set-up shared by the command benches"""
import argparse
import os
import resource
import time
from pathlib import Path

from . import spice

STANDINS = spice.ROOT / "benches" / "standins"


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    parser.add_argument("--out", help="run folder when run outside signoff")
    parser.add_argument("--param", action="append", default=[], help="name=value over the corner")
    parser.add_argument("--standin", default="",
                        help="comma-separated leaves replaced by their behavioural stand-ins")
    parser.add_argument("--hier", default=str(spice.ROOT / "ip" / "hier"),
                        help="folder of the files above the leaves")
    return parser


# Scheduling priority of the benches that sign-off runs beside the loop bench. The loop
# bench's chain of runs is the longest, and at equal priority sign-off's parallel jobs
# stretched it past its time limit, so the shorter benches yield their cores to it. At
# niceness 5 the loop bench still reached its limit in one CI run of two (commit 3a0177c).
YIELDING_NICENESS = 10


class Run:
    """Corner, run folder, header and leaf netlist of one bench run.

    A bench that yields lowers its own scheduling priority (and so that of every
    simulation it starts) by YIELDING_NICENESS.
    """

    def __init__(self, args, name, cells=spice.LEAVES, yields=False):
        self.started = time.time()
        self.name = name
        if yields:
            self.yield_cores()
        if os.environ.get("SIGNOFF_DIR"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.settings = spice.corner_from_env()
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.settings = spice.corner(args.corner or "tt")
            for item in args.param:
                key, _, value = item.partition("=")
                self.settings["params"][key] = float(value)
            tag = self.settings["name"] + "".join(
                f"_{item.replace('=', '')}" for item in args.param)
            self.folder = (Path(args.out) if args.out else spice.ROOT / "build" / name / tag).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.sp"
            self.header.write_text(spice.header(self.settings))
            self.netlist = self.folder / "cells.sp"
            standins = {cell for cell in args.standin.split(",") if cell}
            unknown = standins - set(spice.LEAVES)
            if unknown:
                raise SystemExit(f"unknown stand-in {sorted(unknown)}")
            parts = []
            for cell in cells:
                path = (STANDINS if cell in standins else spice.ROOT / "ip") / f"{cell}.sp"
                if not path.exists():
                    raise SystemExit(f"{path} is missing")
                parts.append(path.read_text())
            self.netlist.write_text("\n".join(parts))
        self.hier = Path(args.hier).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        model = spice.spiceinit(self.folder)
        print(f"{name} bench runs in {self.folder} on {model}", flush=True)

    def yield_cores(self, when=""):
        """Lower this process's priority, and that of every simulation it starts after."""
        niceness = os.nice(YIELDING_NICENESS)
        print(f"{self.name} bench runs at niceness {niceness}{when}, below the loop bench", flush=True)

    @property
    def params(self):
        return self.settings["params"]

    def deck(self, name, body, title, kit_cells=()):
        text = f"{title}\n" + body
        deck = self.folder / f"{name}.sp"
        includes = [f".include {self.header}", f".include {self.netlist}"]
        if kit_cells:
            # one file a deck, because decks of one run may be written side by side
            kit = self.folder / f"{name}_kit_cells.sp"
            kit.write_text("".join(spice.kit_cell(cell) for cell in kit_cells))
            includes.append(f".include {kit}")
        first, _, rest = text.partition("\n")
        deck.write_text(first + "\n" + "\n".join(includes) + "\n" + rest)
        return deck

    def minutes(self):
        return (time.time() - self.started) / 60.0

    def closing_line(self):
        """The bench's last line: its minutes and the CPU minutes of it and its simulations."""
        return f"{self.name} bench took {self.minutes():.1f} minutes, {core_minutes():.1f} core-minutes"


def core_minutes():
    """User and system CPU minutes of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60.0
