import bisect
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ParameterError

FIGURES = {
    "clock_period": "s",
    "count_clocks": "clocks",
    "synchroniser_clocks": "clocks",
    "release_delay": "s",
    "comp_buffer_delay": "s",
    "preamp_offset": "V",
    "preamp_noise": "V",
    "ramp_start": "V",
    "ramp_slope": "V/s",
    "ramp_curvature": "V/s2",
    "first_step_lag": "s",
}

# least points a table needs, and its units as abscissa and ordinate
TABLES = {
    "preamp_transfer": (9, "V", "V"),
    "comparator_level": (9, "V", "V"),
    "comparator_delay": (9, "V", "s"),
}


@dataclass(frozen=True)
class Table:
    x: tuple
    y: tuple

    def __call__(self, value):
        x, y = self.x, self.y
        index = bisect.bisect_right(x, value) - 1
        index = min(max(index, 0), len(x) - 2)
        share = (value - x[index]) / (x[index + 1] - x[index])
        return y[index] + share * (y[index + 1] - y[index])

    def slope_at(self, value):
        index = min(max(bisect.bisect_right(self.x, value) - 1, 0), len(self.x) - 2)
        return (self.y[index + 1] - self.y[index]) / (self.x[index + 1] - self.x[index])


@dataclass(frozen=True)
class Parameters:
    corner: str
    figures: dict
    tables: dict
    path: Path | None = None
    # modes that the characterisation could not give, with the reason
    unavailable: dict = field(default_factory=dict)


def _number(value, path, field):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: field {field} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{path}: field {field} is not finite: {value!r}")
    return float(value)


def _text(entry, key, path, field):
    if key not in entry:
        raise ParameterError(f"{path}: field {field}.{key} is missing")
    if not isinstance(entry[key], str) or not entry[key]:
        raise ParameterError(f"{path}: field {field}.{key} is not a name")
    return entry[key]


def _entry(section, name, path, field):
    if not isinstance(section, dict) or name not in section:
        raise ParameterError(f"{path}: field {field} is missing")
    entry = section[name]
    if not isinstance(entry, dict):
        raise ParameterError(f"{path}: field {field} is not a table of value, unit and bench")
    _text(entry, "bench", path, field)
    return entry


def _figure(section, name, unit, path):
    field = f"figures.{name}"
    entry = _entry(section, name, path, field)
    found = _text(entry, "unit", path, field)
    if unit is not None and found != unit:
        raise ParameterError(f"{path}: field {field}.unit is {entry['unit']!r}, expected {unit!r}")
    if "value" not in entry:
        raise ParameterError(f"{path}: field {field}.value is missing")
    return _number(entry["value"], path, f"{field}.value")


def _table(section, name, least, units, path):
    field = f"tables.{name}"
    entry = _entry(section, name, path, field)
    for key, unit in zip(("x_unit", "unit"), units):
        if _text(entry, key, path, field) != unit:
            raise ParameterError(f"{path}: field {field}.{key} is {entry[key]!r}, expected {unit!r}")
    columns = []
    for key in ("x", "y"):
        if key not in entry:
            raise ParameterError(f"{path}: field {field}.{key} is missing")
        if not isinstance(entry[key], list):
            raise ParameterError(f"{path}: field {field}.{key} is not a list")
        columns.append(tuple(_number(value, path, f"{field}.{key}[{index}]")
                             for index, value in enumerate(entry[key])))
    x, y = columns
    if len(x) != len(y):
        raise ParameterError(f"{path}: field {field} has {len(x)} x and {len(y)} y values")
    if len(x) < least:
        raise ParameterError(f"{path}: field {field} has {len(x)} points, at least {least} are needed")
    if any(later <= earlier for earlier, later in zip(x, x[1:])):
        raise ParameterError(f"{path}: field {field}.x does not rise")
    return Table(x, y)


def parse_parameters(data, path=None):
    source = path
    path = path or "<parameters>"
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a JSON object")
    if "corner" not in data:
        raise ParameterError(f"{path}: field corner is missing")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"{path}: field corner is not a name")
    for section in ("figures", "tables"):
        if not isinstance(data.get(section), dict):
            raise ParameterError(f"{path}: field {section} is missing")

    figures = {name: _figure(data["figures"], name, unit, path) for name, unit in FIGURES.items()}
    for name in data["figures"]:
        if name not in figures:
            figures[name] = _figure(data["figures"], name, None, path)
    tables = {name: _table(data["tables"], name, least, units, path)
              for name, (least, *units) in TABLES.items()}

    if figures["clock_period"] <= 0:
        raise ParameterError(f"{path}: field figures.clock_period must be positive")
    for name in ("count_clocks", "synchroniser_clocks"):
        if figures[name] != int(figures[name]) or figures[name] < 1:
            raise ParameterError(f"{path}: field figures.{name} must be a whole positive count")
        figures[name] = int(figures[name])
    if figures["preamp_noise"] < 0:
        raise ParameterError(f"{path}: field figures.preamp_noise must not be negative")
    if figures["ramp_slope"] <= 0:
        raise ParameterError(f"{path}: field figures.ramp_slope must be positive")

    # fine mode's figures are optional, and checked when present
    if "fine_count_clocks" in figures:
        if figures["fine_count_clocks"] != int(figures["fine_count_clocks"]) or figures["fine_count_clocks"] < 1:
            raise ParameterError(f"{path}: field figures.fine_count_clocks must be a whole positive count")
        figures["fine_count_clocks"] = int(figures["fine_count_clocks"])
    if figures.get("fine_ramp_slope", 1.0) <= 0:
        raise ParameterError(f"{path}: field figures.fine_ramp_slope must be positive")
    unavailable = data.get("unavailable", {})
    if not isinstance(unavailable, dict) or not all(isinstance(key, str) and isinstance(value, str) and value
                                                    for key, value in unavailable.items()):
        raise ParameterError(f"{path}: field unavailable must map each mode to its reason")
    return Parameters(data["corner"], figures, tables, Path(source) if source else None, dict(unavailable))


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror or error})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON, line {error.lineno}: {error.msg}") from None
    return parse_parameters(data, path)


def write_parameters(path, data):
    parse_parameters(data, path)
    path = Path(path)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
