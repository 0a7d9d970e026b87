"""Constraint sigma in OpenSTA"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from anvil_spread.checks import written

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SAMPLE = ROOT / "doc" / "liberty" / "anvil_spread_kit_mc__tt_025C_1v80.lib"
SCRIPT = CASES / "sta_constraint_sigma.tcl"
NETLIST = CASES / "sta_constraint_sigma.v"
CELL = "sky130_fd_sc_hd__dfrtp_1"

# OpenSTA's default sta_pocv_quantile, set explicitly by the script.
QUANTILE = 3.0

# The reports print 6 digits in ns and pF. A report value is off by half a step, a difference of
# two by one, and OpenSTA's single-precision times near 10 ns add about one more.
STEP = 1e-6
TOLERANCE = 5 * STEP

# The names OpenSTA 3.1.0 reads constraint LVF under (ocv_sigma_{}_constraiint in its Liberty reader).
MISSPELT = {"ocv_sigma_rise_constraint": "ocv_sigma_rise_constraiint",
            "ocv_sigma_fall_constraint": "ocv_sigma_fall_constraiint"}
MISSPELT_GROUP = re.compile(r"^(\s*)(ocv_sigma_(?:rise|fall)_constraint) \(", re.MULTILINE)
MISSPELT_BANNER = """/*
 * Made by tests/test_sta_constraint_sigma.py from doc/liberty/anvil_spread_kit_mc__tt_025C_1v80.lib,
 * with every ocv_sigma_rise_constraint and ocv_sigma_fall_constraint group renamed to
 * ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, the names OpenSTA 3.1.0 reads.
 */
"""

TEMPLATE_VARIABLES = {"setup": ("related_pin_transition", "constrained_pin_transition"),
                      "delay": ("input_net_transition", "total_output_net_capacitance")}
PRINTED = ("pocv_mode", "arrival_variance", "required_variance", "quantile_pocv", "quantile_mean")
NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
MEAN_SIGMA = rf"({NUMBER})\[({NUMBER})\]"
VARIANCE = re.compile(rf"^\(clk \^\) r {MEAN_SIGMA}:{MEAN_SIGMA} f {MEAN_SIGMA}:{MEAN_SIGMA}$")
NOTICE = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
HEADER_KEYS = ("Startpoint", "Endpoint", "Path Group", "Path Type")
COLUMNS = ("Cap", "Slew", "Delay", "Time")
COLUMN_LINE = "        Cap        Slew       Delay        Time   Description"
RULE = re.compile(r"^-+$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
EDGE_MARK = {"^": "rise", "v": "fall"}

# the one assertion that the committed sample misses
UNBOUND = re.compile(r"setup required time at flop/D moved by -?0\.000000 ns under sta_pocv_quantile 3, "
                     r"not by 3 x late ocv_sigma_rise_constraint \d+\.\d{6} ns = \d+\.\d{6} ns "
                     r"\(OpenSTA holds a late sigma of 0\.000000 ns there\)")


class ConstraintSigmaNotBound(Exception):
    """The setup required time did not move by the quantile times the written constraint sigma."""


# sigma tables

def table_groups(group, name):
    return [table for table in group.groups if table.group_name == name]


def nominal_table(group, name, what):
    tables = table_groups(group, name)
    if len(tables) != 1:
        raise AssertionError(f"{what}: {len(tables)} {name} tables, not one")
    return written.table(tables[0], f"{what} {name}")


def sigma_tables(group, name, what):
    """Early and late table of one ocv_sigma group name, as (index_1, index_2, rows)."""
    found = {}
    for table in table_groups(group, name):
        sigma_type = written.text(table["sigma_type"])
        if sigma_type not in ("early", "late") or sigma_type in found:
            raise AssertionError(f"{what}: {name} with sigma_type {sigma_type!r} is unexpected or repeated")
        found[sigma_type] = written.table(table, f"{what} {name} ({sigma_type})")
    if set(found) != {"early", "late"}:
        raise AssertionError(f"{what}: {name} holds sigma_type {sorted(found)}, not early and late")
    return found


def template_variables(library, path, template):
    groups = [group for group in library.get_groups("lu_table_template") if written.text(group.args[0]) == template]
    if len(groups) != 1:
        raise AssertionError(f"{path}: {len(groups)} lu_table_template groups {template}")
    return tuple(written.text(groups[0][key]) for key in ("variable_1", "variable_2"))


def position(axis, value, what):
    found = [index for index, entry in enumerate(axis) if math.isclose(entry, value, rel_tol=1e-9, abs_tol=0.0)]
    if len(found) != 1:
        raise AssertionError(f"{what}: {value} is not one grid value of {axis}")
    return found[0]


def at_grid(table, first, second, what):
    index_1, index_2, rows = table
    return rows[position(index_1, first, f"{what} index_1")][position(index_2, second, f"{what} index_2")]


@dataclass
class Written:
    """The written tables of dfrtp_1 that the run reads, and the grid point chosen on them."""
    clock_slew: float
    data_slew: float
    load: float
    cell: dict
    cell_sigma: dict
    setup: float
    setup_sigma: dict
    setup_group: str


def read_written(path, setup_group):
    library = written.read(path)
    clock_to_q = written.timing(library, path, CELL, "Q", "CLK", "rising_edge")
    setup = written.timing(library, path, CELL, "D", "CLK", "setup_rising")
    cell_sigma = {edge: sigma_tables(clock_to_q, f"ocv_sigma_cell_{edge}", f"{path}: {CELL} CLK to Q")
                  for edge in ("rise", "fall")}
    setup_sigma = sigma_tables(setup, setup_group, f"{path}: {CELL} D setup_rising")

    # Check the axes, because the grid point is chosen by what each index means.
    for name, group, tables in (("delay", clock_to_q, "ocv_sigma_cell_rise"), ("setup", setup, setup_group)):
        for table in table_groups(group, tables):
            variables = template_variables(library, path, written.text(table.args[0]))
            if variables != TEMPLATE_VARIABLES[name]:
                raise AssertionError(f"{path}: {tables} template has variables {variables}")

    # Take the largest clock slew on both grids, the largest data slew and the middle load.
    (cell_slews, loads, _), (setup_slews, data_slews, _) = cell_sigma["rise"]["late"], setup_sigma["late"]
    common = [slew for slew in cell_slews if any(math.isclose(slew, other, rel_tol=1e-9) for other in setup_slews)]
    if not common:
        raise AssertionError(f"{path}: no clock slew lies on both the CLK to Q sigma and the setup sigma grid")
    clock_slew, data_slew, load = max(common), max(data_slews), loads[len(loads) // 2]

    cell = {edge: at_grid(nominal_table(clock_to_q, f"cell_{edge}", f"{path}: {CELL} CLK to Q"),
                          clock_slew, load, f"{path}: cell_{edge}") for edge in ("rise", "fall")}
    return Written(
        clock_slew, data_slew, load, cell,
        {edge: {kind: at_grid(table, clock_slew, load, f"{path}: ocv_sigma_cell_{edge} ({kind})")
                for kind, table in cell_sigma[edge].items()} for edge in ("rise", "fall")},
        at_grid(nominal_table(setup, "rise_constraint", f"{path}: {CELL} D setup_rising"),
                clock_slew, data_slew, f"{path}: rise_constraint"),
        {kind: at_grid(table, clock_slew, data_slew, f"{path}: {setup_group} ({kind})")
         for kind, table in setup_sigma.items()},
        setup_group)


def misspelt_library(folder):
    """The committed sample with its constraint sigma groups under OpenSTA 3.1.0's names."""
    text = SAMPLE.read_text()
    renamed, count = MISSPELT_GROUP.subn(lambda match: f"{match.group(1)}{MISSPELT[match.group(2)]} (", text)
    if count == 0:
        raise AssertionError(f"{SAMPLE} holds no ocv_sigma_rise_constraint or ocv_sigma_fall_constraint group")
    path = folder / "constraint_sigma_misspelt.lib"
    path.write_text(MISSPELT_BANNER + renamed)
    print(f"renamed {count} constraint sigma groups of {SAMPLE.name} into {path}", flush=True)
    return path


# OpenSTA output

def parse_printed(output):
    """The name = value lines the script prints; any other line fails."""
    found = {}
    for line in output.splitlines():
        if NOTICE.match(line):
            raise AssertionError(f"sta printed a warning or an error: {line!r}")
        name, separator, value = line.partition(" = ")
        if not separator or name not in PRINTED or name in found:
            raise AssertionError(f"sta printed a line not understood or repeated: {line!r}")
        found[name] = value
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise AssertionError(f"sta printed no {', '.join(missing)}")
    return found


def parse_variance(line, what):
    """{edge: {early, late: (mean, sigma)}} from one report_arrival or report_required line."""
    match = VARIANCE.match(line)
    if not match:
        raise AssertionError(f"{what} not understood: {line!r}")
    figures = [float(value) for value in match.groups()]
    return {"rise": {"early": tuple(figures[0:2]), "late": tuple(figures[2:4])},
            "fall": {"early": tuple(figures[4:6]), "late": tuple(figures[6:8])}}


@dataclass
class Report:
    """One report_checks path in full format: header keys, path rows, and the summary."""
    header: dict
    rows: list
    required: float
    arrival: float
    slack: float

    def row(self, description):
        found = [row for row in self.rows if row["description"] == description]
        if len(found) != 1:
            raise AssertionError(f"{len(found)} path rows {description!r}, not one")
        return found[0]


def parse_row(line, ends, start, what):
    """One table row: the number under each column by its right edge, an edge mark, a description."""
    row = {"description": line[start:].strip(), "edge": None}
    if len(line) <= start or line[start] == " " or not row["description"]:
        raise AssertionError(f"{what}: row has no description where the header has one: {line!r}")
    for token in re.finditer(r"\S+", line[:start]):
        if token.group() in EDGE_MARK and token.end() == start - 1:
            row["edge"] = EDGE_MARK[token.group()]
            continue
        column = [name for name, end in ends.items() if end == token.end()]
        if not column or not re.fullmatch(NUMBER, token.group()):
            raise AssertionError(f"{what}: {token.group()!r} stands under no column: {line!r}")
        row[column[0]] = float(token.group())
    if "Time" not in row:
        raise AssertionError(f"{what}: row has no time: {line!r}")
    return row


def parse_report(path):
    """Every line of one report: header keys, a column line, rules and rows; any other line fails."""
    if not path.is_file():
        raise AssertionError(f"report missing: {path}")
    header, rows, summary, slack = {}, [], {}, []
    ends = {name: COLUMN_LINE.index(name) + len(name) for name in COLUMNS}
    start = COLUMN_LINE.index("Description")
    section = None
    for line in path.read_text().splitlines():
        what = f"{path.name}"
        key, separator, value = line.partition(": ")
        if key in HEADER_KEYS and separator and section is None:
            if key in header:
                raise AssertionError(f"{what}: {key} repeated")
            header[key] = value
        elif line == COLUMN_LINE and section is None:
            section = 0
        elif RULE.match(line) and section is not None:
            section += 1
        elif not line.strip():
            continue
        elif section in (1, 2, 3):
            row = parse_row(line, ends, start, what)
            if section == 1:
                rows.append(row)
            elif section == 2 and row["description"] in ("data required time", "data arrival time") \
                    and row["description"] not in summary and len(row) == 3:
                summary[row["description"]] = row["Time"]
            elif section == 3 and SLACK.match(row["description"]) and len(row) == 3:
                slack.append(row["Time"])
            else:
                raise AssertionError(f"{what}: summary line not understood: {line!r}")
        else:
            raise AssertionError(f"{what}: line not understood: {line!r}")
    if set(header) != set(HEADER_KEYS) or section != 3 or len(summary) != 2 or len(slack) != 1:
        raise AssertionError(f"{path.name}: report is incomplete (header {sorted(header)}, "
                             f"{section} rules, summary {sorted(summary)}, {len(slack)} slack lines)")

    # The summary repeats the path's figures, and slack is their difference.
    required, arrival = summary["data required time"], -summary["data arrival time"]
    if not abs(required - arrival - slack[0]) <= TOLERANCE:
        raise AssertionError(f"{path.name}: slack {slack[0]} is not required {required} less arrival {arrival}")
    return Report(header, rows, required, arrival, slack[0])


def run_sta(liberty, folder, point):
    """One OpenSTA run of the script; returns the printed figures and the reports by name."""
    executable = shutil.which("sta")
    if executable is None:
        raise AssertionError("sta not found on PATH")
    for file in (liberty, SCRIPT, NETLIST):
        if not file.is_file():
            raise AssertionError(f"file missing: {file}")
    environment = {**os.environ,
                   "STA_LIBERTY": str(liberty), "STA_NETLIST": str(NETLIST), "STA_REPORTS": str(folder),
                   "STA_CLOCK_SLEW": repr(point.clock_slew), "STA_DATA_SLEW": repr(point.data_slew),
                   "STA_LOAD": repr(point.load), "STA_POCV_QUANTILE": repr(QUANTILE)}
    print(f"sta on {liberty.name}: clock slew {point.clock_slew:g} ns, data slew {point.data_slew:g} ns, "
          f"load {point.load:g} pF, quantile {QUANTILE:g}", flush=True)
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder,
                            capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"sta exited with {result.returncode}:\n{output}")
    printed = parse_printed(output)
    reports = {f"{name}_{tag}": parse_report(folder / f"{name}_{tag}.rpt")
               for name in ("q_rise", "q_fall", "setup_rise") for tag in ("pocv", "mean")}
    return printed, reports


def close(found, wanted, bound, what):
    print(f"  {what}: {found:.6f}, expected {wanted:.6f} (bound {bound:g})", flush=True)
    if not abs(found - wanted) <= bound:
        raise AssertionError(f"{what} is {found:.6f}, not {wanted:.6f} within {bound:g}")


def check_conditions(reports, point):
    """The reports stand at the chosen grid point: CLK and D slews and the load on flop/Q."""
    for name, report in reports.items():
        clock_rows = [row for row in report.rows if row["description"] == "clock clk (rise edge)"]
        if len(clock_rows) != 2 or any("Slew" not in row for row in clock_rows):
            raise AssertionError(f"{name}: clock rows without slew: {clock_rows}")
        for row in clock_rows:
            close(row["Slew"], point.clock_slew, STEP, f"{name} clock slew")
        if name.startswith("q_"):
            edge = name.split("_")[1]
            expected = ("flop (rising edge-triggered flip-flop clocked by clk)", "q (output port clocked by clk)")
            if (report.header["Startpoint"], report.header["Endpoint"]) != expected:
                raise AssertionError(f"{name}: path {report.header} is not flop to q")
            launch, output = report.row(f"flop/CLK ({CELL})"), report.row(f"flop/Q ({CELL})")
            if launch["edge"] != "rise" or output["edge"] != edge:
                raise AssertionError(f"{name}: edges {launch['edge']} at CLK and {output['edge']} at Q")
            close(launch["Slew"], point.clock_slew, STEP, f"{name} CLK slew")
            close(output["Cap"], point.load, STEP, f"{name} flop/Q load")
        else:
            expected = ("d (input port clocked by clk)", "flop (rising edge-triggered flip-flop clocked by clk)")
            if (report.header["Startpoint"], report.header["Endpoint"]) != expected:
                raise AssertionError(f"{name}: path {report.header} is not d to flop")
            data = report.row("d (in)")
            if data["edge"] != "rise" or report.row(f"flop/D ({CELL})")["edge"] != "rise":
                raise AssertionError(f"{name}: data edge is not rise")
            close(data["Slew"], point.data_slew, STEP, f"{name} data slew")


def check_clock_to_q(printed, reports, point):
    """Control: OpenSTA holds the written delay sigma, and the arrival at q moves by quantile x late sigma."""
    held = parse_variance(printed["arrival_variance"], "arrival_variance at flop/Q")
    for edge in ("rise", "fall"):
        for kind in ("early", "late"):
            close(held[edge][kind][1], point.cell_sigma[edge][kind], STEP,
                  f"OpenSTA {kind} sigma of cell_{edge} at flop/Q against the written one")
        mean, pocv = reports[f"q_{edge}_mean"].arrival, reports[f"q_{edge}_pocv"].arrival
        close(mean, point.cell[edge], TOLERANCE, f"arrival at q ({edge}) at quantile 0 against cell_{edge}")
        close(pocv - mean, QUANTILE * point.cell_sigma[edge]["late"], TOLERANCE,
              f"arrival shift at q ({edge}) against {QUANTILE:g} x late ocv_sigma_cell_{edge} "
              f"{point.cell_sigma[edge]['late']:.6f}")


def check_setup(printed, reports, point):
    """The setup check of flop/D at the grid point; only the last comparison raises ConstraintSigmaNotBound."""
    mean, pocv = reports["setup_rise_mean"], reports["setup_rise_pocv"]
    close(-mean.row("library setup time")["Delay"], point.setup, TOLERANCE,
          "setup time at quantile 0 against rise_constraint")
    close(pocv.arrival, mean.arrival, TOLERANCE, "data arrival at flop/D at the quantile against quantile 0")
    close(mean.slack - pocv.slack, mean.required - pocv.required, TOLERANCE, "slack shift against required shift")

    # Setup subtracts the margin from the capture edge at the late (max) analysis, so the late sigma
    # applies; the two must differ at the point for the run to tell which one was used.
    early, late = point.setup_sigma["early"], point.setup_sigma["late"]
    if not QUANTILE * abs(early - late) > TOLERANCE:
        raise AssertionError(f"early {early:.6f} and late {late:.6f} setup sigma are too close to tell apart")
    held = parse_variance(printed["required_variance"], "required_variance at flop/D")["rise"]["late"][1]
    shift, expected = mean.required - pocv.required, QUANTILE * late
    print(f"  setup required time shift: {shift:.6f}, expected {expected:.6f} ({QUANTILE:g} x late "
          f"{point.setup_group} {late:.6f}; early {early:.6f}); OpenSTA holds late sigma {held:.6f}", flush=True)
    if not abs(shift - expected) <= TOLERANCE:
        raise ConstraintSigmaNotBound(
            f"setup required time at flop/D moved by {shift:.6f} ns under sta_pocv_quantile {QUANTILE:g}, "
            f"not by {QUANTILE:g} x late ocv_sigma_rise_constraint {late:.6f} ns = {expected:.6f} ns "
            f"(OpenSTA holds a late sigma of {held:.6f} ns there)")


@pytest.mark.parametrize("variant", [
    pytest.param("sample", marks=pytest.mark.xfail(
        strict=True, raises=ConstraintSigmaNotBound,
        reason="OpenSTA 3.1.0 reads constraint LVF as ocv_sigma_{rise,fall}_constraiint, so on the committed "
               "sample the setup required time at flop/D (CLK and D slew 1.5 ns) moved by 0.000000 ns under "
               "quantile 3, not by 3 x late ocv_sigma_rise_constraint 0.093957 = 0.281870 ns")),
    "misspelt",
])
def test_setup_required_time_moves_by_constraint_sigma(variant, tmp_path):
    if variant == "sample":
        liberty, group = SAMPLE, "ocv_sigma_rise_constraint"
    else:
        liberty, group = misspelt_library(tmp_path), MISSPELT["ocv_sigma_rise_constraint"]
    print(f"{variant}: reading {liberty}", flush=True)
    point = read_written(liberty, group)
    printed, reports = run_sta(liberty, tmp_path, point)

    # run settings
    if printed["pocv_mode"] != "normal":
        raise AssertionError(f"sta_pocv_mode is {printed['pocv_mode']}, not normal")
    close(float(printed["quantile_pocv"]), QUANTILE, 0.0, "sta_pocv_quantile")
    close(float(printed["quantile_mean"]), 0.0, 0.0, "sta_pocv_quantile for the mean")

    print(f"{variant}: conditions", flush=True)
    check_conditions(reports, point)
    print(f"{variant}: CLK to Q control", flush=True)
    check_clock_to_q(printed, reports, point)
    print(f"{variant}: setup check", flush=True)
    try:
        check_setup(printed, reports, point)
    except ConstraintSigmaNotBound as error:
        if variant == "sample" and not UNBOUND.fullmatch(str(error)):
            raise AssertionError(f"unexpected message: {error}") from None
        raise


# parsers

GOOD_REPORT = """Startpoint: d (input port clocked by clk)
Endpoint: flop (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               1.500000    0.000000    0.000000   clock clk (rise edge)
   0.002150    1.500000    0.000000    1.000000 ^ d (in)
                                       1.000000   data arrival time

                          -0.434527    9.565473   library setup time
                                       9.565473   data required time
---------------------------------------------------------------------------------------
                                       9.565473   data required time
                                      -1.000000   data arrival time
---------------------------------------------------------------------------------------
                                       8.565473   slack (MET)
"""


def test_report_parser_reads_a_full_report(tmp_path):
    path = tmp_path / "good.rpt"
    path.write_text(GOOD_REPORT)
    report = parse_report(path)
    assert (report.required, report.arrival, report.slack) == (9.565473, 1.0, 8.565473)
    assert report.row("d (in)") == {"description": "d (in)", "edge": "rise", "Cap": 0.00215, "Slew": 1.5,
                                    "Delay": 0.0, "Time": 1.0}
    assert report.row("library setup time")["Delay"] == -0.434527


@pytest.mark.parametrize("old, new", [
    ("   0.002150    1.500000", "   0.002150      1.500000"),
    ("                                       8.565473   slack (MET)\n", ""),
    ("Path Type: max\n", ""),
    ("   data arrival time\n\n", "   data arrival time\nNo paths found.\n"),
    ("  -1.000000   data arrival time", "  -1.000000   data arival time"),
    ("8.565473   slack", "8.565480   slack"),
])
def test_report_parser_refuses_a_garbled_report(tmp_path, old, new):
    path = tmp_path / "garbled.rpt"
    assert GOOD_REPORT.count(old) == 1
    path.write_text(GOOD_REPORT.replace(old, new))
    with pytest.raises(AssertionError):
        parse_report(path)


def test_report_parser_refuses_a_missing_report(tmp_path):
    with pytest.raises(AssertionError, match="report missing"):
        parse_report(tmp_path / "none.rpt")


@pytest.mark.parametrize("extra", ["Warning 1234: sky130.lib line 5, something.", "Error: 1570 No network.",
                                   "quantile_pocv = 3.0", "arrivals = 1"])
def test_printed_lines_refuse_a_notice_a_repeat_or_a_stranger(extra):
    output = "\n".join(f"{name} = 1" for name in PRINTED) + "\n" + extra
    with pytest.raises(AssertionError):
        parse_printed(output)
    assert parse_printed("\n".join(f"{name} = 1" for name in PRINTED))["quantile_mean"] == "1"


def test_variance_line_needs_every_edge():
    line = "(clk ^) r -0.114490[0.000000]:9.847342[0.093957] f -0.335369[0.000000]:9.523489[0.000000]"
    assert parse_variance(line, "line")["rise"]["late"] == (9.847342, 0.093957)
    with pytest.raises(AssertionError):
        parse_variance(line.split(" f ")[0], "line")
