"""Seeded threshold mismatch on the devices of chosen cells

Every device of a mismatched cell gets its own delvtrand, drawn from a normal
distribution of sigma SIGMA_1FIN / sqrt(nfin). Each instance of a cell is a
device of its own on silicon, so every instance path that reaches a mismatched
cell gets a copy of the subcircuit, named after that path, with its own draws.

A draw depends on the seed, the instance path and the device name only, so a
device keeps its threshold when other devices are added or taken away.
"""
import math
import re
import zlib

import numpy as np

# Threshold mismatch of a one-fin device, in volts
SIGMA_1FIN = 0.025

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
_NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


class MismatchError(ValueError):
    pass


def subcircuits(text):
    """Subcircuit name to its whole text (.subckt to .ends) in a netlist."""
    found = {}
    for match in _SUBCKT.finditer(text):
        found[match.group(1).lower()] = match.group(0)
    return found


def _joined(lines):
    """Lines with '+' continuations joined to the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _instance_cell(line):
    """The subcircuit that an X line calls: its last word without '='."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise MismatchError(f"cannot read the subcircuit of: {line}")
    return words[-1]


def draw(seed, path, device, nfin, sigma_1fin=SIGMA_1FIN):
    """delvtrand of one device in volts, from the seed, its instance path and its name."""
    if nfin <= 0:
        raise MismatchError(f"{path}.{device} has nfin {nfin}")
    key = zlib.crc32(f"{path}.{device}".lower().encode())
    rng = np.random.default_rng([int(seed), key])
    return float(rng.normal(0.0, sigma_1fin / math.sqrt(nfin)))


class Mismatch:
    """Copies of the subcircuits under each instance path, with drawn thresholds.

    cells names the subcircuits whose devices get mismatch; a subcircuit that holds
    one of them, at any depth, is copied along the path too.
    """

    def __init__(self, netlist_text, cells, seed, sigma_1fin=SIGMA_1FIN):
        self.bodies = subcircuits(netlist_text)
        self.cells = {cell.lower() for cell in cells}
        missing = sorted(self.cells - set(self.bodies))
        if missing:
            raise MismatchError(f"no subcircuit {', '.join(missing)} in the netlist")
        self.seed = int(seed)
        self.sigma = sigma_1fin
        self.copies = {}
        self.draws = {}

    def _holds(self, name, seen=()):
        """Whether subcircuit name is, or holds, a mismatched cell."""
        name = name.lower()
        if name in self.cells:
            return True
        if name not in self.bodies or name in seen:
            return False
        for line in _joined(self.bodies[name].splitlines()[1:]):
            if line[:1].lower() == "x" and self._holds(_instance_cell(line), seen + (name,)):
                return True
        return False

    def _copy(self, name, path):
        """Name of the copy of subcircuit name under instance path, written on first use."""
        name = name.lower()
        copy = f"{name}__{path.replace('.', '_')}"
        if copy in self.copies:
            return copy
        lines = _joined(self.bodies[name].splitlines())
        out = []
        head = lines[0].split()
        head[1] = copy
        out.append(" ".join(head))
        for line in lines[1:]:
            first = line[:1].lower()
            if first == "n" and name in self.cells:
                match = _NFIN.search(line)
                if not match:
                    raise MismatchError(f"{name}: no nfin on {line.split()[0]}")
                device = line.split()[0]
                value = draw(self.seed, path, device, float(match.group(1)), self.sigma)
                self.draws[f"{path}.{device}".lower()] = value
                body, dollar, comment = line.partition("$")
                line = f"{body.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if dollar else "")
            elif first == "x":
                line = self._rewrite(line, path)
            out.append(line)
        self.copies[copy] = "\n".join(out) + "\n"
        return copy

    def _rewrite(self, line, path):
        """An X line calling the copy of its subcircuit where that holds a mismatched cell."""
        cell = _instance_cell(line)
        if not self._holds(cell):
            return line
        instance = line.split()[0]
        where = f"{path}.{instance}" if path else instance
        copy = self._copy(cell, where.lower())
        words = line.split()
        index = max(i for i, word in enumerate(words) if word == cell)
        words[index] = copy
        return " ".join(words)

    def deck(self, deck_text):
        """The deck's text with every instance of a mismatched cell calling its own copy."""
        out = []
        for line in _joined(deck_text.splitlines()):
            out.append(self._rewrite(line, "") if line[:1].lower() == "x" else line)
        if not self.draws:
            raise MismatchError("no device of the mismatched cells is instantiated in the deck")
        return "\n".join(out) + "\n"

    def netlist(self):
        """The copies with their draws, to include after the original cells."""
        return "".join(self.copies.values())
