import copy
import math
import re

import numpy as np

from fidal.cells import cell as describe
from fidal.cells import names
from fidal.liberty.header import parse, split_cells

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


def _q(text):
    return '"%s"' % text


def _numbers(values, scale, digits=7):
    return ", ".join("%.*f" % (digits, v / scale) for v in values)


class Writer:
    def __init__(self, lines=None, depth=0):
        self.lines = lines if lines is not None else []
        self.depth = depth

    def attr(self, name, value):
        self.lines.append("%s%s : %s;" % ("    " * self.depth, name, value))

    def complex(self, name, *rows):
        pad = "    " * self.depth
        if len(rows) == 1:
            self.lines.append('%s%s("%s");' % (pad, name, rows[0]))
        else:
            joined = (", \\\n%s    " % pad).join('"%s"' % r for r in rows)
            self.lines.append("%s%s(%s);" % (pad, name, joined))

    def group(self, name, arg=""):
        self.lines.append("%s%s (%s) {" % ("    " * self.depth, name, arg))
        return _Block(self)


class _Block:
    def __init__(self, writer):
        self.writer = writer

    def __enter__(self):
        self.writer.depth += 1
        return self.writer

    def __exit__(self, *exc):
        self.writer.depth -= 1
        self.writer.lines.append("%s}" % ("    " * self.writer.depth))


def template_name(kind, shape):
    if kind == "delay":
        return "del_1_%d_%d" % shape
    if kind == "input_power":
        return "power_inputs_%d" % shape
    if kind == "output_power":
        return "power_outputs_%d_%d" % shape
    if kind != "constraint":
        raise ValueError("no table template for %r" % kind)
    if len(shape) == 1 or shape[1] == 0:
        return "constraint_%d_0_1" % shape[0]
    return "vio_%d_%d_1" % shape


TEMPLATE_VARIABLES = {
    "del": ("input_net_transition", "total_output_net_capacitance"),
    "vio": ("related_pin_transition", "constrained_pin_transition"),
    "constraint": ("related_pin_transition",),
    "power_inputs": ("input_transition_time",),
    "power_outputs": ("input_transition_time", "total_output_net_capacitance"),
}


def _template_kind(name):
    return "_".join(name.split("_")[:2]) if name.startswith("power_") else name.split("_")[0]


def template_text(name):
    kind = _template_kind(name)
    sizes = [int(x) for x in re.findall(r"\d+", name)]
    if kind == "del":
        sizes = sizes[1:]
    out = Writer(depth=1)
    with out.group("power_lut_template" if kind.startswith("power") else "lu_table_template", _q(name)):
        for position, variable in enumerate(TEMPLATE_VARIABLES[kind]):
            out.attr("variable_%d" % (position + 1), _q(variable))
        for position in range(len(TEMPLATE_VARIABLES[kind])):
            out.complex("index_%d" % (position + 1), ", ".join(str(k + 1) for k in range(sizes[position])))
    return "\n".join(out.lines)


def header_text(header, library_name, templates, comment):
    group = copy.deepcopy(header.group)
    group.args = [_q(library_name)]
    # the kit's table templates give way to the project's; the driver waveform keeps its own
    group.groups = [g for g in group.groups if g.group_name not in ("power_lut_template", "cell")
                    and not (g.group_name == "lu_table_template"
                             and str(g.args[0]).strip('"') != "driver_waveform_template")]
    text = str(group).rstrip()
    if not text.endswith("}"):
        raise ValueError("cannot write the library header")
    body = text[:-1].rstrip() + "\n" + "\n".join(template_text(t) for t in sorted(templates)) + "\n"
    return "/* %s */\n%s" % (comment, body)


def cell_text(result, kit_cell, header, area):
    """One cell group, with its tables; result holds seconds and farads."""
    description = describe(result["cell"])
    unit, cap_unit = header.time_unit, header.cap_unit
    templates = set()
    out = Writer(depth=1)
    pins = {p: {} for p in result["capacitance"]}
    for arc in result["arcs"]:
        pins.setdefault(arc["output"], {})
    with out.group("cell", _q(result["cell"])):
        if description.kind == "clock_gate":
            out.attr("clock_gating_integrated_cell", _q("latch_posedge"))
        for state in result.get("leakage") or []:
            with out.group("leakage_power"):
                out.attr("value", "%.10f" % (state["power"] / header.leakage_unit))
                out.attr("when", _q(state["when"]))
        out.attr("area", "%.7f" % area)
        footprint = kit_cell.get("cell_footprint")
        if footprint is not None:
            out.attr("cell_footprint", footprint if str(footprint).startswith('"') else _q(footprint))
        leakage = result.get("leakage") or []
        if leakage:
            out.attr("cell_leakage_power", "%.10f" % (
                sum(state["power"] for state in leakage) / len(leakage) / header.leakage_unit))
        out.attr("driver_waveform_fall", _q("ramp"))
        out.attr("driver_waveform_rise", _q("ramp"))
        if description.kind == "flop":
            with out.group("ff", '"IQ","IQ_N"'):
                for key in ("clear", "clocked_on", "next_state"):
                    if key in description.ff:
                        out.attr(key, _q(description.ff[key]))
        elif description.kind == "latch":
            with out.group("latch", '"IQ","IQ_N"'):
                out.attr("data_in", _q(description.latch["data_in"]))
                out.attr("enable", _q(description.latch["enable"]))
        for pg in kit_cell.get_groups("pg_pin"):
            with out.group("pg_pin", _q(str(pg.args[0]).strip('"'))):
                for attribute in pg.attributes:
                    value = str(attribute.value)
                    out.attr(attribute.name, value if value.startswith('"') else _q(value))
        for pin in sorted(pins):
            with out.group("pin", _q(pin)):
                if pin in result["capacitance"]:
                    _input_pin(out, pin, result, description, header, templates)
                else:
                    _output_pin(out, pin, result, description, header, templates)
        if description.kind == "clock_gate":
            _clock_gate_state(out, description)
        if description.test_cell:
            _test_cell(out, description, sorted(pins), set(result["capacitance"]))
    return "\n".join(out.lines) + "\n", templates


# the latch node of a clock gate, as the kit names it
GATE_NODE = "M0"


def statetable(description):
    """Inputs and table of a clock gate's latch, open while its clock is low: the node takes
    the data pin while open and keeps its level while closed."""
    clock, data = description.clock, description.latch["data_in"]
    if description.latch["enable"] != "!" + clock:
        raise ValueError("%s: the latch is not open while %s is low" % (description.name, clock))
    if names(data) != [data.strip()]:
        raise ValueError("%s: the latch takes %s, not a pin" % (description.name, data))
    return "%s %s" % (clock, data.strip()), "L L : - : L,L H : - : H,H - : - : N"


def _clock_gate_state(out, description):
    with out.group("pin", _q(GATE_NODE)):
        out.attr("direction", _q("internal"))
        out.attr("internal_node", _q(GATE_NODE))
        out.attr("related_ground_pin", _q("VGND"))
        out.attr("related_power_pin", _q("VPWR"))
    inputs, table = statetable(description)
    with out.group("statetable", "%s, %s" % (_q(inputs), _q(GATE_NODE))):
        out.attr("table", _q(table))


def state_function(description, pin):
    """The output of a clock gate in the kit's form, its latch node for IQ and * for &."""
    text = description.function[pin]
    terms = sorted(re.split(r"\s*&\s*", text.replace("(", "").replace(")", "").strip()))
    if terms != sorted([description.clock, "IQ"]):
        raise ValueError("%s: %s = %s is not the clock anded with the latch" % (description.name, pin, text))
    return "(%s*%s)" % (description.clock, GATE_NODE)


def _test_cell(out, description, pins, inputs):
    with out.group("test_cell"):
        with out.group("ff", '"IQ","IQ_N"'):
            out.attr("clocked_on", _q(description.ff["clocked_on"]))
            out.attr("next_state", _q(description.test_cell["next_state"]))
        for pin in pins:
            with out.group("pin", _q(pin)):
                out.attr("direction", _q("input" if pin in inputs else "output"))
                if pin not in inputs:
                    out.attr("function", _q(description.function[pin]))
                signal = description.test_cell["signal_type"].get(pin)
                if signal:
                    out.attr("signal_type", _q(signal))


def _energies(out, table, index, header, templates, kind):
    """rise_power and fall_power groups of one internal_power group; index holds the
    index lists in seconds and farads."""
    shape = tuple(len(values) for values in index)
    template = template_name(kind, shape)
    templates.add(template)
    for name in ("fall_power", "rise_power"):
        if name not in table:
            continue
        with out.group(name, _q(template)):
            out.complex("index_1", _numbers(index[0], header.time_unit))
            if len(index) > 1:
                out.complex("index_2", _numbers(index[1], header.cap_unit))
            values = np.asarray(table[name], float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise ValueError("%s of shape %s does not fit its index %s" % (name, values.shape, shape))
            rows = [values] if len(index) == 1 else values
            out.complex("values", *[_numbers(row, header.energy_unit) for row in rows])


def _input_pin(out, pin, result, description, header, templates):
    unit, cap_unit = header.time_unit, header.cap_unit
    cap = result["capacitance"][pin]
    out.attr("capacitance", "%.7f" % ((cap["rise"] + cap["fall"]) / 2 / cap_unit))
    out.attr("clock", _q("true" if pin == description.clock else "false"))
    if description.kind == "clock_gate":
        out.attr("clock_gate_%s_pin" % ("clock" if pin == description.clock else "enable"), _q("true"))
    out.attr("direction", _q("input"))
    out.attr("fall_capacitance", "%.7f" % (cap["fall"] / cap_unit))
    energy = (result.get("input_power") or {}).get(pin)
    if energy is not None:
        with out.group("internal_power"):
            _energies(out, energy, [energy["index_1"]], header, templates, "input_power")
    slews = [s for arc in result["arcs"] if arc["related"] == pin for s in arc["index_1"]]
    for check in result["constraints"]:
        for table in check["tables"].values():
            if check["related"] == pin:
                slews += table["index_1"]
            if check["pin"] == pin and table["index_2"] is not None:
                slews += table["index_2"]
    if not slews:
        raise ValueError("pin %s has no characterised slew" % pin)
    out.attr("max_transition", "%.7f" % (max(slews) / unit))
    if pin in description.nextstate_type:
        out.attr("nextstate_type", _q(description.nextstate_type[pin]))
    out.attr("related_ground_pin", _q("VGND"))
    out.attr("related_power_pin", _q("VPWR"))
    out.attr("rise_capacitance", "%.7f" % (cap["rise"] / cap_unit))
    for check in result["constraints"]:
        if check["pin"] != pin:
            continue
        with out.group("timing"):
            for name in sorted(check["tables"]):
                table = check["tables"][name]
                one = table["index_2"] is None
                shape = (len(table["index_1"]),) if one else (len(table["index_1"]), len(table["index_2"]))
                template = template_name("constraint", shape if not one else (shape[0], 0))
                templates.add(template)
                with out.group(name, _q(template)):
                    out.complex("index_1", _numbers(table["index_1"], unit))
                    if not one:
                        out.complex("index_2", _numbers(table["index_2"], unit))
                    rows = table["values"] if not one else [[row[0] for row in table["values"]]]
                    out.complex("values", *[_numbers(row, unit) for row in rows])
            if check["timing_type"] == "min_pulse_width":
                out.attr("related_output_pin", _q(description.output))
            out.attr("related_pin", _q(check["related"]))
            out.attr("timing_type", check["timing_type"])
            out.attr("violation_delay_degrade_pct", "10.000000000")


def arc_name(arc):
    return "%s to %s %s%s" % (arc["related"], arc["output"], arc["timing_type"],
                              " when %s" % arc["when"] if arc.get("when") else "")


def _table(arc, name, table):
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    try:
        values = np.asarray(table, float)
    except (TypeError, ValueError):
        raise ValueError("%s: %s holds an entry that is not a number" % (arc_name(arc), name)) from None
    if rows == 0 or columns == 0 or values.shape != (rows, columns):
        raise ValueError("%s: %s of shape %s does not fit its %d by %d index"
                         % (arc_name(arc), name, values.shape, rows, columns))
    if not np.all(np.isfinite(values)):
        raise ValueError("%s: %s holds an entry that is not finite" % (arc_name(arc), name))
    return values


def sdf_cond(when):
    """The SDF condition of a when that is a product of pin levels, in the kit's form
    (PIN==1'b1, joined by &&)."""
    terms = []
    for term in when.split("&"):
        term = term.strip()
        pin = term[1:].strip() if term.startswith("!") else term
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
            raise ValueError("when %r is not a product of pin levels" % when)
        terms.append("%s==1'b%d" % (pin, 0 if term.startswith("!") else 1))
    return " && ".join(terms)


def unconditional(states):
    """The arc without a when of one group of state arcs: the slowest state at every entry
    of every table, non_unate where the states differ in sense."""
    first = states[0]
    for arc in states[1:]:
        for key in ("index_1", "index_2"):
            if list(arc[key]) != list(first[key]):
                raise ValueError("%s: %s differs from the %s state's" % (arc_name(arc), key, first["when"]))
        if set(arc["tables"]) != set(first["tables"]):
            raise ValueError("%s: tables %s differ from the %s state's" % (
                arc_name(arc), ", ".join(sorted(arc["tables"])), first["when"]))
    tables = {name: np.max([_table(arc, name, arc["tables"][name]) for arc in states], axis=0).tolist()
              for name in first["tables"]}
    kept = {key: value for key, value in first.items() if key != "worst_midpoint"}
    senses = {arc["timing_sense"] for arc in states}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    return {**kept, "when": None, "timing_sense": sense, "tables": tables}


def with_unconditional(arcs):
    """Arcs in their order, with an unconditional arc after the last of each group of state
    arcs that lacks one. OpenSTA 3.1.0 writes the bare IOPATH of an unconditional group that
    follows its states ahead of their COND IOPATHs, and reads a bare IOPATH into every group
    of the arc, so only in this order does each group read its own IOPATH back."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc["related"], arc["output"], arc["timing_type"]), []).append(arc)
    written = []
    for arc in arcs:
        group = groups[(arc["related"], arc["output"], arc["timing_type"])]
        written.append(arc)
        if arc is group[-1] and all(a.get("when") for a in group):
            written.append(unconditional(group))
    return written


def slew_limit(result):
    """The greatest slew of any input index of the cell."""
    slews = [s for arc in result["arcs"] for s in arc["index_1"]]
    for check in result["constraints"]:
        for table in check["tables"].values():
            slews += list(table["index_1"]) + list(table["index_2"] or [])
    if not slews:
        raise ValueError("%s has no input slew index" % result["cell"])
    return max(slews)


def crossing_load(loads, slews, limit):
    """The load at which one row of a transition table first passes limit, by linear
    interpolation along the load axis, or None where it never does."""
    if slews[0] > limit:
        raise ValueError("a slew of %.4g ns at the least load %.4g pF is past %.4g ns"
                         % (slews[0] * 1e9, loads[0] * 1e12, limit * 1e9))
    for k in range(1, len(loads)):
        if slews[k] > limit:
            return loads[k - 1] + (limit - slews[k - 1]) * (loads[k] - loads[k - 1]) / (slews[k] - slews[k - 1])
    return None


def printed(values, scale, digits=7):
    """Values as a reader of the library finds them, printed to digits decimals of scale."""
    flat = [float("%.*f" % (digits, v / scale)) * scale for v in np.ravel(values)]
    return np.reshape(np.array(flat, float), np.shape(values))


def output_limits(arcs, limit, unit=None, cap_unit=None):
    """max_capacitance and max_transition of one output, in farads and seconds: the least
    load at which a transition table passes limit, else the greatest load of the tables, and
    the greatest slew of the tables up to that load. Given the units, the loads and slews
    are taken as printed and a crossing is floored to the last printed digit."""
    tables = []
    for arc in arcs:
        try:
            loads = np.asarray(arc["index_2"], float)
        except (TypeError, ValueError):
            raise ValueError("%s: index_2 holds a load that is not a number" % arc_name(arc)) from None
        if cap_unit is not None and loads.size:
            loads = printed(loads, cap_unit)
        if loads.size == 0 or not np.all(np.isfinite(loads)) or np.any(np.diff(loads) <= 0):
            raise ValueError("%s: index_2 is empty or not rising" % arc_name(arc))
        for name, table in arc["tables"].items():
            if name.endswith("transition"):
                values = _table(arc, name, table)
                tables.append((arc, name, loads, values if unit is None else printed(values, unit)))
    if not tables:
        raise ValueError("output %s has no transition table" % ", ".join(sorted({a["output"] for a in arcs})))

    crossings = []
    for arc, name, loads, values in tables:
        for slew, row in zip(arc["index_1"], values):
            try:
                load = crossing_load(loads, row, limit)
            except ValueError as error:
                raise ValueError("%s: %s at input slew %.4g ns: %s; no output load meets it"
                                 % (arc_name(arc), name, slew * 1e9, error)) from None
            if load is not None:
                crossings.append(load)
    capacitance = min(crossings) if crossings else max(loads[-1] for _, _, loads, _ in tables)

    # floor a crossing, so that the printed load keeps every slew within limit
    if crossings and cap_unit is not None:
        capacitance = math.floor(capacitance / (1e-7 * cap_unit)) * 1e-7 * cap_unit

    transition = max(np.append(row[loads <= capacitance], np.interp(capacitance, loads, row)).max()
                     for _, _, loads, values in tables for row in values)
    return float(capacitance), float(transition)


def _output_pin(out, pin, result, description, header, templates):
    unit, cap_unit = header.time_unit, header.cap_unit
    arcs = with_unconditional([arc for arc in result["arcs"] if arc["output"] == pin])
    limit = printed([slew_limit(result)], unit)[0]
    capacitance, transition = output_limits(arcs, limit, unit, cap_unit)
    if description.kind == "clock_gate":
        out.attr("clock_gate_out_pin", _q("true"))
    out.attr("direction", _q("output"))
    if description.kind == "clock_gate":
        out.attr("state_function", _q(state_function(description, pin)))
    else:
        out.attr("function", _q(description.function[pin]))
    for arc in arcs:
        # one group a related pin, from its arc without a when
        energy = {name: table for name, table in arc["tables"].items() if name.endswith("_power")}
        if energy and not arc.get("when"):
            with out.group("internal_power"):
                _energies(out, energy, [arc["index_1"], arc["index_2"]], header, templates, "output_power")
                out.attr("related_pin", _q(arc["related"]))
    out.attr("max_capacitance", "%.7f" % (capacitance / cap_unit))
    out.attr("max_transition", "%.7f" % (transition / unit))
    out.attr("power_down_function", _q("(!VPWR + VGND)"))
    out.attr("related_ground_pin", _q("VGND"))
    out.attr("related_power_pin", _q("VPWR"))
    for arc in arcs:
        template = template_name("delay", (len(arc["index_1"]), len(arc["index_2"])))
        templates.add(template)
        with out.group("timing"):
            for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
                if name not in arc["tables"]:
                    continue
                with out.group(name, _q(template)):
                    out.complex("index_1", _numbers(arc["index_1"], unit))
                    out.complex("index_2", _numbers(arc["index_2"], cap_unit))
                    out.complex("values", *[_numbers(row, unit) for row in arc["tables"][name]])
            out.attr("related_pin", _q(arc["related"]))
            out.attr("timing_sense", arc["timing_sense"])
            out.attr("timing_type", arc["timing_type"])
            # a state's group carries its sdf_cond, so that OpenSTA writes it as a COND IOPATH,
            # which Icarus leaves out; the unconditional group carries none
            if arc.get("when"):
                out.attr("sdf_cond", _q(sdf_cond(arc["when"])))
                out.attr("when", _q(arc["when"]))


def library_text(header, library_name, cells, comment):
    """cells: list of (cell text, templates)."""
    templates = set()
    for _, used in cells:
        templates |= used
    return header_text(header, library_name, templates, comment) + "\n".join(
        text for text, _ in cells) + "}\n"


def merge(texts, library_name, comment):
    """One library from whole per-cell libraries that share a header."""
    cells = []
    templates = {}
    head = None
    keys = ("default_operating_conditions", "time_unit", "capacitive_load_unit", "voltage_unit")
    for text in texts:
        this_head, found = split_cells(text)
        group = parse(this_head + "\n}\n", "a per-cell library")
        if head is not None and any(str(group.get(k)) != str(head.get(k)) for k in keys):
            raise ValueError("per-cell libraries differ in corner or units")
        for template in group.get_groups("lu_table_template") + group.get_groups("power_lut_template"):
            name = str(template.args[0]).strip('"')
            if name != "driver_waveform_template":
                templates[name] = True
        if head is None:
            head = group
        for name, cell in found.items():
            cells.append((name, cell))
    names = [name for name, _ in cells]
    if len(set(names)) != len(names):
        raise ValueError("a cell is in more than one file: %s" % ", ".join(sorted(names)))
    if head is None:
        raise ValueError("nothing to merge")

    class _Header:
        group = head
    return header_text(_Header, library_name, templates, comment) + "\n".join(
        "    " + cell.strip() for _, cell in sorted(cells)) + "\n}\n"
