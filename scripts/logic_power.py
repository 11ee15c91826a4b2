#!/usr/bin/env python3
"""Logic power estimate"""
import argparse
import bisect
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ["ledvern_sync.sv", "ledvern_reset_sync.sv", "ledvern_regs.sv",
             "ledvern_interp.sv", "ledvern_logic.sv"]
TOP = "ledvern_logic"
LIBERTY_FILES = [
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
]
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]
CLOCKS = ("clk4", "pclk")
INPUT_SLEW_PS = 20.0


class PowerError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# VCD activity

@dataclass
class Activity:
    toggles: int
    bits: int
    cycles: int
    alpha: float
    clock_hz: dict


TIMESCALE = re.compile(r"^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$")
UNIT_SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _extend(value, width):
    """Left-extend a VCD vector value to its declared width."""
    if len(value) >= width:
        return value[-width:]
    pad = value[0] if value[0] in "xXzZ" else "0"
    return pad * (width - len(value)) + value


def count_toggles(path, clock="clk4", clocks=CLOCKS, start=0.0):
    """Toggle count of every signal bit of a VCD except the clocks, from start (s) on."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no VCD at {path}")
    text = path.read_text(errors="replace")
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise PowerError(f"{path}: garbled VCD, no $enddefinitions")
    body = body.split("$end", 1)[1] if "$end" in body else ""

    # Read the declarations
    scale = None
    match = re.search(r"\$timescale(.*?)\$end", header, re.S)
    if match:
        unit = TIMESCALE.match(match.group(1))
        if not unit:
            raise PowerError(f"{path}: garbled VCD, timescale {match.group(1).strip()!r}")
        scale = float(unit.group(1)) * UNIT_SECONDS[unit.group(2)]
    if scale is None:
        raise PowerError(f"{path}: garbled VCD, no timescale")
    widths = {}
    names = {}
    for decl in re.finditer(r"\$var\s+(.*?)\$end", header, re.S):
        parts = decl.group(1).split()
        if len(parts) < 4 or not parts[1].isdigit():
            raise PowerError(f"{path}: garbled VCD, declaration {decl.group(0)!r}")
        width, code, name = int(parts[1]), parts[2], parts[3]
        widths[code] = width
        names.setdefault(code, set()).add(name)
    if not widths:
        raise PowerError(f"{path}: garbled VCD, no signals")

    clock_codes = {name: [c for c, n in names.items() if name in n] for name in clocks}
    if not clock_codes.get(clock):
        raise PowerError(f"{path}: no clock {clock} in the VCD")
    skipped = {c for codes in clock_codes.values() for c in codes}

    # Walk the value changes
    values = {}
    toggles = 0
    rising = {name: [] for name in clocks}
    code_clock = {c: name for name, codes in clock_codes.items() for c in codes}
    time = 0
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        head = line[0]
        if head == "#":
            try:
                time = int(line[1:])
            except ValueError:
                raise PowerError(f"{path}: garbled VCD time {line!r}") from None
            continue
        if head in "01xXzZ":
            value, code = head, line[1:].strip()
        elif head in "bB":
            parts = line[1:].split()
            if len(parts) != 2 or not re.fullmatch(r"[01xXzZ]+", parts[0]):
                raise PowerError(f"{path}: garbled VCD line {line!r}")
            value, code = parts
        elif head in "rR":
            continue
        else:
            raise PowerError(f"{path}: garbled VCD line {line!r}")
        if code not in widths:
            raise PowerError(f"{path}: unknown signal {code!r} in the VCD")
        value = _extend(value.lower(), widths[code])
        old = values.get(code)
        values[code] = value
        if time * scale < start:
            continue
        if code in code_clock:
            if old == "0" and value == "1":
                rising[code_clock[code]].append(time)
            continue
        if old is not None:
            toggles += sum(1 for a, b in zip(old, value) if a != b and a in "01" and b in "01")

    cycles = len(rising[clock])
    if cycles < 2:
        raise PowerError(f"{path}: fewer than two {clock} cycles in the VCD")
    clock_hz = {}
    for name, edges in rising.items():
        if len(edges) >= 2 and edges[-1] > edges[0]:
            clock_hz[name] = (len(edges) - 1) / ((edges[-1] - edges[0]) * scale)
        else:
            clock_hz[name] = 0.0
    bits = sum(width for code, width in widths.items() if code not in skipped)
    if bits == 0:
        raise PowerError(f"{path}: no signal besides the clocks")
    return Activity(toggles, bits, cycles, toggles / (bits * cycles), clock_hz)


# ----------------------------------------------------------------------
# Liberty

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!*\[\]]+|[(){}:;,\n]')


def parse_group(text):
    """Parse one Liberty group from its head to its closing brace."""
    # Newlines are kept as tokens because a simple attribute may omit its semicolon
    tokens = TOKEN.findall(re.sub(r"\\\s*\n", " ", text))
    position = 0

    def take(newline=False):
        nonlocal position
        while position < len(tokens) and tokens[position] == "\n" and not newline:
            position += 1
        if position >= len(tokens):
            raise PowerError("garbled Liberty: unexpected end")
        token = tokens[position]
        position += 1
        return token

    def peek():
        while position < len(tokens) and tokens[position] == "\n":
            tokens.pop(position)
        if position >= len(tokens):
            raise PowerError("garbled Liberty: unexpected end")
        return tokens[position]

    def statement():
        name = take()
        token = take()
        if token == ":":
            words = []
            while (token := take(newline=True)) not in (";", "\n"):
                words.append(token)
            if not words:
                raise PowerError(f"garbled Liberty: {name} has no value")
            return name, " ".join(words).strip('"'), None
        if token != "(":
            raise PowerError(f"garbled Liberty near {name!r}")
        args = []
        while (token := take()) != ")":
            if token != ",":
                args.append(token.strip('"'))
        if position >= len(tokens) or peek() not in ("{", ";"):
            return name, args, None
        if take() == ";":
            return name, args, None
        group = Group(name, args)
        while peek() != "}":
            key, value, child = statement()
            if child is not None:
                group.groups.append(child)
            else:
                group.attributes.setdefault(key, []).append(value)
        take()
        return name, args, group

    _, _, group = statement()
    if group is None:
        raise PowerError("garbled Liberty: no group")
    return group


def _block(text, start):
    """Text from start to the brace that closes the first brace after it."""
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise PowerError("garbled Liberty: unbalanced braces")


def _numbers(value):
    if isinstance(value, list):
        value = ",".join(value)
    return [float(item) for item in re.split(r"[,\s]+", value.strip()) if item]


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, x, y=None):
        """Bilinear look-up, clamped to the table."""
        def locate(axis, point):
            if len(axis) == 1:
                return 0, 0, 0.0
            point = min(max(point, axis[0]), axis[-1])
            upper = min(max(bisect.bisect_left(axis, point), 1), len(axis) - 1)
            lower = upper - 1
            return lower, upper, (point - axis[lower]) / (axis[upper] - axis[lower])

        rows = self.values
        i0, i1, fx = locate(self.index_1 or [0.0], x)
        j0, j1, fy = locate(self.index_2 or [0.0], y if y is not None else 0.0)

        def value(i, j):
            row = rows[i] if len(rows) > i else rows[0]
            return row[j] if len(row) > j else row[0]

        top = value(i0, j0) * (1 - fy) + value(i0, j1) * fy
        bottom = value(i1, j0) * (1 - fy) + value(i1, j1) * fy
        return top * (1 - fx) + bottom * fx


def _table(group):
    values = [_numbers(row) for row in group.attributes.get("values", [[]])[0]]
    index_1 = _numbers(group.attributes["index_1"][0]) if "index_1" in group.attributes else []
    index_2 = _numbers(group.attributes["index_2"][0]) if "index_2" in group.attributes else []
    if len(values) == 1 and index_1 and len(values[0]) == len(index_1) and not index_2:
        # A one-row table is indexed by index_1 along the row
        values = [[v] for v in values[0]]
    return Table(index_1, index_2, values)


@dataclass
class Pin:
    direction: str
    capacitance: float
    clock: bool
    rise: list
    fall: list


@dataclass
class Cell:
    name: str
    leakage: float
    pins: dict

    @property
    def sequential(self):
        return any(pin.clock for pin in self.pins.values())


@dataclass
class Units:
    leakage: float = 1e-12
    capacitance: float = 1e-15
    voltage: float = 1.0
    nominal_voltage: float = 0.7

    @property
    def energy(self):
        return self.capacitance * self.voltage ** 2


POWER_UNITS = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3, "1w": 1.0}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


def _units(text, path):
    units = Units()
    match = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?', text)
    if match:
        units.leakage = POWER_UNITS.get(match.group(1).lower())
    match = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if match:
        units.capacitance = float(match.group(1)) * CAP_UNITS.get(match.group(2).lower(), 0)
    match = re.search(r'voltage_unit\s*:\s*"?1(m?)V"?', text)
    if match:
        units.voltage = 1e-3 if match.group(1) else 1.0
    match = re.search(r"nom_voltage\s*:\s*([\d.]+)", text)
    if match:
        units.nominal_voltage = float(match.group(1))
    if not units.leakage or not units.capacitance:
        raise PowerError(f"{path}: garbled Liberty units")
    return units


def _cell(group, units):
    # Leakage: the unconditional value, else the mean of the state values
    leakage = None
    if "cell_leakage_power" in group.attributes:
        leakage = float(group.attributes["cell_leakage_power"][0])
    else:
        plain, stated = [], []
        for item in group.children("leakage_power"):
            value = float(item.attributes.get("value", ["0"])[0])
            (stated if "when" in item.attributes else plain).append(value)
        if plain:
            leakage = max(plain)
        elif stated:
            nonzero = [v for v in stated if v] or [0.0]
            leakage = sum(nonzero) / len(nonzero)
    # Count internal energy once, from the supply side
    grounds = {pg.args[0] for pg in group.children("pg_pin")
               if "ground" in pg.attributes.get("pg_type", [""])[0]}
    pins = {}
    for pin_group in group.children("pin"):
        attributes = pin_group.attributes
        rise, fall = [], []
        for power in pin_group.children("internal_power"):
            if power.attributes.get("related_pg_pin", [""])[0] in grounds:
                continue
            for kind, target in (("rise_power", rise), ("fall_power", fall)):
                for table in power.children(kind):
                    target.append(_table(table))
        for name in pin_group.args:
            pins[name] = Pin(
                direction=attributes.get("direction", ["input"])[0],
                capacitance=float(attributes.get("capacitance", ["0"])[0]) * units.capacitance,
                clock=attributes.get("clock", ["false"])[0] == "true",
                rise=rise, fall=fall)
    return Cell(group.args[0], (leakage or 0.0) * units.leakage, pins)


def read_liberty(paths, wanted):
    """Cells named in wanted from the Liberty files, with the library units."""
    cells = {}
    units = None
    for path in paths:
        text = Path(path).read_text()
        file_units = _units(text[:20000], path)
        units = units or file_units
        for match in re.finditer(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text):
            name = match.group(1)
            if name in wanted and name not in cells:
                cells[name] = _cell(parse_group(_block(text, match.start())), file_units)
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise PowerError(f"cells missing from Liberty: {', '.join(missing)}")
    return cells, units


def liberty_copies(folder):
    """Plain copies of the TT Liberty files in folder."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PowerError("FLOW_HOME is not set")
    source = Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for name in LIBERTY_FILES:
        origin = source / name
        if not origin.is_file():
            raise PowerError(f"no Liberty file {origin}")
        target = folder / name.removesuffix(".gz")
        if not target.is_file() or target.stat().st_mtime < origin.stat().st_mtime:
            if name.endswith(".gz"):
                with gzip.open(origin, "rb") as packed, open(target, "wb") as plain:
                    shutil.copyfileobj(packed, plain)
            else:
                shutil.copyfile(origin, target)
        copies.append(target)
    return copies


# ----------------------------------------------------------------------
# Synthesis

def synthesize(folder, libraries):
    """Map rtl/ to the TT cells with Yosys and return the JSON netlist."""
    netlist = folder / f"{TOP}.json"
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL_FILES)
    sequential = libraries[0]
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "\n".join([
        f"read_slang {sources} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {sequential} {dont_use}",
        f"abc {liberty} {dont_use}",
        "setundef -zero",
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L",
        "opt_clean -purge",
        "stat",
        f"write_json {netlist}",
    ]) + "\n"
    (folder / "synth.ys").write_text(script)
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"),
                             "-s", str(folder / "synth.ys")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise PowerError("Yosys failed: " + (result.stderr or result.stdout)[-2000:])
    return json.loads(netlist.read_text())["modules"][TOP]


# ----------------------------------------------------------------------
# Estimate

@dataclass
class Estimate:
    leakage: float
    clock: dict
    data: float
    cells: int
    flops: int
    nets: int

    @property
    def total(self):
        return self.leakage + sum(self.clock.values()) + self.data


def _mean_energy(tables, slew, load):
    if not tables:
        return 0.0
    return sum(table.at(slew, load) for table in tables) / len(tables)


def estimate(module, cells, units, activity):
    """Leakage, clock and data power in watts."""
    vdd = units.nominal_voltage
    ports = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            ports[bit] = (name, port["direction"])

    drivers = {}
    loads = {}
    for instance in module["cells"].values():
        cell = cells[instance["type"]]
        for pin, bits in instance["connections"].items():
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if cell.pins[pin].direction == "output":
                    drivers[bit] = (cell, pin)
                else:
                    loads.setdefault(bit, []).append((cell, pin))

    # Clock nets feed a clock pin; their rate comes from the VCD
    clock_name = {}
    for bit, pins in loads.items():
        if any(cell.pins[pin].clock for cell, pin in pins):
            name = ports.get(bit, ("", ""))[0]
            if name not in activity.clock_hz:
                raise PowerError(f"clock net {bit} is not a top clock port")
            clock_name[bit] = name

    leakage = sum(cells[i["type"]].leakage for i in module["cells"].values())

    # Clock pins see one rise and one fall a cycle
    clock = {name: 0.0 for name in activity.clock_hz}
    for bit, name in clock_name.items():
        for cell, pin in loads[bit]:
            pin_data = cell.pins[pin]
            per_cycle = (_mean_energy(pin_data.rise, INPUT_SLEW_PS, None)
                         + _mean_energy(pin_data.fall, INPUT_SLEW_PS, None)) * units.energy
            clock[name] += activity.clock_hz[name] * (per_cycle + pin_data.capacitance * vdd ** 2)

    f_clk4 = activity.clock_hz["clk4"]
    data = 0.0
    nets = set(drivers) | set(loads)
    data_nets = [bit for bit in nets if bit not in clock_name]
    for bit in data_nets:
        load_cap = sum(cell.pins[pin].capacitance for cell, pin in loads.get(bit, []))
        energy = load_cap * vdd ** 2 / 2
        if bit in drivers:
            cell, pin = drivers[bit]
            load_units = load_cap / units.capacitance
            pin_data = cell.pins[pin]
            energy += (_mean_energy(pin_data.rise, INPUT_SLEW_PS, load_units)
                       + _mean_energy(pin_data.fall, INPUT_SLEW_PS, load_units)) / 2 * units.energy
        for cell, pin in loads.get(bit, []):
            pin_data = cell.pins[pin]
            energy += (_mean_energy(pin_data.rise, INPUT_SLEW_PS, None)
                       + _mean_energy(pin_data.fall, INPUT_SLEW_PS, None)) / 2 * units.energy
        data += activity.alpha * f_clk4 * energy

    flops = sum(1 for i in module["cells"].values() if cells[i["type"]].sequential)
    return Estimate(leakage, clock, data, len(module["cells"]), flops, len(data_nets))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty power estimate of the loop logic")
    parser.add_argument("vcd", help="VCD of the run, dumped by the co-simulation wrapper")
    parser.add_argument("--start", type=float, default=0.0,
                        help="time in seconds from which toggles and clock edges count")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic" / "power"),
                        help="folder for the Liberty copies and the netlist")
    args = parser.parse_args(argv)
    folder = Path(args.build)

    try:
        print(f"counting toggles in {args.vcd}", flush=True)
        activity = count_toggles(args.vcd, start=args.start)
        print(f"  {activity.toggles} toggles on {activity.bits} bits over "
              f"{activity.cycles} clk4 cycles", flush=True)

        print("copying the TT Liberty files", flush=True)
        libraries = liberty_copies(folder / "lib")

        print("synthesizing rtl/ with Yosys", flush=True)
        module = synthesize(folder, [str(path) for path in libraries])
        wanted = {instance["type"] for instance in module["cells"].values()}

        print(f"reading {len(wanted)} cell types from Liberty", flush=True)
        cells, units = read_liberty(libraries, wanted)

        result = estimate(module, cells, units, activity)
    except PowerError as error:
        print(f"FAIL: {error}")
        return 1

    print(f"Liberty estimate at TT ({units.nominal_voltage} V), no wire load, "
          f"activity from the run")
    print(f"logic_cells = {result.cells}")
    print(f"logic_flops = {result.flops}")
    print(f"logic_alpha = {activity.alpha:.4f}")
    print(f"logic_f_clk4_mhz = {activity.clock_hz['clk4'] / 1e6:.1f}")
    print(f"logic_leakage_uw = {result.leakage * 1e6:.3f}")
    for name, power in result.clock.items():
        print(f"logic_clock_{name}_uw = {power * 1e6:.3f}")
    print(f"logic_data_uw = {result.data * 1e6:.3f}")
    print(f"logic_power_mw = {result.total * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
