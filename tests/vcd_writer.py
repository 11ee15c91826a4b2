"""VCD files for tests"""
from ledvern import modelcompare

PS = 1e-12


def write_vcd(path, signals, end=None):
    """Write signals {dotted name: (width, [(seconds, value), ...])} with a 1 ps time unit.

    end, if given, is a last time stamp with no change.
    """
    lines = ["$timescale 1ps $end"]
    codes = {}
    tree = {}
    for index, name in enumerate(signals):
        codes[name] = "!" + chr(ord("A") + index % 26) + str(index // 26)
        node = tree
        for part in name.split(".")[:-1]:
            node = node.setdefault(part, {})
        node.setdefault(None, []).append(name)

    # Declare the scopes and their signals
    def declare(node):
        for name in node.get(None, []):
            width = signals[name][0]
            suffix = f" [{width - 1}:0]" if width > 1 else ""
            lines.append(f"$var reg {width} {codes[name]} {name.split('.')[-1]}{suffix} $end")
        for part, child in node.items():
            if part is not None:
                lines.append(f"$scope module {part} $end")
                declare(child)
                lines.append("$upscope $end")
    declare(tree)
    lines.append("$enddefinitions $end")

    # Write the changes in time order
    changes = sorted((round(time / PS), name, value) for name, (_, points) in signals.items()
                     for time, value in points)
    stamp = None
    for time, name, value in changes:
        if time != stamp:
            lines.append(f"#{time}")
            stamp = time
        width = signals[name][0]
        lines.append(f"{value}{codes[name]}" if width == 1 else f"b{value:b} {codes[name]}")
    if end is not None:
        lines.append(f"#{round(end / PS)}")
    path.write_text("\n".join(lines) + "\n")


def logic_vcd(path, states, first_edge, word, leave_out=(), end=None):
    """VCD of the co-simulation's logic from LogicStates: states[0] from time 0, states[i]
    from clk4 edge i at first_edge + (i - 1) word; clk4 runs one edge past the last state."""
    scope = modelcompare.LOGIC_SCOPE
    edges = [first_edge + index * word for index in range(len(states))]
    times = [0.0] + edges[:-1]
    signals = {scope + "clk4": (1, [(0.0, 0)] + [point for edge in edges
                                                   for point in ((edge, 1), (edge + word / 2, 0))])}

    def add(name, width, values):
        signals[scope + name] = (width, list(zip(times, values)))

    widths = {"state": 3, "band_q": 4, "dac_q": 8, "det_rst_q": 1, "tail_en_q": 1, "residue": 10,
              "track_phase": 2, "history": 32, "fill": 4, "lock_progress": 8, "saturated_before": 1, "lock_q": 1}
    for flop, signal in modelcompare.FLOPS.items():
        add(signal, widths[signal], [state.flops[flop] for state in states])
    for flop, signal in modelcompare.SYNCHRONIZERS.items():
        add(f"{signal}.meta", 1, [state.flops[flop][0] for state in states])
        add(f"{signal}.q", 1, [state.flops[flop][1] for state in states])
    gear = [state.registers[5] for state in states]
    control = [state.registers[7] for state in states]
    add("lock_count", 8, [state.registers[4] for state in states])
    add("track_gain", 3, [word & 7 for word in gear])
    add("acq_step_log2", 2, [word >> 3 & 3 for word in gear])
    add("reversals", 3, [word >> 5 for word in gear])
    add("go", 1, [word & 1 for word in control])
    add("preset", 1, [word >> 1 & 1 for word in control])
    add("start_tracking", 1, [word >> 2 & 1 for word in control])
    add("band_step", 8, [(word >> 3) << 2 for word in control])
    for name in leave_out:
        del signals[scope + name]
    write_vcd(path, signals, end)
    return edges
