"""Sizing file."""

import json
import re
import tomllib

import pytest

from rhips import cli
from rhips.errors import RhipsError
from rhips.sizing import (DEVICES, MAX_FINGER_WIDTH, MAX_FINGERS, MAX_LENGTH, MIN_WIDTH, Size,
                          load_sizing, widest)


@pytest.fixture
def committed(repo_root):
    return repo_root / "sizing" / "pwm_pixel.toml"


def write_toml(path, data):
    lines = []
    for table, fields in data.items():
        lines.append(f"[{table}]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in fields.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def edited(committed, tmp_path, change):
    """A copy of the committed sizing with one change applied to its tables."""
    data = tomllib.loads(committed.read_text())
    change(data)
    return write_toml(tmp_path / "sizing.toml", data)


def rejects(path, pattern=""):
    with pytest.raises(RhipsError, match=re.escape(str(path))) as caught:
        load_sizing(path)
    print(f"\nrejected: {caught.value}", flush=True)
    assert re.search(pattern, str(caught.value))


def test_committed_sizing_loads(committed):
    sizing = load_sizing(committed)
    print(f"\nloaded {len(sizing.devices)} devices, photodiode side {sizing.photodiode_side} um",
          flush=True)
    assert set(sizing.devices) == set(DEVICES)
    # Devices that the sizer holds: the balanced reset pair and the reference length on VBN
    assert sizing["reset"] == Size(2.1, 0.5) and sizing["cancel"] == Size(0.42, 0.5)
    assert sizing["tail"].l == 2.0 and sizing["stage2_n"].l == 2.0
    assert sizing["stage2_switch"] == Size(0.42, 0.5)
    assert 8.0 <= sizing.photodiode_side <= 14.0
    assert sizing.source == committed


def test_copy_loads_unchanged(committed, tmp_path):
    path = edited(committed, tmp_path, lambda data: None)
    assert load_sizing(path).devices == load_sizing(committed).devices


def test_missing_file_fails(tmp_path):
    rejects(tmp_path / "absent.toml", "missing")


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[reset\nw = 2.1\n")
    rejects(path, "garbled")


@pytest.mark.parametrize("table", ["latch", "stage2_switch", "photodiode"])
def test_missing_table_fails(committed, tmp_path, table):
    path = edited(committed, tmp_path, lambda data: data.pop(table))
    rejects(path, rf"missing table \[{table}\]")


@pytest.mark.parametrize("table, key", [("reset", "l"), ("write", "w"), ("photodiode", "side")])
def test_missing_field_fails(committed, tmp_path, table, key):
    path = edited(committed, tmp_path, lambda data: data[table].pop(key))
    rejects(path, f"missing field '{key}'")


@pytest.mark.parametrize("value", ["wide", True, [1.0]])
def test_non_number_fails(committed, tmp_path, value):
    path = edited(committed, tmp_path, lambda data: data["pair"].update(w=value))
    rejects(path, "not a number")


@pytest.mark.parametrize("table, key", [("load", "l"), ("cancel", "w"), ("photodiode", "side")])
def test_negative_value_fails(committed, tmp_path, table, key):
    path = edited(committed, tmp_path, lambda data: data[table].update({key: -0.5}))
    rejects(path, "must be positive")


@pytest.mark.parametrize("width, good", [(0.42, True), (0.41, False)])
def test_width_limit(committed, tmp_path, width, good):
    assert MIN_WIDTH == 0.42
    path = edited(committed, tmp_path, lambda data: data["select"].update(w=width))
    if good:
        assert load_sizing(path)["select"].w == width
    else:
        rejects(path, "below the smallest device")


@pytest.mark.parametrize("length, good", [(20.0, True), (20.01, False), (25.0, False)])
def test_length_limit(committed, tmp_path, length, good):
    assert MAX_LENGTH == 20.0
    path = edited(committed, tmp_path, lambda data: data["load"].update(l=length))
    if good:
        assert load_sizing(path)["load"].l == length
    else:
        rejects(path, "beyond the model bins")


def test_finger_limits_by_device():
    print(f"\nfingers of {MAX_FINGER_WIDTH} um at most: {MAX_FINGERS}", flush=True)
    assert MAX_FINGER_WIDTH == 4.2
    assert MAX_FINGERS == {"pair": 2, "load": 2, "tail": 3, "stage2_p": 2, "stage2_n": 2, "stage2_switch": 1}
    assert [widest(name) for name in ("tail", "pair", "stage2_switch")] == [12.6, 8.4, 4.2]


@pytest.mark.parametrize("table, width, good", [("pair", 8.4, True), ("pair", 8.41, False),
                                                ("stage2_p", 8.4, True), ("stage2_p", 8.41, False),
                                                ("tail", 12.6, True), ("tail", 12.61, False),
                                                ("stage2_n", 8.41, False),
                                                ("stage2_switch", 4.2, True), ("stage2_switch", 4.21, False)])
def test_comparator_finger_limit(committed, tmp_path, table, width, good):
    path = edited(committed, tmp_path, lambda data: data[table].update(w=width))
    if good:
        assert load_sizing(path)[table].w == width
    else:
        rejects(path, rf"\[{table}\]: W = {width:g} um is wider than the comparator layout draws")


def test_switch_refusal_names_one_finger(committed, tmp_path):
    path = edited(committed, tmp_path, lambda data: data["stage2_switch"].update(w=8.4))
    rejects(path, r"\[stage2_switch\]: W = 8.4 um .* at most 1 finger of 4.2 um \(4.2 um\)$")


def test_cells_refuses_a_50um_pair_before_any_netlist(repo_root, tmp_path, capsys):
    # Refuse the seen case for the finger count, never for the grid of a 4.167 um finger
    path = repo_root / "tests" / "cases" / "sizing_pair_50um.toml"
    code = cli.main(["cells", "--netlist-only", "--sizing", str(path),
                     "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"\nrhips cells exit {code}: {error.strip()}", flush=True)
    assert code != 0
    assert f"{path} [pair]: W = 50 um is wider than the comparator layout draws, at most 2 fingers" in error
    assert "grid" not in error
    assert not (tmp_path / "build" / "spice").exists()


def test_cells_rejects_bad_sizing(committed, tmp_path, capsys):
    path = edited(committed, tmp_path, lambda data: data["select"].update(w=0.41))
    code = cli.main(["cells", "--netlist-only", "--sizing", str(path),
                     "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"\nrhips cells exit {code}: {error.strip()}", flush=True)
    assert code != 0
    assert str(path) in error
    assert not (tmp_path / "build" / "spice" / "pwm_pixel.spice").exists()


def test_netlist_from_committed_sizing(committed, tmp_path):
    # Write the netlist through the command line
    build = tmp_path / "build"
    assert cli.main(["cells", "--netlist-only", "--sizing", str(committed),
                     "--build", str(build)]) == 0
    lines = (build / "spice" / "pwm_pixel.spice").read_text().splitlines()

    # Check that no instance uses a multiplier
    instances = [line.split() for line in lines if line[:1].lower() == "x"]
    print(f"\n{len(instances)} instances", flush=True)
    assert instances
    assert not [fields for fields in instances
                if any(field.lower().startswith("m=") for field in fields)]

    # Check the photodiode geometry against the sizing file's side
    side = load_sizing(committed).photodiode_side
    diodes = [fields for fields in instances if "sky130_fd_pr__diode_pw2nd_05v5" in fields]
    print(f"photodiode: {' '.join(diodes[0])}, side {side} um", flush=True)
    assert len(diodes) == 1
    assert diodes[0][1:3] == ["VSS", "PD"]
    assert f"area={side * side:g}" in diodes[0] and f"perim={4 * side:g}" in diodes[0]

    # Check that WWL gates the stage-2 sink through the comparator's switch
    subckt = next(line.split() for line in lines if line.startswith(".subckt comparator "))
    switch = next(fields for fields in instances if fields[0] == "xswitch")
    sinks = [fields for fields in instances if fields[0].startswith("xsink")]
    comp = next(fields for fields in instances if fields[0] == "xcomp")
    print(f"comparator ports {subckt[2:]}, {' '.join(switch[:6])}, pixel {' '.join(comp)}", flush=True)
    assert subckt[2:] == ["INP", "INM", "VBN", "OUT", "ENABLE", "VDD", "VSS"]
    assert switch[1:5] == ["OUT", "ENABLE", "SINK", "VSS"] and "w=0.42" in switch and "l=0.5" in switch
    assert sinks and all(fields[1:5] == ["SINK", "VBN", "VSS", "VSS"] for fields in sinks)
    assert comp[1:-1] == ["PD", "VREF", "VBN", "COMP", "WWL", "VDD", "VSS"]


@pytest.mark.parametrize("table, key", [("tail", "wdith"), ("photodiode", "area")])
def test_unknown_field_fails_with_line(committed, tmp_path, table, key):
    text = committed.read_text().replace(f"[{table}]\n", f"[{table}]\n{key} = 9.0\n")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    line = text.splitlines().index(f"{key} = 9.0") + 1
    rejects(path, rf":{line}: unknown field '{key}' in \[{table}\]")


def test_unknown_table_fails_with_line(committed, tmp_path):
    text = committed.read_text() + "\n[tial]\nw = 9.0\nl = 2.0\n"
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    line = text.splitlines().index("[tial]") + 1
    rejects(path, rf":{line}: unknown table \[tial\]")


def test_cells_without_magic_fails_in_one_line(committed, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code = cli.main(["cells", "--sizing", str(committed), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"\nrhips cells exit {code}: {error.strip()}", flush=True)
    assert code != 0
    assert error.strip() == "rhips: error: magic is not on PATH"


def test_field_outside_tables_fails_with_line(committed, tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("# sizing\nscale = 2.0\n\n" + committed.read_text())
    rejects(path, r":2: unknown field 'scale' outside every table")
