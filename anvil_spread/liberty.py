"""Liberty writer"""

import math
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .errors import StudyError

INDENT = "    "

HEADER_ATTRIBUTES = (
    "technology",
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
)
DRIVER_ATTRIBUTES = ("driver_model", "driver_waveform", "driver_waveform_rise", "driver_waveform_fall")

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)

DELAY_TIMING_TYPES = frozenset({
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
})
CONSTRAINT_TIMING_TYPES = frozenset(
    f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal")
    for edge in ("rising", "falling"))
PULSE_TIMING_TYPES = frozenset({"min_pulse_width"})

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
SIGMA_TYPES = ("early", "late")
SEQUENTIAL_KINDS = ("ff", "latch")
PIN_DIRECTIONS = ("input", "output", "internal")
# pin attributes written as given, in this order
PIN_ATTRIBUTES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin",
                  "state_function", "internal_node")
# Scan signal_type of a test_cell pin and the direction of the pin it marks. Liberty's test_clock is left
# out because OpenSTA 3.1.0 warns that it is an unknown signal_type.
SIGNAL_TYPES = {
    "test_scan_in": "input",
    "test_scan_in_inverted": "input",
    "test_scan_out": "output",
    "test_scan_out_inverted": "output",
    "test_scan_enable": "input",
    "test_scan_enable_inverted": "input",
    "test_scan_clock": "input",
}


# number formats

def _number(value):
    """Fixed ten decimals, as the kit writes its tables."""
    text = f"{float(value):.10f}"
    return "0.0000000000" if text == "-0.0000000000" else text


def _header_number(value):
    """The shortest text that reads back as the same float."""
    if isinstance(value, int):
        return str(value)
    return repr(float(value))


def _quote(text):
    return f'"{text}"'


# shipped header

def _header_value(value):
    if isinstance(value, EscapedString):
        return _quote(value.value)
    if isinstance(value, (int, float)):
        return _header_number(value)
    return str(value)


def _header_attribute(name, value, depth):
    pad = INDENT * depth
    if not isinstance(value, list):
        return [f"{pad}{name} : {_header_value(value)};"]
    parts = [_header_value(item) for item in value]
    if len(parts) > 1 and all(isinstance(item, EscapedString) for item in value):
        lines = [f"{pad}{name} ({parts[0]}, \\"]
        lines += [f"{pad}{INDENT}{part}, \\" for part in parts[1:-1]]
        lines.append(f"{pad}{INDENT}{parts[-1]});")
        return lines
    return [f"{pad}{name} ({', '.join(parts)});"]


def _header_group(group, depth):
    pad = INDENT * depth
    arguments = ", ".join(_header_value(argument) for argument in group.args)
    lines = [f"{pad}{group.group_name} ({arguments}) {{"]
    for attribute in group.attributes:
        lines += _header_attribute(attribute.name, attribute.value, depth + 1)
    for subgroup in group.groups:
        lines += _header_group(subgroup, depth + 1)
    lines.append(f"{pad}}}")
    return lines


@lru_cache(maxsize=None)
def _parse_header_text(text):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise StudyError(f"shipped header is not Liberty ({error})") from None


def _header_attributes(header):
    """Every library attribute of the header as (name, value), repeats such as voltage_map kept."""
    if header.text:
        return [(attribute.name, attribute.value)
                for attribute in _parse_header_text(header.text).attributes]
    return list(header.attributes.items())


def _require(attributes, header, name):
    for attribute_name, value in attributes:
        if attribute_name == name:
            return value
    raise StudyError(f"shipped header {header.name} lacks {name}")


def _check_corner(attributes, header, corner):
    for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = float(_require(attributes, header, name))
        if not math.isclose(value, float(expected), rel_tol=0.0, abs_tol=1e-9):
            raise StudyError(
                f"shipped header {header.name} has {name} {value:g}, "
                f"but corner {corner.name} needs {float(expected):g}")


def _template_variables(group):
    variables = []
    for position in (1, 2, 3):
        variable = group.get_attribute(f"variable_{position}")
        if variable is None:
            break
        variables.append(str(getattr(variable, "value", variable)))
    return tuple(variables)


def _template_sizes(group):
    sizes = []
    for position in (1, 2, 3):
        index = group.get_attribute(f"index_{position}")
        if index is None:
            break
        text = index[0].value if isinstance(index, list) else str(index)
        sizes.append(len([item for item in text.split(",") if item.strip()]))
    return tuple(sizes)


# templates

class Templates:
    """The shipped lu_table_templates, and the ones added for tables of another size."""

    PREFIXES = {
        DELAY_VARIABLES: lambda sizes: f"del_1_{sizes[0]}_{sizes[1]}",
        CONSTRAINT_VARIABLES: lambda sizes: f"vio_{sizes[0]}_{sizes[1]}_1",
        PULSE_VARIABLES: lambda sizes: f"constraint_{sizes[0]}_0_1",
    }

    def __init__(self, groups):
        self.shipped = {}
        for group in groups:
            if group.group_name == "lu_table_template":
                name = str(getattr(group.args[0], "value", group.args[0]))
                self.shipped[name] = (_template_variables(group), _template_sizes(group))
        self.added = {}

    def name(self, variables, table):
        sizes = (len(table.index_1), len(table.index_2)) if table.index_2 else (len(table.index_1),)
        if len(sizes) != len(variables):
            raise StudyError(
                f"a {len(sizes)}-D table cannot use a template of {', '.join(variables)}")
        for name, shape in self.shipped.items():
            if shape == (variables, sizes):
                return name
        name = self.PREFIXES[variables](sizes)
        if name in self.shipped:
            raise StudyError(f"added template {name} clashes with a shipped one of another shape")
        self.added[name] = (variables, sizes)
        return name

    def added_lines(self, depth):
        lines = []
        for name, (variables, sizes) in self.added.items():
            pad = INDENT * depth
            lines.append(f"{pad}lu_table_template ({_quote(name)}) {{")
            for position, variable in enumerate(variables, start=1):
                lines.append(f"{pad}{INDENT}variable_{position} : {_quote(variable)};")
            for position, size in enumerate(sizes, start=1):
                placeholder = ", ".join(str(point) for point in range(1, size + 1))
                lines.append(f"{pad}{INDENT}index_{position} ({_quote(placeholder)});")
            lines.append(f"{pad}}}")
        return lines


# arcs

def _arc_kind(timing):
    if timing.timing_type in DELAY_TIMING_TYPES:
        return DELAY_VARIABLES, DELAY_TABLES
    if timing.timing_type in CONSTRAINT_TIMING_TYPES:
        return CONSTRAINT_VARIABLES, CONSTRAINT_TABLES
    if timing.timing_type in PULSE_TIMING_TYPES:
        return PULSE_VARIABLES, CONSTRAINT_TABLES
    raise StudyError(f"unknown timing_type {timing.timing_type!r} (related_pin {timing.related_pin})")


def _check_timing(pin, timing):
    variables, table_names = _arc_kind(timing)
    where = f"pin {pin.name} from {timing.related_pin} ({timing.timing_type})"
    if not timing.tables:
        raise StudyError(f"{where} has no table")

    # sense of delay arcs
    if timing.timing_type in DELAY_TIMING_TYPES and not timing.timing_sense:
        raise StudyError(f"{where} lacks timing_sense")
    if timing.timing_sense and timing.timing_sense not in TIMING_SENSES:
        raise StudyError(f"{where} has unknown timing_sense {timing.timing_sense!r}")

    # table names fit the arc
    for name in timing.tables:
        if name not in table_names:
            raise StudyError(f"{where} cannot hold a {name} table")
    for name, pair in timing.sigma.items():
        if not name.startswith("ocv_sigma_") or name[len("ocv_sigma_"):] not in table_names:
            raise StudyError(f"{where} cannot hold a {name} table")
        missing = [sigma_type for sigma_type in SIGMA_TYPES if sigma_type not in pair]
        if missing:
            raise StudyError(f"{where}: {name} lacks {' and '.join(missing)}")
        extra = sorted(set(pair) - set(SIGMA_TYPES))
        if extra:
            raise StudyError(f"{where}: {name} has unknown sigma_type {', '.join(extra)}")

    # Require cell and transition tables in pairs, because OpenSTA warns about one alone.
    if timing.timing_type in DELAY_TIMING_TYPES:
        for edge in ("rise", "fall"):
            present = [name in timing.tables for name in (f"cell_{edge}", f"{edge}_transition")]
            if any(present) and not all(present):
                raise StudyError(f"{where} needs both cell_{edge} and {edge}_transition")
    return variables


# writers

def _table_lines(name, template, table, depth, sigma_type=""):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}{name} ({_quote(template)}) {{"]
    if sigma_type:
        lines.append(f"{inner}sigma_type : {_quote(sigma_type)};")
    lines.append(f"{inner}index_1 ({_quote(', '.join(_number(value) for value in table.index_1))});")
    if table.index_2:
        lines.append(f"{inner}index_2 ({_quote(', '.join(_number(value) for value in table.index_2))});")
        rows = [_quote(", ".join(_number(value) for value in row)) for row in table.values]
    else:
        rows = [_quote(", ".join(_number(row[0]) for row in table.values))]
    if len(rows) == 1:
        lines.append(f"{inner}values ({rows[0]});")
    else:
        lines.append(f"{inner}values ({rows[0]}, \\")
        lines += [f"{inner}{INDENT}{row}, \\" for row in rows[1:-1]]
        lines.append(f"{inner}{INDENT}{rows[-1]});")
    lines.append(f"{pad}}}")
    return lines


def _timing_lines(pin, timing, templates, depth):
    variables = _check_timing(pin, timing)
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}timing () {{", f"{inner}related_pin : {_quote(timing.related_pin)};",
             f"{inner}timing_type : {_quote(timing.timing_type)};"]
    if timing.timing_sense:
        lines.append(f"{inner}timing_sense : {_quote(timing.timing_sense)};")

    # nominal tables
    for name, table in timing.tables.items():
        lines += _table_lines(name, templates.name(variables, table), table, depth + 1)

    # sigma tables, early then late
    for name, pair in timing.sigma.items():
        for sigma_type in SIGMA_TYPES:
            table = pair[sigma_type]
            lines += _table_lines(name, templates.name(variables, table), table, depth + 1, sigma_type)
    lines.append(f"{pad}}}")
    return lines


def _pg_pin_name(cell, pg_type):
    for pg_pin in cell.pg_pins:
        if pg_pin.pg_type == pg_type:
            return pg_pin.name
    raise StudyError(f"cell {cell.name} has no pg_pin of type {pg_type}")


def _pin_lines(cell, pin, templates, depth):
    if pin.direction not in PIN_DIRECTIONS:
        raise StudyError(f"cell {cell.name} pin {pin.name}: direction {pin.direction!r} is not input, output or internal")
    unknown = sorted(set(pin.attributes) - set(PIN_ATTRIBUTES))
    if unknown:
        raise StudyError(f"cell {cell.name} pin {pin.name}: unknown attribute {', '.join(unknown)}")
    power = _pg_pin_name(cell, "primary_power")
    ground = _pg_pin_name(cell, "primary_ground")
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}pin ({_quote(pin.name)}) {{", f"{inner}direction : {_quote(pin.direction)};"]
    if pin.direction == "input":
        lines.append(f"{inner}capacitance : {_number(pin.capacitance)};")
        lines.append(f"{inner}rise_capacitance : {_number(pin.rise_capacitance)};")
        lines.append(f"{inner}fall_capacitance : {_number(pin.fall_capacitance)};")
    if pin.clock:
        lines.append(f"{inner}clock : true;")
    if pin.direction == "output":
        if bool(pin.function) == bool(pin.attributes.get("state_function")):
            raise StudyError(f"cell {cell.name} output {pin.name} needs a function or a state_function")
        if pin.function:
            lines.append(f"{inner}function : {_quote(pin.function)};")
    for name in PIN_ATTRIBUTES:
        if name in pin.attributes:
            lines.append(_cell_attribute(name, pin.attributes[name], depth + 1))
    if pin.max_transition:
        lines.append(f"{inner}max_transition : {_number(pin.max_transition)};")
    if pin.max_capacitance:
        lines.append(f"{inner}max_capacitance : {_number(pin.max_capacitance)};")
    lines.append(f"{inner}related_power_pin : {_quote(power)};")
    lines.append(f"{inner}related_ground_pin : {_quote(ground)};")
    if pin.direction == "output":
        lines.append(f"{inner}power_down_function : {_quote(f'(!{power} + {ground})')};")
    for timing in pin.timings:
        lines += _timing_lines(pin, timing, templates, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def _cell_attribute(name, value, depth):
    pad = INDENT * depth
    if isinstance(value, bool):
        return f"{pad}{name} : {'true' if value else 'false'};"
    if isinstance(value, (int, float)):
        return f"{pad}{name} : {_number(value)};"
    if isinstance(value, (list, tuple)):
        parts = [_number(item) if isinstance(item, (int, float)) else _quote(item) for item in value]
        return f"{pad}{name} ({', '.join(parts)});"
    return f"{pad}{name} : {_quote(value)};"


def _sequential_lines(cell, sequential, depth):
    if sequential.kind not in SEQUENTIAL_KINDS:
        raise StudyError(f"cell {cell.name}: sequential kind {sequential.kind!r} is not ff or latch")
    if len(sequential.names) != 2:
        raise StudyError(f"cell {cell.name}: {sequential.kind} needs two state names")
    pad = INDENT * depth
    names = ",".join(_quote(name) for name in sequential.names)
    lines = [f"{pad}{sequential.kind} ({names}) {{"]
    lines += [f"{pad}{INDENT}{name} : {_quote(value)};" for name, value in sequential.attributes.items()]
    lines.append(f"{pad}}}")
    return lines


def _test_cell_lines(cell, depth):
    test_cell = cell.test_cell
    where = f"cell {cell.name} test_cell"
    if test_cell.ff is None or test_cell.ff.kind != "ff":
        raise StudyError(f"{where} has no ff group")
    if not test_cell.pins:
        raise StudyError(f"{where} has no pins")
    pins = {pin.name: pin for pin in cell.pins}
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}test_cell () {{"] + _sequential_lines(cell, test_cell.ff, depth + 1)
    for pin in test_cell.pins:

        # pin of the cell, in the same direction
        if pin.name not in pins:
            raise StudyError(f"{where}: pin {pin.name} is not a pin of the cell")
        if pin.direction != pins[pin.name].direction:
            raise StudyError(f"{where}: pin {pin.name} is {pin.direction!r}, but the cell's pin is "
                             f"{pins[pin.name].direction!r}")
        if pin.direction == "output" and not pin.function:
            raise StudyError(f"{where}: output {pin.name} lacks a function")

        # scan role
        if pin.signal_type and pin.signal_type not in SIGNAL_TYPES:
            raise StudyError(f"{where}: pin {pin.name} has signal_type {pin.signal_type!r}, not one of "
                             f"{', '.join(SIGNAL_TYPES)}")
        if pin.signal_type and SIGNAL_TYPES[pin.signal_type] != pin.direction:
            raise StudyError(f"{where}: signal_type {pin.signal_type} marks an {SIGNAL_TYPES[pin.signal_type]}, "
                             f"but {pin.name} is an {pin.direction}")

        lines += [f"{inner}pin ({_quote(pin.name)}) {{", f"{inner}{INDENT}direction : {_quote(pin.direction)};"]
        if pin.function:
            lines.append(f"{inner}{INDENT}function : {_quote(pin.function)};")
        if pin.signal_type:
            lines.append(f"{inner}{INDENT}signal_type : {_quote(pin.signal_type)};")
        lines.append(f"{inner}}}")
    lines.append(f"{pad}}}")
    return lines


def _statetable_lines(cell, depth):
    statetable = cell.statetable
    internal = {pin.name for pin in cell.pins if pin.direction == "internal"}
    missing = [name for name in statetable.internal if name not in internal]
    if missing:
        raise StudyError(f"cell {cell.name}: statetable node {', '.join(missing)} is no internal pin")
    pad = INDENT * depth
    return [f"{pad}statetable ({_quote(' '.join(statetable.inputs))}, {_quote(' '.join(statetable.internal))}) {{",
            f"{pad}{INDENT}table : {_quote(statetable.table)};", f"{pad}}}"]


def _cell_lines(cell, templates, depth):
    pad = INDENT * depth
    inner = pad + INDENT
    lines = [f"{pad}cell ({_quote(cell.name)}) {{", f"{inner}area : {_number(cell.area)};"]
    if cell.footprint:
        lines.append(f"{inner}cell_footprint : {_quote(cell.footprint)};")
    lines += [_cell_attribute(name, value, depth + 1) for name, value in cell.attributes.items()]

    # leakage by state and its mean
    for when, value in cell.leakage_power:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StudyError(f"cell {cell.name}: leakage_power {value!r} when {when} is not a number of 0 or more")
        lines += [f"{inner}leakage_power () {{", f"{inner}{INDENT}value : {_number(value)};",
                  f"{inner}{INDENT}when : {_quote(when)};", f"{inner}}}"]
    if cell.leakage_power:
        lines.append(f"{inner}cell_leakage_power : {_number(cell.cell_leakage_power)};")

    # pg pins in full
    for pg_pin in cell.pg_pins:
        lines.append(f"{inner}pg_pin ({_quote(pg_pin.name)}) {{")
        lines.append(f"{inner}{INDENT}pg_type : {_quote(pg_pin.pg_type)};")
        lines.append(f"{inner}{INDENT}voltage_name : {_quote(pg_pin.voltage_name)};")
        if pg_pin.related_bias_pin:
            lines.append(f"{inner}{INDENT}related_bias_pin : {_quote(pg_pin.related_bias_pin)};")
        if pg_pin.physical_connection:
            lines.append(f"{inner}{INDENT}physical_connection : {_quote(pg_pin.physical_connection)};")
        lines.append(f"{inner}}}")

    if cell.sequential is not None:
        lines += _sequential_lines(cell, cell.sequential, depth + 1)
    if cell.statetable is not None:
        lines += _statetable_lines(cell, depth + 1)
    for pin in cell.pins:
        lines += _pin_lines(cell, pin, templates, depth + 1)
    if cell.test_cell is not None:
        lines += _test_cell_lines(cell, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def _banner(library, header):
    generator = (library.generator or "unknown command").replace("*/", "* /")
    return [
        "/*",
        f" * Generated by anvil-spread: {generator}",
        f" * Method {library.method}, corner {library.corner.name}.",
        " * Every table value comes from the project's own ngspice runs.",
        " * The header attributes, table templates, operating conditions and driver",
        f" * waveform are read from the shipped tt Liberty header {header.name}.",
        " */",
    ]


def write_library(library, header):
    """The Liberty text of one library, its header taken from the shipped header."""
    attributes = _header_attributes(header)
    _check_corner(attributes, header, library.corner)
    templates = Templates(header.groups)

    # Render the cells first to learn which templates they add.
    cell_lines = []
    for cell in library.cells:
        cell_lines += _cell_lines(cell, templates, 1)

    # library attributes from the shipped header
    written = set(HEADER_ATTRIBUTES) | set(DRIVER_ATTRIBUTES) | {"voltage_map"}
    lines = _banner(library, header) + [f"library ({_quote(library.name)}) {{"]
    for define in header.defines:
        arguments = define[define.find("(") + 1:define.rfind(")")].split(",")
        if len(arguments) == 3 and arguments[0].strip() in written and arguments[1].strip() == "library":
            lines.append(INDENT + define)
    for name in HEADER_ATTRIBUTES:
        lines += _header_attribute(name, _require(attributes, header, name), 1)

    # groups from the shipped header
    for group in header.groups:
        if group.group_name in ("operating_conditions", "lu_table_template"):
            lines += _header_group(group, 1)
    lines += templates.added_lines(1)
    for group in header.groups:
        if group.group_name == "normalized_driver_waveform":
            lines += _header_group(group, 1)
    for name, value in attributes:
        if name == "voltage_map" or name in DRIVER_ATTRIBUTES:
            lines += _header_attribute(name, value, 1)

    lines += cell_lines
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, library, header):
    """Write the library to path and return the path."""
    path = Path(path)
    text = write_library(library, header)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
