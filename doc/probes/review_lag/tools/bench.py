"""Shared deck pieces for the review benches"""
from runpool import LIB, NETLIST

VDD = 3.3
VREF = 1.3
FRAME_ZERO = 3.0  # us of simulation time at which the frame starts (RST_B edge midpoint)


def header(title, design, corner, temp, options=""):
    lines = [
        title,
        f".lib {LIB} {corner}",
        f".include {NETLIST[design]}",
        f".temp {temp}",
    ]
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


def supplies(vref=VREF, resistive=True):
    """Supply, reference and bias mirror as the benches have them."""
    series = "1k" if resistive else None
    text = [f"vdd vdd 0 {VDD}", f"vddb vddb 0 {VDD}"]
    if series:
        text += [f"vref vref_src 0 {vref}", "rref vref_src vref 1k"]
    else:
        text += [f"vref vref 0 {vref}"]
    text += [
        "ibias vddb vbn 50n",
        "xbias vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=2",
    ]
    return "\n".join(text) + "\n"


def pulse_source(name, node, low, high, delay, width, period=None, edge=0.02,
                 resistive=True):
    """PULSE source in us, edges centred on the nominal switching times."""
    start = delay - edge / 2
    flat = width - edge
    args = f"{low} {high} {start}u {edge}u {edge}u {flat}u"
    if period:
        args += f" {period}u"
    if resistive:
        return (f"v{name} {node}_src 0 pulse({args})\n"
                f"r{name} {node}_src {node} 1k\n")
    return f"v{name} {node} 0 pulse({args})\n"


def reset_sources(frame_zero=FRAME_ZERO, reset_width=2.0, resistive=True,
                  frames=None):
    """RST_B low for reset_width before each frame start, RST its complement.

    frames lists further frame starts (us of simulation time) after the first.
    """
    starts = [frame_zero] + list(frames or [])
    edge = 0.2
    points_b = [(0.0, 0.0)]
    points = [(0.0, VDD)]
    for index, start in enumerate(starts):
        if index > 0:
            fall = start - reset_width - edge / 2
            points_b += [(fall, VDD), (fall + edge, 0.0)]
            points += [(fall, 0.0), (fall + edge, VDD)]
        rise = start - edge / 2
        points_b += [(rise, 0.0), (rise + edge, VDD)]
        points += [(rise, VDD), (rise + edge, 0.0)]

    def pwl(values):
        return " ".join(f"{t:.4f}u {v}" for t, v in values)

    text = ""
    for name, node, values in (("rstb", "rstb", points_b), ("rst", "rst", points)):
        if resistive:
            text += f"v{name} {node}_src 0 pwl({pwl(values)})\nr{name} {node}_src {node} 1k\n"
        else:
            text += f"v{name} {node} 0 pwl({pwl(values)})\n"
    return text


def gray_bus(frame_zero=FRAME_ZERO, shift=0.0, resistive=True, cclk=True):
    """Low nibble of the Gray counter and CCLK as periodic pulses.

    Gray bit i is high for counts 2**i .. 3*2**i - 1 of every 2**(i+2) counts.
    """
    text = ""
    for bit in range(4):
        unit = 2 ** bit
        text += pulse_source(f"d{bit}", f"d{bit}", 0, VDD,
                             frame_zero + shift + unit, 2 * unit, 4 * unit,
                             resistive=resistive)
    if cclk:
        text += pulse_source("cclk", "cclk", 0, VDD, frame_zero + shift + 15, 1, 16,
                             resistive=resistive)
    else:
        text += "vcclk cclk 0 0\n"
    return text


def idle_reads():
    return "vrmre rmre 0 0\nvrrre rrre 0 0\n"


def pixel(design_node="xdut", bus=("d0", "d1", "d2", "d3"), vbn="vbn"):
    d0, d1, d2, d3 = bus
    return (f"{design_node} vdd 0 rstb rst vref {vbn} {d0} {d1} {d2} {d3} cclk rmre rrre "
            "rbl0 rbl1 rbl2 rbl3 prdy pwm_pixel\n"
            "vrbl0 rbl0 0 3.3\nvrbl1 rbl1 0 3.3\nvrbl2 rbl2 0 3.3\nvrbl3 rbl3 0 3.3\n"
            "vprdy prdy 0 3.3\n")


def gray(n):
    return n ^ (n >> 1)


def nibble_step(nibble, near):
    """Step within +-8 of near whose Gray low nibble is nibble."""
    best = None
    for step in range(int(near) - 8, int(near) + 9):
        if gray(step) & 15 == nibble:
            if best is None or abs(step - near) < abs(best - near):
                best = step
    return best
