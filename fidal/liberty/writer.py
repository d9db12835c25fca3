import copy
import re

from fidal.cells import cell as describe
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
    if kind != "constraint":
        raise ValueError("no table template for %r" % kind)
    if len(shape) == 1 or shape[1] == 0:
        return "constraint_%d_0_1" % shape[0]
    return "vio_%d_%d_1" % shape


TEMPLATE_VARIABLES = {
    "del": ("input_net_transition", "total_output_net_capacitance"),
    "vio": ("related_pin_transition", "constrained_pin_transition"),
    "constraint": ("related_pin_transition",),
}


def template_text(name):
    kind = name.split("_")[0]
    sizes = [int(x) for x in re.findall(r"\d+", name)]
    if kind == "del":
        sizes = sizes[1:]
    out = Writer(depth=1)
    with out.group("lu_table_template", _q(name)):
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
        out.attr("area", "%.7f" % area)
        footprint = kit_cell.get("cell_footprint")
        if footprint is not None:
            out.attr("cell_footprint", footprint if str(footprint).startswith('"') else _q(footprint))
        out.attr("driver_waveform_fall", _q("ramp"))
        out.attr("driver_waveform_rise", _q("ramp"))
        with out.group("ff", '"IQ","IQ_N"'):
            for key in ("clear", "clocked_on", "next_state"):
                if key in description.ff:
                    out.attr(key, _q(description.ff[key]))
        for pg in kit_cell.get_groups("pg_pin"):
            with out.group("pg_pin", _q(str(pg.args[0]).strip('"'))):
                for attribute in pg.attributes:
                    value = str(attribute.value)
                    out.attr(attribute.name, value if value.startswith('"') else _q(value))
        for pin in sorted(pins):
            with out.group("pin", _q(pin)):
                if pin in result["capacitance"]:
                    _input_pin(out, pin, result, description, unit, cap_unit, templates)
                else:
                    _output_pin(out, pin, result, description, unit, cap_unit, templates)
    return "\n".join(out.lines) + "\n", templates


def _input_pin(out, pin, result, description, unit, cap_unit, templates):
    cap = result["capacitance"][pin]
    out.attr("capacitance", "%.7f" % ((cap["rise"] + cap["fall"]) / 2 / cap_unit))
    out.attr("clock", _q("true" if pin == description.clock else "false"))
    out.attr("direction", _q("input"))
    out.attr("fall_capacitance", "%.7f" % (cap["fall"] / cap_unit))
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
                out.attr("related_output_pin", _q("Q"))
            out.attr("related_pin", _q(check["related"]))
            out.attr("timing_type", check["timing_type"])
            out.attr("violation_delay_degrade_pct", "10.000000000")


def _output_pin(out, pin, result, description, unit, cap_unit, templates):
    out.attr("direction", _q("output"))
    out.attr("function", _q(description.function[pin]))
    loads = [c for arc in result["arcs"] for c in arc["index_2"]]
    transitions = [v for arc in result["arcs"] for name, table in arc["tables"].items()
                   if name.endswith("transition") for row in table for v in row]
    out.attr("max_capacitance", "%.7f" % (max(loads) / cap_unit))
    out.attr("max_transition", "%.7f" % (max(transitions) / unit))
    out.attr("power_down_function", _q("(!VPWR + VGND)"))
    out.attr("related_ground_pin", _q("VGND"))
    out.attr("related_power_pin", _q("VPWR"))
    for arc in result["arcs"]:
        if arc["output"] != pin:
            continue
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
            # no sdf_cond: Icarus does not annotate conditional IOPATHs
            if arc.get("when"):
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
        for template in group.get_groups("lu_table_template"):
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
