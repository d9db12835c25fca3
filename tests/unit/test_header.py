import re

import pytest

from fidal.liberty.header import LibertyError, read_header, split_cells


@pytest.fixture
def text(tt_text):
    return tt_text


def remove(text, name):
    edited = re.sub(r"^\s*%s\b.*\n" % name, "", text, flags=re.MULTILINE)
    assert edited != text
    return edited


def change(text, name, value):
    edited = re.sub(r"^(\s*%s\s*):.*;" % name, r"\g<1>: %s;" % value, text, flags=re.MULTILINE)
    assert edited != text
    return edited


def remove_group(text, name):
    edited = re.sub(r"^\s*%s\s*\(.*?^    \}\n" % name, "", text, flags=re.MULTILINE | re.DOTALL)
    assert edited != text
    return edited


def test_unchanged(text):
    header = read_header("tt", text)
    assert header["slew_derate_from_library"] == 1.0
    assert header.time_unit == pytest.approx(1e-9)
    assert header.cap_unit == pytest.approx(1e-12)
    assert len(header.driver_slews) == 8
    assert header.operating_conditions == "tt_025C_1v80"


def test_units_in_other_scales(text):
    text = change(text, "time_unit", '"1ps"')
    text = re.sub(r'capacitive_load_unit\(.*\);', 'capacitive_load_unit(1, "ff");', text)
    header = read_header("tt", text)
    assert header.time_unit == pytest.approx(1e-12)
    assert header.cap_unit == pytest.approx(1e-15)


def test_threshold_removed(text):
    with pytest.raises(LibertyError):
        read_header("tt", remove(text, "slew_lower_threshold_pct_rise"))


def test_derate_string(text):
    with pytest.raises(LibertyError):
        read_header("tt", change(text, "slew_derate_from_library", '"one"'))


def accepted(text, name, value, good):
    edited = change(text, name, value)
    if good:
        assert read_header("tt", edited)[name] == value
    else:
        with pytest.raises(LibertyError):
            read_header("tt", edited)


@pytest.mark.parametrize("value, good", [(99.9, True), (100.0, False), (0.1, True), (0.0, False)])
def test_threshold_percentage(text, value, good):
    accepted(text, "input_threshold_pct_rise", value, good)


def test_fall_threshold_percentage(text):
    with pytest.raises(LibertyError):
        read_header("tt", change(text, "slew_upper_threshold_pct_fall", 120.0))


def test_threshold_twice(text):
    edited = text.replace("slew_derate_from_library", "slew_derate_from_library : 0.5;\n    slew_derate_from_library", 1)
    with pytest.raises(LibertyError):
        read_header("tt", edited)


def test_time_unit_parsec(text):
    with pytest.raises(LibertyError):
        read_header("tt", change(text, "time_unit", '"1 parsec"'))


@pytest.mark.parametrize("value", ['1.0, "stone"', '"pf"', '1.0, "pf", 2.0'])
def test_load_unit_garbled(text, value):
    edited = re.sub(r"capacitive_load_unit\(.*\);", "capacitive_load_unit(%s);" % value, text)
    with pytest.raises(LibertyError):
        read_header("tt", edited)


def test_load_unit_not_a_number(text):
    edited = re.sub(r"capacitive_load_unit\(.*\);", 'capacitive_load_unit(one, "pf");', text)
    with pytest.raises(LibertyError):
        read_header("tt", edited)


def test_no_voltage_map(text):
    with pytest.raises(LibertyError):
        read_header("tt", remove(text, "voltage_map"))


def test_no_driver_waveform(text):
    with pytest.raises(LibertyError):
        read_header("tt", remove_group(text, "normalized_driver_waveform"))


def test_driver_waveform_decreasing(text):
    edited = text.replace('"0.0000000000, 0.0083333333, 0.0166666670"', '"0.0000000000, 0.0183333333, 0.0166666670"')
    assert edited != text
    with pytest.raises(LibertyError):
        read_header("tt", edited)


def test_missing_operating_conditions(text):
    with pytest.raises(LibertyError):
        read_header("tt", change(text, "default_operating_conditions", '"ff_100C_1v95"'))


def test_no_default_operating_conditions(text):
    with pytest.raises(LibertyError):
        read_header("tt", remove(text, "default_operating_conditions"))


@pytest.mark.parametrize("garbage", [
    "library (x) { time_unit : ; ;\ncell (x) {}\n}\n",
    "library (x) {\n}\n",
    "",
])
def test_not_liberty(garbage):
    with pytest.raises(LibertyError):
        read_header("tt", garbage)


@pytest.mark.parametrize("value, good", [(1.0, True), (1.001, False), (0.001, True), (0.0, False), (-1.0, False)])
def test_derate_range(text, value, good):
    accepted(text, "slew_derate_from_library", value, good)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_thresholds_in_order(text, edge):
    edited = change(text, "slew_lower_threshold_pct_" + edge, 79.0)
    assert read_header("tt", edited)["slew_lower_threshold_pct_" + edge] == 79.0
    with pytest.raises(LibertyError):
        read_header("tt", change(text, "slew_lower_threshold_pct_" + edge, 80.0))
    with pytest.raises(LibertyError):
        read_header("tt", change(change(text, "slew_lower_threshold_pct_" + edge, 80.0),
                                 "slew_upper_threshold_pct_" + edge, 20.0))


LIBRARY = '''library (x) {
  time_unit : "1ns";
  cell ("a_1") {
    pin ("A") { timing () { cell_rise ("t") { values ("1, 2"); } } }
  }
  cell (b_2) {
    area : 1.0;
  }
}
'''


def test_split_cells_keeps_nested_groups_and_leaves_the_library_brace():
    head, cells = split_cells(LIBRARY)

    assert head == 'library (x) {\n  time_unit : "1ns";\n'
    assert list(cells) == ["a_1", "b_2"]
    assert cells["a_1"].startswith('  cell ("a_1") {') and cells["a_1"].endswith("} } }\n  }")
    assert cells["b_2"] == "  cell (b_2) {\n    area : 1.0;\n  }"


def test_split_cells_unclosed_cell():
    with pytest.raises(LibertyError, match="cell b_2 is not closed"):
        split_cells(LIBRARY.replace("area : 1.0;\n  }\n}", "area : 1.0;\n"))


def test_split_cells_without_a_cell():
    with pytest.raises(LibertyError, match="no cell group"):
        split_cells('library (x) {\n  time_unit : "1ns";\n}\n')
