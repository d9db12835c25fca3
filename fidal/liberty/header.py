import re
from dataclasses import dataclass

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Group


class LibertyError(ValueError):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage", "nom_temperature", "nom_process",
)

_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0,
          "ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


@dataclass
class Header:
    path: str
    group: Group
    values: dict
    time_unit: float
    cap_unit: float
    voltage_map: dict
    driver_slews: np.ndarray
    driver_volts: np.ndarray
    driver_times: np.ndarray
    operating_conditions: str
    leakage_unit: float = None
    voltage_unit: float = None

    @property
    def energy_unit(self):
        """Unit of internal power tables: voltage_unit times capacitive_load_unit, in joules."""
        return self.voltage_unit * self.cap_unit

    def __getitem__(self, name):
        return self.values[name]

    def driver_ramp(self, slew):
        """Breakpoints (time relative to the 50% point, normalized voltage) of the input edge."""
        low, high = self.driver_slews[0], self.driver_slews[-1]
        if not low * (1 - 1e-9) <= slew <= high * (1 + 1e-9):
            raise LibertyError("slew %g outside the driver waveform's index" % slew)
        slew = min(max(slew, low), high)
        times = np.array([np.interp(slew, self.driver_slews, self.driver_times[:, k])
                          for k in range(len(self.driver_volts))])
        half = np.interp(0.5, self.driver_volts, times)
        return times - half, self.driver_volts.copy()


BRACES = re.compile(r"[{}]")


def split_cells(text):
    """Header text before the first cell, and a dict of cell name to its group text."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not match:
        raise LibertyError("no cell group")
    head = text[:match.start()]
    cells = {}
    for found in re.finditer(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{", text, re.MULTILINE):
        # braces alone are walked, since a character walk of the kit's 13 MB takes seconds
        depth = 0
        for brace in BRACES.finditer(text, found.end() - 1):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                break
        else:
            raise LibertyError("cell %s is not closed" % found.group(1))
        cells[found.group(1)] = text[found.start():brace.end()]
    return head, cells


def parse(text, what):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError("cannot parse %s: %s" % (what, str(error).splitlines()[0])) from None


def _get(group, name, path):
    try:
        value = group[name]
    except KeyError:
        value = None
    except AssertionError:
        raise LibertyError("%s: %s is given more than once" % (path, name)) from None
    if value is None:
        raise LibertyError("%s: header has no %s" % (path, name))
    return value


def _number(group, name, path):
    value = _get(group, name, path)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise LibertyError("%s: %s is not a number (%r)" % (path, name, value))


_POWER_UNITS = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
_VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}


def _unit(text, path, name, units=_UNITS):
    match = re.fullmatch(r"\s*\"?\s*([0-9.]+)\s*([a-zA-Z]+)\s*\"?\s*", str(text))
    if not match or match.group(2).lower() not in units:
        raise LibertyError("%s: garbled %s %r" % (path, name, text))
    return float(match.group(1)) * units[match.group(2).lower()]


def read_header(path, text=None):
    if text is None:
        with open(path) as handle:
            text = handle.read()
    head, _ = split_cells(text)
    group = parse(head + "\n}\n", path)
    values = {name: _number(group, name, path) for name in THRESHOLDS}
    for name in THRESHOLDS[:8]:
        if not 0 < values[name] < 100:
            raise LibertyError("%s: %s = %g is not a percentage" % (path, name, values[name]))
    for edge in ("rise", "fall"):
        lower, upper = (values["slew_%s_threshold_pct_%s" % (end, edge)] for end in ("lower", "upper"))
        if not lower < upper:
            raise LibertyError("%s: slew thresholds of %s, %g and %g, are not lower then upper"
                               % (path, edge, lower, upper))
    if not 0 < values["slew_derate_from_library"] <= 1:
        raise LibertyError("%s: slew_derate_from_library = %g is not in (0, 1]"
                           % (path, values["slew_derate_from_library"]))
    time_unit = _unit(_get(group, "time_unit", path), path, "time_unit")
    leakage_unit = _unit(_get(group, "leakage_power_unit", path), path, "leakage_power_unit", _POWER_UNITS)
    voltage_unit = _unit(_get(group, "voltage_unit", path), path, "voltage_unit", _VOLTAGE_UNITS)
    load = _get(group, "capacitive_load_unit", path)
    try:
        cap_unit = float(load[0]) * _UNITS[str(load[1]).strip('"').lower()]
        if len(load) != 2:
            raise ValueError
    except (TypeError, ValueError, KeyError, IndexError):
        raise LibertyError("%s: garbled capacitive_load_unit %r" % (path, load)) from None

    voltage_map = {}
    for attribute in group.attributes:
        if attribute.name == "voltage_map":
            name, volts = attribute.value
            voltage_map[str(name).strip('"')] = float(volts)
    if not voltage_map:
        raise LibertyError("%s: header has no voltage_map" % path)

    waveforms = group.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise LibertyError("%s: header has no normalized_driver_waveform" % path)
    waveform = waveforms[0]
    slews = waveform.get_array("index_1")[0]
    volts = waveform.get_array("index_2")[0]
    times = waveform.get_array("values")
    if times.shape != (len(slews), len(volts)) or np.any(np.diff(times, axis=1) < 0):
        raise LibertyError("%s: garbled normalized_driver_waveform" % path)

    conditions = str(_get(group, "default_operating_conditions", path)).strip('"')
    if not group.get_groups("operating_conditions", conditions):
        raise LibertyError("%s: no operating_conditions group %s" % (path, conditions))

    return Header(path=str(path), group=group, values=values, time_unit=time_unit,
                  cap_unit=cap_unit, voltage_map=voltage_map, driver_slews=slews,
                  driver_volts=volts, driver_times=times, operating_conditions=conditions,
                  leakage_unit=leakage_unit, voltage_unit=voltage_unit)
