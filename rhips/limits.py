"""Specification limits."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from rhips.errors import RhipsError

DEFAULT_LIMITS = Path("signoff/pwm_pixel.limits.toml")


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    sense: str
    value: float
    unit: str
    stretch: bool

    def met(self, figure):
        return figure <= self.value if self.sense == "max" else figure >= self.value

    def margin(self, figure):
        """How far a figure is inside the limit, as a fraction of the limit (negative outside)."""
        inside = self.value - figure if self.sense == "max" else figure - self.value
        return inside / abs(self.value) if self.value else inside

    def __str__(self):
        return f"{'<=' if self.sense == 'max' else '>='} {self.value:g} {self.unit}"


def load_limits(path=DEFAULT_LIMITS):
    """Every spec row of a limits file by name."""
    path = Path(path)
    if not path.is_file():
        raise RhipsError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RhipsError(f"{path}: garbled limits file ({error})") from None

    limits = {}
    for index, row in enumerate(data.get("spec", [])):
        where = f"{path} spec row {index + 1}"
        if not isinstance(row, dict) or "name" not in row or "figure" not in row:
            raise RhipsError(f"{where}: a spec row needs a name and a figure")
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            raise RhipsError(f"{where} ({row['name']}): give exactly one of min and max")
        value = row[senses[0]]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RhipsError(f"{where} ({row['name']}): {senses[0]} is not a number")
        limits[row["name"]] = Limit(name=row["name"], figure=row["figure"], sense=senses[0],
                                    value=float(value), unit=row.get("unit", ""),
                                    stretch=bool(row.get("stretch", False)))
    return limits


def required(limits, names, path=DEFAULT_LIMITS):
    """The named rows, refusing a limits file that lacks one."""
    missing = [name for name in names if name not in limits]
    if missing:
        raise RhipsError(f"{path}: no spec row named {', '.join(missing)}")
    return {name: limits[name] for name in names}
