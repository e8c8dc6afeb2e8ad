"""Array netlister, tiler and dummy pixel."""

import re
import subprocess
import sys
import time

import klayout.db as db
import pytest

from conftest import REPO
from rhips import bench, spice
from rhips.array import netlist, tiler
from rhips.bench import header, supplies
from rhips.cells import dummy_pixel, pixel_layout, strap
from rhips.cells.pixel_layout import lines
from rhips.errors import RhipsError
from rhips.sizing import load_sizing

SIZING = REPO / "sizing" / "pwm_pixel.toml"

# Label layers that Magic writes for metal 2 and metal 3
LABEL_LAYERS = {"metal2": (69, 5), "metal3": (70, 5)}


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def small_array(sizing, tmp_path_factory):
    """A 2 x 2 array drawn from scratch in its own build folder."""
    build = tmp_path_factory.mktemp("build")
    started = time.monotonic()
    pixel_layout.build(sizing, build)
    dummy_pixel.build(sizing, build)
    strap.build(lines(sizing, build), build)
    print("\n" + tiler.build(2, 2, lines(sizing, build), build), flush=True)
    print(f"drew the 2 x 2 array in {time.monotonic() - started:.1f} s", flush=True)
    return build


def mag_ports(text):
    """Port labels of a .mag file, in port order."""
    found = re.findall(r"^[rf]label (\S+) .* (\S+)\nport (\d+) ", text, re.M)
    return [name for _, name, _ in sorted(found, key=lambda entry: int(entry[2]))]


def test_port_list_names_rows_and_columns():
    names = netlist.ports(3, 5)
    print(f"\n3 x 5 array: {len(names)} ports, {names[:6]} ...", flush=True)
    assert names[:4] == ["VDD", "VSS", "VREF", "VBN"]
    for wanted in ("RMRE_2", "RRRE_2", "RST_B_0", "RST_1", "CCLK_2", "D0_4", "RBL2_4", "PRDY_0"):
        assert wanted in names
    assert "RMRE_3" not in names and "D0_5" not in names
    assert len(names) == 4 + 3 * len(netlist.ROW_PORTS) + 5 * len(netlist.COLUMN_PORTS)
    assert len(set(names)) == len(names)


def test_netlist_repeats_every_instance(sizing):
    for rows, cols in ((16, 16), (2, 3)):
        text = netlist.netlist(sizing, rows, cols)
        pixels = len(re.findall(r"^xpixel_", text, re.M))
        dummies = len(re.findall(r"^xdummy_", text, re.M))
        straps = len(re.findall(r"^xstrap_", text, re.M))
        print(f"\n{rows} x {cols}: {pixels} pixels, {dummies} dummies, {straps} straps", flush=True)
        assert pixels == rows * cols
        assert dummies == (rows + 2) * (cols + 2) - rows * cols
        assert straps == 2 * (rows + 2)
        assert not re.search(r"\bm\s*=", text, re.I)
        for name in ("gain_cell", "comparator", "fire_latch", "pwm_pixel", "dummy_pixel", "strap",
                     netlist.cell_name(rows, cols)):
            assert f".subckt {name} " in text


def test_pixel_instances_take_their_row_and_column(sizing):
    text = netlist.netlist(sizing, 3, 4)
    line = next(line for line in text.splitlines() if line.startswith("xpixel_2_1 "))
    nets = line.split()[1:-1]
    wanted = dict(zip(("VDD VSS RST_B RST VREF VBN D0 D1 D2 D3 CCLK RMRE RRRE "
                       "RBL0 RBL1 RBL2 RBL3 PRDY").split(), nets))
    assert wanted["RST_B"] == "RST_B_2" and wanted["RRRE"] == "RRRE_2"
    assert wanted["D3"] == "D3_1" and wanted["PRDY"] == "PRDY_1"
    assert wanted["VREF"] == "VREF"


@pytest.mark.parametrize("size", ["1x4", "17x2", "0x0", "4"])
def test_refused_sizes(size):
    with pytest.raises(RhipsError):
        netlist.parse_size(size)


@pytest.mark.parametrize("arguments", [["cells", "--netlist-only", "--array", "1x4"],
                                       ["array", "--rows", "17", "--cols", "2", "--netlist-only"]])
def test_command_refuses_size_outside_range(arguments, tmp_path):
    result = subprocess.run([sys.executable, "-m", "rhips", *arguments, "--build", str(tmp_path)],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    print(f"\n{' '.join(arguments)}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "outside the range 2x2 to 16x16" in result.stderr
    assert not list(tmp_path.rglob("*.spice"))


def test_dummy_ties(sizing):
    text = dummy_pixel.subckt(sizing)
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert text.splitlines()[0].split()[2:] == ["VDD", "VSS", "VREF", "VBN"]
    assert devices["xreset"][2] == "VSS"
    assert devices["xcancel"][2] == "VDD"
    assert devices["xlatch"][2] == "VDD"
    assert devices["xcomp"][1:6] == ["PD", "VREF", "VBN", "COMP", "WWL"]
    for bit in range(4):
        data, word_line, select, line = devices[f"xmem{bit}"][1:5]
        assert (data, word_line, select) == ("VSS", "WWL", "VSS")
        assert line not in netlist.COLUMN_PORTS
    data, clock, select, line = devices["xcycle"][1:5]
    assert (data, clock, select) == ("FIRED", "VDD", "VSS")
    assert line != "PRDY"


def test_dummy_is_held_and_draws_its_bias(sizing, tmp_path):
    deck_path = tmp_path / "dummy_pixel.spice"
    deck_path.write_text(dummy_pixel.netlist(sizing))
    deck = [*header("dummy pixel operating point", deck_path, "tt"), *supplies(),
            "vmeter VDD VDD_DUT 0", "xdut VDD_DUT 0 VREF VBN dummy_pixel",
            ".control", "op",
            "let supply = i(vmeter)", "print supply v(xdut.pd) v(xdut.comp) v(xdut.fired) v(xdut.wwl) v(xdut.sn0) v(xdut.snr)",
            ".endc", ".end"]
    started = time.monotonic()
    figures = spice.run("\n".join(deck) + "\n", "dummy_op", tmp_path / "runs",
                        expect=("supply", "v(xdut.wwl)"))
    current = figures["supply"]
    print(f"\ndummy at tt 27 C: {1e9 * current:.1f} nA, WWL {figures['v(xdut.wwl)']:.3f} V, "
          f"SN0 {figures['v(xdut.sn0)']:.3g} V, in {time.monotonic() - started:.1f} s", flush=True)

    # The comparator's first stage draws the tail's mirrored bias and nothing else, within 20 %
    tail = bench.BIAS_CURRENT * (sizing["tail"].w / sizing["tail"].l) / (bench.BIAS_WIDTH / bench.BIAS_LENGTH)
    print(f"tail mirror {1e9 * tail:.1f} nA by hand", flush=True)
    assert current == pytest.approx(tail, rel=0.2)
    assert figures["v(xdut.pd)"] > 3.29 and figures["v(xdut.wwl)"] > 3.29
    for node in ("comp", "fired", "sn0", "snr"):
        assert abs(figures[f"v(xdut.{node})"]) < 0.01


def test_drawn_port_order_equals_port_list(small_array):
    text = (small_array / "mag" / "pwm_array2x2.mag").read_text()
    drawn = mag_ports(text)
    print(f"\n{len(drawn)} ports in the drawn 2 x 2 array", flush=True)
    assert drawn == netlist.ports(2, 2)


def test_drawn_labels_sit_on_the_edges(small_array, sizing):
    layout = db.Layout()
    layout.read(str(small_array / "gds" / "pwm_array2x2.gds"))
    top = layout.cell("pwm_array2x2")
    box = top.dbbox()
    found = {}
    for layer, (number, datatype) in LABEL_LAYERS.items():
        index = layout.find_layer(number, datatype)
        assert index is not None, f"no {layer} labels"
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (layer, shape.dtext.x, shape.dtext.y)
    for name in netlist.ports(2, 2):
        assert name in found, f"port {name} has no label in the top cell"
        layer, x, y = found[name]
        base = name.rsplit("_", 1)[0]
        if base in netlist.ROW_PORTS:
            assert layer == "metal3" and x < 0.5, f"{name} at ({x}, {y})"
        else:
            assert layer == "metal2" and y > box.top - 0.5, f"{name} at ({x}, {y})"
    print(f"\n{len(found)} labels, rows at x = 0 and columns at y = {box.top:.2f} um", flush=True)


def test_array_holds_the_cells_as_instances(small_array):
    layout = db.Layout()
    layout.read(str(small_array / "gds" / "pwm_array2x2.gds"))
    top = layout.cell("pwm_array2x2")
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    print(f"\ninstances {counts}", flush=True)
    assert counts == {"pwm_pixel": 4, "dummy_pixel": 12, "strap": 8}
