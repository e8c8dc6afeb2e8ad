"""Counter and read stimulus."""

from rhips.errors import RhipsError

STEP = 1e-6
CYCLE_STEPS = 16
FRAME_STEPS = 4096
EDGE = 20e-9
RESET_LOW = 2e-6
RESET_EDGE = 200e-9
READ_PULSE = 200e-9
PRECHARGE = 300e-9

# A held read-line precharge turns back on only this long after RMRE is fully low,
# so that it never meets a line that a stored 1 is still pulling down
RELEASE_GUARD = 30e-9
VDD = 3.3

# The simulation starts inside the reset, so frame t = 0 (RST_B starts to rise) sits here
FRAME_OFFSET = RESET_LOW


def gray(n):
    return n ^ (n >> 1)


def sim_time(frame_time):
    return FRAME_OFFSET + frame_time


def sense_time(read_time):
    """Frame time at which a read line is judged, the end of its enable pulse."""
    return read_time + READ_PULSE


def source(name, node, points):
    """One PWL voltage source to ground, wrapped onto continuation lines."""
    if len(points) == 1:
        return f"{name} {node} 0 dc {points[0][1]:.6g}"
    pairs = [f"{time:.10g} {value:.6g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def edges(start_level, toggles, high, edge):
    """PWL points for a logic waveform that toggles at the given simulation times."""
    level = start_level
    points = [(0.0, high * level)]
    for time in toggles:
        if time < points[-1][0]:
            raise RhipsError(f"stimulus edges overlap at {time:.4g} s")
        if time > points[-1][0]:
            points.append((time, high * level))
        level = 1 - level
        points.append((time + edge, high * level))
    return points


def bus_sources(steps, high=VDD):
    """D0 to D3, the low nibble of the Gray count, changing at each whole microsecond."""
    lines = []
    for bit in range(4):
        toggles = [sim_time(step * STEP) for step in range(1, steps)
                   if (gray(step) ^ gray(step - 1)) >> bit & 1]
        lines.append(source(f"vd{bit}", f"D{bit}", edges(gray(0) >> bit & 1, toggles, high, EDGE)))
    return lines


def reset_sources(high=VDD):
    """RST_B low until frame t = 0 then rising over 200 ns, and RST as its complement."""
    release = [sim_time(0.0)]
    return [source("vrst_b", "RST_B", edges(0, release, high, RESET_EDGE)),
            source("vrst", "RST", edges(1, release, high, RESET_EDGE))]


def cclk_source(steps, high=VDD):
    """CCLK high for the last step of every cycle, falling at the cycle boundary."""
    toggles = []
    for last in range(CYCLE_STEPS - 1, steps, CYCLE_STEPS):
        toggles += [sim_time(last * STEP), sim_time((last + 1) * STEP)]
    return source("vcclk", "CCLK", edges(0, toggles, high, EDGE))


def enable_source(name, node, read_times, high=VDD):
    """Read enable pulses of 200 ns starting at each read time."""
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time), sim_time(time + READ_PULSE)]
    return source(name, node, edges(0, toggles, high, EDGE))


def precharge_source(name, node, read_times, high=VDD):
    """Active-low precharge gate, low for the 300 ns before each read time."""
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time - PRECHARGE), sim_time(time) - EDGE]
    return source(name, node, edges(1, toggles, high, EDGE))


def held_precharge_source(name, node, read_times, high=VDD):
    """Active-low precharge gate that holds the memory read lines at VDD.

    It is on from the start of the simulation, which lies inside the reset, and is
    released only from each read's start until RELEASE_GUARD after its enable falls.
    """
    toggles = []
    for time in sorted(read_times):
        toggles += [sim_time(time) - EDGE, sim_time(time + READ_PULSE + EDGE + RELEASE_GUARD)]
    return source(name, node, edges(0, toggles, high, EDGE))
