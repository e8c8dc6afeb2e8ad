"""Pixel sizing file."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rhips.errors import RhipsError

DEFAULT_SIZING = Path("sizing/pwm_pixel.toml")

DEVICES = ("reset", "cancel", "pair", "load", "tail", "stage2_p", "stage2_n", "stage2_switch",
           "latch", "write", "read", "select")

# Smallest drawable thick-oxide device and the longest that the model bins cover
MIN_WIDTH = 0.42
MIN_LENGTH = 0.5
MAX_LENGTH = 20.0

# Equal fingers of at most 4.2 um that the comparator layout draws, by device. Row A
# holds a third tail finger beside a one-finger sink, and the stage-2 switch is never split.
MAX_FINGER_WIDTH = 4.2
MAX_FINGERS = {"pair": 2, "load": 2, "tail": 3, "stage2_p": 2, "stage2_n": 2, "stage2_switch": 1}


def widest(name):
    """Widest drawable W of a comparator device, in um."""
    return round(MAX_FINGERS[name] * MAX_FINGER_WIDTH, 6)


@dataclass(frozen=True)
class Size:
    w: float
    l: float


@dataclass(frozen=True)
class Sizing:
    devices: dict
    photodiode_side: float
    source: Path

    def __getitem__(self, name):
        return self.devices[name]


def _number(table, key, where):
    if key not in table:
        raise RhipsError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RhipsError(f"{where}: field '{key}' is not a number")
    if value <= 0:
        raise RhipsError(f"{where}: field '{key}' must be positive, got {value}")
    return float(value)


def _line_of(text, table, key=None):
    """Line number of a table header, or of a key inside that table."""
    inside = table is None
    for number, line in enumerate(text.splitlines(), 1):
        header = re.match(r"\s*\[\s*([^\]]+?)\s*\]", line)
        if header:
            inside = header.group(1) == table
            if inside and key is None:
                return number
        elif inside and key is not None and re.match(rf"\s*\"?{re.escape(key)}\"?\s*=", line):
            return number
    return "?"


def _refuse_unknown(path, text, data):
    """Refuse tables and keys that no generator reads, so that a misspelt one is never ignored."""
    known = {name: ("w", "l") for name in DEVICES}
    known["photodiode"] = ("side",)
    for table, fields in data.items():
        if not isinstance(fields, dict):
            line = _line_of(text, None, table)
            raise RhipsError(f"{path}:{line}: unknown field '{table}' outside every table")
        if table not in known:
            raise RhipsError(f"{path}:{_line_of(text, table)}: unknown table [{table}] "
                             f"(known: {', '.join(known)})")
        for key in fields:
            if key not in known[table]:
                raise RhipsError(f"{path}:{_line_of(text, table, key)}: unknown field '{key}' in "
                                 f"[{table}] (known: {', '.join(known[table])})")


def load_sizing(path=DEFAULT_SIZING):
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"sizing file {path} is missing")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RhipsError(f"{path}: garbled sizing file ({error})") from None
    _refuse_unknown(path, text, data)

    devices = {}
    for name in DEVICES:
        if name not in data or not isinstance(data[name], dict):
            raise RhipsError(f"{path}: missing table [{name}]")
        where = f"{path} [{name}]"
        size = Size(_number(data[name], "w", where), _number(data[name], "l", where))
        if size.w < MIN_WIDTH - 1e-9 or size.l < MIN_LENGTH - 1e-9:
            raise RhipsError(f"{where}: {size.w}/{size.l} is below the smallest device "
                             f"{MIN_WIDTH}/{MIN_LENGTH}")
        if size.l > MAX_LENGTH + 1e-9:
            raise RhipsError(f"{where}: L = {size.l} um is beyond the model bins "
                             f"({MAX_LENGTH} um); draw a series stack instead")
        if name in MAX_FINGERS and size.w > widest(name) + 1e-9:
            count = MAX_FINGERS[name]
            raise RhipsError(f"{where}: W = {size.w:g} um is wider than the comparator layout "
                             f"draws, at most {count} finger{'s' if count > 1 else ''} of "
                             f"{MAX_FINGER_WIDTH} um ({widest(name):g} um)")
        devices[name] = size

    if "photodiode" not in data or not isinstance(data["photodiode"], dict):
        raise RhipsError(f"{path}: missing table [photodiode]")
    side = _number(data["photodiode"], "side", f"{path} [photodiode]")
    return Sizing(devices=devices, photodiode_side=side, source=path)
