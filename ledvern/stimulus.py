"""Register-port stimulus as PWL levels"""

EDGE = 15e-12


def pwl(events, high, edge=EDGE, initial=False):
    """PWL text from (time, level) steps, each step a ramp of one edge time, from the initial level."""
    level = high if initial else 0.0
    points = [(0.0, level)]
    for time, value in sorted(events):
        value = high if value else 0.0
        if value == level:
            continue
        if time <= points[-1][0]:
            raise ValueError("register events overlap")
        points.append((time, level))
        points.append((time + edge, value))
        level = value
    return " ".join(f"{time:.4e} {value:g}" for time, value in points)


def register_writes(writes, start, period):
    """Per-signal events for writes [(address, data)] on pclk, one write every two periods.

    Address, data and write enable change half a period before each rising edge of pclk.
    """
    events = {"reg_we": []}
    for bit in range(3):
        events[f"reg_addr{bit}"] = []
    for bit in range(8):
        events[f"reg_wdata{bit}"] = []
    time = start
    for address, data in writes:
        if not (0 <= address < 8 and 0 <= data < 256):
            raise ValueError(f"bad register write {address}, {data}")
        events["reg_we"] += [(time, 1), (time + period, 0)]
        for bit in range(3):
            events[f"reg_addr{bit}"].append((time, address >> bit & 1))
        for bit in range(8):
            events[f"reg_wdata{bit}"].append((time, data >> bit & 1))
        time += 2 * period
    return events, time


def clock_events(start, stop, period):
    events = []
    time = start
    while time < stop:
        events += [(time, 1), (time + period / 2, 0)]
        time += period
    return events
