import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fidal import ROOT
from fidal.cells import CELLS

PATH = ROOT / "config" / "ageing.toml"

# unit of every entry, by section
COEFFICIENTS = {"C1": "1", "Phi_it": "eV", "lambda": "m", "length": "m", "K": "1/(A m s)", "B": "m2"}
SCHEMA = {
    "nmos": COEFFICIENTS,
    "pmos": COEFFICIENTS,
    "oxide": {"thickness": "m", "permittivity": "1"},
    "procedure": {"T1": "s", "substeps": "1"},
    "workload": {"frequency": "Hz", "clock_slew": "s", "data_slew": "s", "activity": "1", "load": "F"},
    "guideline": {"%s_%s" % (polarity, name): unit for polarity in ("nmos", "pmos") for name, unit in (
        ("model", "model"), ("width", "m"), ("length", "m"), ("stress_vgs", "V"), ("stress_vds", "V"))},
}
# device models that a reference device may name, by polarity
MODELS = {"nmos": ("sky130_fd_pr__nfet_01v8",), "pmos": ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")}
# entries that may be zero
MAY_BE_ZERO = {("nmos", "B"), ("pmos", "B")}
EPSILON_0 = 8.8541878128e-12


class AgeingConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    c1: float
    phi_it: float
    mean_free_path: float
    length: float
    k: float
    b: float


@dataclass(frozen=True)
class Workload:
    frequency: float
    clock_slew: float
    data_slew: float
    activity: float
    load: float
    # levels of the side inputs, by cell and pin
    sides: dict

    @property
    def cycles(self):
        """Clock cycles of one period T0: the data pin toggles every 1/activity cycles, and a
        period holds one rise and one fall."""
        return 2 * round(1 / self.activity)


@dataclass(frozen=True)
class Reference:
    """A reference device of the guideline estimate and its DC stress bias (magnitudes)."""
    model: str
    width: float
    length: float
    stress_vgs: float
    stress_vds: float


@dataclass(frozen=True)
class Ageing:
    nmos: Coefficients
    pmos: Coefficients
    c_ox: float
    t1: float
    substeps: int
    # named ages in seconds, shortest first
    ages: dict
    workload: Workload
    # every entry as written: (name, value, unit, reason)
    entries: tuple
    # reference devices of the guideline estimate, by polarity "n" and "p"
    references: dict

    def coefficients(self, polarity):
        return self.nmos if polarity == "n" else self.pmos


def _entry(where, entry, unit):
    if not isinstance(entry, dict) or set(entry) != {"value", "unit", "reason"}:
        raise AgeingConfigError("%s must hold exactly value, unit and reason" % where)
    value = entry["value"]
    if unit == "model":
        if entry["unit"] != unit or not isinstance(value, str):
            raise AgeingConfigError("%s: a device model is named by its string, unit 'model'" % where)
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise AgeingConfigError("%s gives no reason" % where)
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgeingConfigError("%s: value %r is not a number" % (where, value))
    if entry["unit"] != unit:
        raise AgeingConfigError("%s: unit %r, not %r" % (where, entry["unit"], unit))
    if not isinstance(entry["reason"], str) or not entry["reason"].strip():
        raise AgeingConfigError("%s gives no reason" % where)
    return value


def _keys(where, table, wanted):
    if not isinstance(table, dict):
        raise AgeingConfigError("%s is not a table" % where)
    missing, extra = set(wanted) - set(table), set(table) - set(wanted)
    if missing or extra:
        raise AgeingConfigError("%s: %s" % (where, "; ".join(
            part for part in ("missing %s" % ", ".join(sorted(missing)) if missing else "",
                              "unknown %s" % ", ".join(sorted(extra)) if extra else "") if part)))


def parse(text, where="config/ageing.toml"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise AgeingConfigError("%s: %s" % (where, error)) from None
    _keys(where, data, list(SCHEMA) + ["ages"])
    values, entries = {}, []
    for section, units in SCHEMA.items():
        table = {name: entry for name, entry in data[section].items() if not (section == "workload" and name == "sides")}
        _keys("%s [%s]" % (where, section), table, units)
        for name, unit in units.items():
            label = "%s.%s" % (section, name)
            value = _entry("%s %s" % (where, label), table[name], unit)
            if unit == "model":
                polarity = name.split("_")[0]
                if value not in MODELS[polarity]:
                    raise AgeingConfigError("%s %s: unknown device %r (known: %s)" % (
                        where, label, value, ", ".join(MODELS[polarity])))
                values[label] = value
                entries.append((label, value, unit, table[name]["reason"]))
                continue
            if not (value > 0 or (value == 0 and (section, name) in MAY_BE_ZERO)):
                raise AgeingConfigError("%s %s: %r is not positive" % (where, label, value))
            values[label] = value
            entries.append((label, value, unit, table[name]["reason"]))

    if not isinstance(values["procedure.substeps"], int):
        raise AgeingConfigError("%s procedure.substeps: %r is not a whole count" % (where, values["procedure.substeps"]))
    activity = values["workload.activity"]
    if activity > 1 or abs(1 / activity - round(1 / activity)) > 1e-9:
        raise AgeingConfigError("%s workload.activity: %r is not one over a whole count of cycles" % (where, activity))

    ages = {}
    if not isinstance(data["ages"], dict) or not data["ages"]:
        raise AgeingConfigError("%s names no age" % where)
    for name, entry in data["ages"].items():
        seconds = _entry("%s ages.%s" % (where, name), entry, "s")
        if not seconds > 0:
            raise AgeingConfigError("%s ages.%s: %r is not positive" % (where, name, seconds))
        ages[name] = seconds
        entries.append(("ages.%s" % name, seconds, "s", entry["reason"]))
    ages = dict(sorted(ages.items(), key=lambda item: item[1]))

    sides = {}
    for cell_key, pins in data["workload"].get("sides", {}).items():
        if cell_key not in CELLS:
            raise AgeingConfigError("%s workload.sides: no cell %s" % (where, cell_key))
        description = CELLS[cell_key]
        allowed = set(description.inputs()) - {description.clock, workload_data(description)}
        _keys("%s workload.sides.%s" % (where, cell_key), pins, [p for p in pins if p in allowed])
        sides[cell_key] = {}
        for pin, entry in pins.items():
            level = _entry("%s workload.sides.%s.%s" % (where, cell_key, pin), entry, "level")
            if level not in (0, 1):
                raise AgeingConfigError("%s workload.sides.%s.%s: level %r" % (where, cell_key, pin, level))
            sides[cell_key][pin] = int(level)
            entries.append(("workload.sides.%s.%s" % (cell_key, pin), level, "level", entry["reason"]))
    for cell_key, description in CELLS.items():
        wanted = set(description.inputs()) - {description.clock, workload_data(description)}
        if set(sides.get(cell_key, {})) != wanted:
            raise AgeingConfigError("%s workload.sides.%s: the levels of %s are needed" % (
                where, cell_key, ", ".join(sorted(wanted)) or "no pin"))

    def coefficients(polarity):
        return Coefficients(*(values["%s.%s" % (polarity, name)] for name in COEFFICIENTS))

    c_ox = values["oxide.permittivity"] * EPSILON_0 / values["oxide.thickness"]
    workload = Workload(values["workload.frequency"], values["workload.clock_slew"], values["workload.data_slew"],
                        activity, values["workload.load"], sides)
    references = {polarity[0]: Reference(*(values["guideline.%s_%s" % (polarity, name)] for name in (
        "model", "width", "length", "stress_vgs", "stress_vds"))) for polarity in ("nmos", "pmos")}
    return Ageing(coefficients("nmos"), coefficients("pmos"), c_ox, values["procedure.T1"],
                  values["procedure.substeps"], ages, workload, tuple(entries), references)


def workload_data(description):
    """The pin that carries the workload's data: the latch's D, the clock gate's GATE, a
    flop's first data pin."""
    return description.latch["data_in"] if description.latch else description.data[0]


def load(path=PATH):
    path = Path(path)
    return parse(path.read_text(), str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path))


def lines(config):
    """Every entry, for the head of a report."""
    return ["  %-34s %-12s %-10s %s" % (name, value if isinstance(value, str) else "%.6g" % value, unit, reason)
            for name, value, unit, reason in config.entries]
