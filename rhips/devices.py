"""Device models and schematic instances."""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PHOTODIODE = "sky130_fd_pr__diode_pw2nd_05v5"

# Supply
VDD = 3.3

MODELS = {"nfet": NFET, "pfet": PFET}

# Source and drain length of Magic's thick-oxide devices with one contact row, as the
# extraction reports it (ad = 0.29 w). The schematic carries the same junctions, so
# that its leakage and node capacitance match the drawn cell before extraction.
DIFFUSION_LENGTH = 0.29


def junctions(w):
    """Source and drain area and perimeter of one drawn device of width w (um)."""
    area = DIFFUSION_LENGTH * w
    perimeter = 2 * (w + DIFFUSION_LENGTH)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def mosfet(name, nodes, kind, w, l):
    """One SPICE line of a thick-oxide device with its junctions."""
    return f"{name} {nodes} {MODELS[kind]} w={w:g} l={l:g} {junctions(w)}"
