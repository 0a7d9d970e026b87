"""Sigma table assembly tests"""

import dataclasses
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from anvil_spread import characterise, config, library
from anvil_spread.arcs import Point
from anvil_spread.errors import StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import write_library
from anvil_spread.model import Library, Sequential
from anvil_spread.shipped import Grid, read_header

ROOT = Path(__file__).resolve().parent.parent
KEY = "dfrtp_1:Q:CLK:rising_edge"
METHOD = "kit_mc"
SAMPLES = 40

# made-up grid, unrelated to the kit's tables
GRID = Grid("del_1_7_7", (0.015, 0.04, 0.09, 0.2, 0.45, 0.9, 1.6), (0.001, 0.003, 0.008, 0.02, 0.05, 0.11, 0.25))


@pytest.fixture(scope="module")
def profile():
    return config.load(ROOT, "ci").profile


def make_results(profile, points=None):
    """CellResults-like samples: a plane for nominal, spread growing with slew and load."""
    study = SimpleNamespace(profile=profile)
    points = points or characterise.sample_points(study, GRID)
    fit_1, fit_2 = characterise.fit_axes(profile, GRID)
    generator = np.random.default_rng(5)
    x = np.array([point.x for point in points])
    y = np.array([point.y for point in points])
    nominal = 0.25 + 0.4 * x + 2.0 * y
    spread = 0.004 + 0.01 * x + 0.05 * y
    tables = {}
    for table in ("cell_rise", "cell_fall"):
        draws = generator.standard_normal((SAMPLES, len(points))) + 0.3 * generator.standard_exponential(
            (SAMPLES, len(points)))
        tables[table] = np.vstack([nominal, nominal + spread * draws])
    return SimpleNamespace(plan=SimpleNamespace(fit={KEY: (fit_1, fit_2, tuple(profile.held_out))}, surface={}),
                           points={KEY: list(points)}, samples={METHOD: {KEY: tables}})


def pairs(results):
    return library.sigma_pairs(results, METHOD, KEY, GRID)


def entries(found):
    return {(name, sigma_type): np.array(table.values) for name, pair in found.items()
            for sigma_type, table in pair.items()}


# fit and held-out split

def test_split_follows_profile(profile):
    results = make_results(profile)
    fit, held = library.fit_split(results, KEY)
    fit_1, fit_2 = characterise.fit_axes(profile, GRID)
    assert len(fit) == len(fit_1) * len(fit_2)
    points = results.points[KEY]
    assert [(points[p].x, points[p].y) for p in held] == \
        [(GRID.index_1[i], GRID.index_2[j]) for i, j in profile.held_out]
    print(f"{len(fit)} fit points, {len(held)} held-out points")


def test_split_refuses_held_out_point_on_fit_point(profile):
    points = characterise.sample_points(SimpleNamespace(profile=profile), GRID)
    fit, held = library.fit_split(make_results(profile, points), KEY)

    # move the first held-out point onto a fit point
    moved = list(points)
    target = points[fit[5]]
    moved[held[0]] = Point(points[held[0]].name, target.x, target.y)
    with pytest.raises(StudyError, match="held-out"):
        library.fit_split(make_results(profile, moved), KEY)
    print(f"held-out point moved onto fit point {target.name} is refused")


def test_split_refuses_missing_held_out_point(profile):
    points = characterise.sample_points(SimpleNamespace(profile=profile), GRID)
    with pytest.raises(StudyError, match="held-out"):
        library.fit_split(make_results(profile, points[:-1]), KEY)
    print("point list short of one held-out point is refused")


# sigma from the fit points alone

def test_held_out_values_do_not_reach_sigma(profile):
    results = make_results(profile)
    before = entries(pairs(results))
    direct_before = library.direct_sigma(results, METHOD, KEY, "cell_rise")
    _, held = library.fit_split(results, KEY)

    # scale every held-out sample, nominal row too, far from the fit surface
    for table in results.samples[METHOD][KEY].values():
        table[:, held] = table[:, held] * 7.0 + 3.0
    after = entries(pairs(results))
    assert after.keys() == before.keys()
    for name in before:
        assert np.array_equal(before[name], after[name]), name

    # the direct sigma at the held-out points does see them
    direct_after = library.direct_sigma(results, METHOD, KEY, "cell_rise")
    assert all(direct_after[point]["late"] != direct_before[point]["late"] for point in direct_before)
    print(f"{len(before)} sigma tables unchanged by the held-out samples")


@pytest.mark.parametrize("sample, fit_index", [(1, 0), (17, 5), (SAMPLES, 15)])
def test_fit_value_reaches_sigma(profile, sample, fit_index):
    results = make_results(profile)
    before = entries(pairs(results))
    fit, _ = library.fit_split(results, KEY)
    position = fit[fit_index]
    point = results.points[KEY][position]
    i, j = GRID.index_1.index(point.x), GRID.index_2.index(point.y)

    # push one sample at one fit point out to the late tail
    results.samples[METHOD][KEY]["cell_rise"][sample, position] += 0.5
    after = entries(pairs(results))
    late = ("ocv_sigma_cell_rise", "late")
    assert after[late][i, j] != before[late][i, j]
    assert all(np.array_equal(before[name], after[name]) for name in before if name[0] == "ocv_sigma_cell_fall")
    print(f"sample {sample} at {point.name}: late sigma "
          f"{before[late][i, j] * 1000:.3f} to {after[late][i, j] * 1000:.3f} ps")


def test_nominal_fit_value_shifts_no_sigma(profile):
    results = make_results(profile)
    before = entries(pairs(results))
    fit, _ = library.fit_split(results, KEY)

    # a deviation from sample 0 moves every sample alike when the nominal moves
    results.samples[METHOD][KEY]["cell_rise"][0, fit[3]] += 0.5
    after = entries(pairs(results))
    for name in before:
        np.testing.assert_allclose(after[name], before[name], rtol=1e-9, atol=1e-12)
    print("shifted nominal at a fit point leaves sigma in place")


# sensitivity tables from half differences

TRANSISTORS = 3


def sensitivity_results(profile):
    """Half differences bilinear in slew and load, unequal for every transistor, parameter and corner."""
    results = make_results(profile)
    points = results.points[KEY]
    x = np.array([point.x for point in points])
    y = np.array([point.y for point in points])
    half = np.empty((TRANSISTORS, 2, len(points)))
    for t in range(TRANSISTORS):
        for p in range(2):
            a, b, c, d = 0.001 * (1 + t + 2 * p), 0.004 * (t + 1), 0.03 * (2 - p), 0.05 * (t - p)
            half[t, p] = a + b * x + c * y + d * x * y
    correlations = np.array([0.3, -0.6, 0.0])
    results.sensitivity = {KEY: {"cell_rise": {"half": half, "correlations": correlations,
                                               "nominal": results.samples[METHOD][KEY]["cell_rise"][0]}}}
    results.samples["sensitivity"] = {KEY: {"cell_rise": results.samples[METHOD][KEY]["cell_rise"]}}
    return results, correlations


def exact_sigma(correlations, t_terms):
    return np.sqrt(sum(h_d**2 + h_u**2 + 2 * rho * h_d * h_u for (h_d, h_u), rho in zip(t_terms, correlations)))


def exact_half(t, p, x, y):
    a, b, c, d = 0.001 * (1 + t + 2 * p), 0.004 * (t + 1), 0.03 * (2 - p), 0.05 * (t - p)
    return a + b * x + c * y + d * x * y


def test_sensitivity_table_is_exact_off_the_grid_and_in_the_last_interval(profile):
    results, correlations = sensitivity_results(profile)

    # a grid off the fit points in both axes, its last points in the last fit interval
    fit_1, fit_2, _ = results.plan.fit[KEY]
    grid_1 = (fit_1[0], (fit_1[0] + fit_1[1]) / 3, (fit_1[-2] + 2 * fit_1[-1]) / 3, fit_1[-1])
    grid_2 = (fit_2[0], (2 * fit_2[0] + fit_2[1]) / 3, (fit_2[-2] + fit_2[-1]) / 2, fit_2[-1])
    table = library.sensitivity_tables(results, KEY, "cell_rise", grid_1, grid_2)
    for i, x in enumerate(grid_1):
        for j, y in enumerate(grid_2):
            terms = [(exact_half(t, 0, x, y), exact_half(t, 1, x, y)) for t in range(TRANSISTORS)]
            assert table[i, j] == pytest.approx(exact_sigma(correlations, terms), rel=1e-12)
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    assert len({round(value, 12) for value in corners}) == 4
    print(f"sensitivity sigma exact at {table.size} points, corners "
          + ", ".join(f"{value * 1000:.2f}" for value in corners) + " ps")


def test_sensitivity_pairs_are_equal_early_and_late_and_held_out_is_direct(profile):
    results, correlations = sensitivity_results(profile)
    found = library.sigma_pairs(results, "sensitivity", KEY, GRID)
    pair = found["ocv_sigma_cell_rise"]
    assert pair["early"].values == pair["late"].values
    direct = library.direct_sigma(results, "sensitivity", KEY, "cell_rise")
    for name, entry in direct.items():
        terms = [(exact_half(t, 0, entry["x"], entry["y"]), exact_half(t, 1, entry["x"], entry["y"]))
                 for t in range(TRANSISTORS)]
        assert entry["early"] == entry["late"] == pytest.approx(exact_sigma(correlations, terms), rel=1e-12)
        i, j = GRID.index_1.index(entry["x"]), GRID.index_2.index(entry["y"])
        assert pair["late"].values[i][j] == pytest.approx(entry["late"], rel=1e-9)
    print(f"sensitivity early equals late; {len(direct)} held-out points match the direct sum")


def test_sensitivity_held_out_half_differences_do_not_reach_the_table(profile):
    results, _ = sensitivity_results(profile)
    before = library.sigma_pairs(results, "sensitivity", KEY, GRID)["ocv_sigma_cell_rise"]["late"].values
    _, held = library.fit_split(results, KEY)
    results.sensitivity[KEY]["cell_rise"]["half"][:, :, held] *= 3.0
    after = library.sigma_pairs(results, "sensitivity", KEY, GRID)["ocv_sigma_cell_rise"]["late"].values
    assert after == before
    print("tripled half differences at the held-out points leave the sensitivity table unchanged")


# constraint tables fitted by the eight-point surface

CONSTRAINT_KEY = "dfrtp_1:D:CLK:setup_rising"
CONSTRAINT_GRID = Grid("vio_3_3_1", (0.01, 0.5, 1.5), (0.02, 0.6, 1.4))


def surface_results(profile, points=None):
    """Constraint samples in search order: nominal bent in both slews, spread growing with them."""
    points = points or characterise.constraint_points(profile, CONSTRAINT_GRID)
    generator = np.random.default_rng(11)
    x = np.array([point.x for point in points])
    y = np.array([point.y for point in points])
    nominal = 0.1 + 0.2 * x - 0.1 * y + 0.05 * x * y
    spread = 0.003 + 0.02 * x + 0.01 * y + 0.004 * x * x * y
    draws = generator.standard_normal((SAMPLES, len(points))) + 0.2 * generator.standard_exponential(
        (SAMPLES, len(points)))
    plan = SimpleNamespace(fit={CONSTRAINT_KEY: (CONSTRAINT_GRID.index_1, CONSTRAINT_GRID.index_2,
                                                 tuple(profile.constraint_held_out))},
                           surface={CONSTRAINT_KEY: tuple(profile.constraint_fit)})
    return SimpleNamespace(plan=plan, points={CONSTRAINT_KEY: list(points)},
                           samples={METHOD: {CONSTRAINT_KEY: {"rise_constraint": np.vstack([nominal,
                                                                                            nominal + spread * draws])}}})


def surface_pairs(results):
    return library.sigma_pairs(results, METHOD, CONSTRAINT_KEY, CONSTRAINT_GRID)


def test_surface_split_takes_fit_points_in_search_order(profile):
    results = surface_results(profile)
    fit, held = library.fit_split(results, CONSTRAINT_KEY)
    points = results.points[CONSTRAINT_KEY]
    assert [points[p].name for p in fit] == [f"f{i}_{j}" for i, j in profile.constraint_fit]
    assert [points[p].name for p in held] == ["g1_1"]

    # the split follows the indices, not the place in the deck
    shuffled = list(reversed(points))
    fit, held = library.fit_split(surface_results(profile, shuffled), CONSTRAINT_KEY)
    assert [shuffled[p].name for p in fit] == [f"f{i}_{j}" for i, j in profile.constraint_fit]
    print("eight fit points in search order and the centre, in either deck order")


def test_surface_edge_entries_are_measured_and_centre_held_out(profile):
    results = surface_results(profile)
    found = surface_pairs(results)
    values = results.samples[METHOD][CONSTRAINT_KEY]["rise_constraint"]
    points = results.points[CONSTRAINT_KEY]
    for position, point in enumerate(points[:8]):
        i, j = CONSTRAINT_GRID.index_1.index(point.x), CONSTRAINT_GRID.index_2.index(point.y)
        early, late = library.stats.early_late(values[1:, position] - values[0, position])
        assert found["ocv_sigma_rise_constraint"]["early"].values[i][j] == pytest.approx(early, rel=1e-12)
        assert found["ocv_sigma_rise_constraint"]["late"].values[i][j] == pytest.approx(late, rel=1e-12)
    before = entries(found)

    # scale the held-out centre far from the surface: no entry moves
    values[:, 8] = values[:, 8] * 5.0 + 1.0
    after = entries(surface_pairs(results))
    for name in before:
        assert np.array_equal(before[name], after[name]), name
    print("edge entries are the measured sigma; the centre sample values reach no entry")


def test_surface_centre_follows_a_sample_in_its_span(profile):
    results = surface_results(profile)
    values = results.samples[METHOD][CONSTRAINT_KEY]["rise_constraint"]
    points = results.points[CONSTRAINT_KEY]
    x = np.array([point.x for point in points])
    y = np.array([point.y for point in points])

    # give every sample a deviation in the surface's span, so the centre is exact
    scale = np.linspace(-1.0, 1.0, SAMPLES)[:, None]
    values[1:] = values[0] + scale * (0.01 * x * x * y - 0.02 * x * y * y + 0.005)
    found = surface_pairs(results)
    direct = library.direct_sigma(results, METHOD, CONSTRAINT_KEY, "rise_constraint")["g1_1"]
    for sigma_type in ("early", "late"):
        assert found["ocv_sigma_rise_constraint"][sigma_type].values[1][1] == pytest.approx(direct[sigma_type],
                                                                                            rel=1e-9)
    print(f"deviations in the span: the centre equals the direct sigma, {direct['late'] * 1000:.3f} ps")


def test_surface_refuses_missing_edge_point(profile):
    points = characterise.constraint_points(profile, CONSTRAINT_GRID)
    with pytest.raises(StudyError, match="fit and held-out"):
        library.fit_split(surface_results(profile, points[1:]), CONSTRAINT_KEY)
    moved = list(points)
    moved[8] = Point("g1_1", points[3].x, points[3].y)
    with pytest.raises(StudyError):
        library.fit_split(surface_results(profile, moved), CONSTRAINT_KEY)
    print("an edge point missing or the centre moved onto the edge: refused")


def test_left_out_sigma_table_is_not_written(profile):
    results = make_results(profile)
    found = pairs(results)
    assert set(found) == {"ocv_sigma_cell_rise", "ocv_sigma_cell_fall"}
    kept = library.kept(found, KEY, {(KEY, "cell_fall"), ("dfrtp_1:Q:RESET_B:clear", "cell_rise")})
    assert set(kept) == {"ocv_sigma_cell_rise"}
    assert library.kept(found, KEY, set()) == found
    print("a table on the list of misses leaves its ocv_sigma group out; another arc's row leaves none")


# cells built from their cell files

def built_cell(short, **changes):
    """A cell built from its cell file without arcs, with made-up input capacitances."""
    cell = dataclasses.replace(config.load_cell(ROOT, short), arcs=[], **changes)
    capacitance = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0016} for pin in cell.inputs}
    results = SimpleNamespace(plan=SimpleNamespace(cell=cell, grids={"delay": GRID}), capacitance=capacitance,
                              nominal={}, samples={}, leakage={})
    return library.build_cell(results, METHOD, 20.0)


def test_scan_cell_file_builds_its_test_cell():
    cell = built_cell("sdfxtp_2")
    assert cell.sequential.attributes["next_state"] == "(D&!SCE) | (SCD&SCE)"
    assert cell.test_cell.ff == Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"})
    signal_types = {pin.name: pin.signal_type for pin in cell.test_cell.pins}
    assert signal_types == {"CLK": "", "D": "", "SCD": "test_scan_in", "SCE": "test_scan_enable",
                            "Q": "test_scan_out"}
    assert [(pin.name, pin.function) for pin in cell.test_cell.pins if pin.direction == "output"] == [("Q", "IQ")]
    assert [pg_pin.name for pg_pin in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    print(f"{cell.name} test_cell: {signal_types}")


def test_clock_gate_cell_file_builds_its_test_pin():
    cell = built_cell("sdlclkp_2")
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["SCE"].attributes == {"clock_gate_test_pin": True}
    assert pins["GATE"].attributes == {"clock_gate_enable_pin": True}
    assert pins["GCLK"].attributes == {"clock_gate_out_pin": True, "state_function": "(CLK*M0)"}
    assert pins["M0"].direction == "internal" and pins["M0"].attributes == {"internal_node": "M0"}
    assert cell.statetable.inputs == ("CLK", "GATE", "SCE")
    assert cell.attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert cell.test_cell is None and cell.sequential is None
    print(f"{cell.name}: SCE is the clock_gate_test_pin")


def write_cells(cells):
    corner = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
    return write_library(Library(corner.library_name(METHOD), METHOD, corner, cells),
                         read_header(Kit().shipped_liberty(corner)))


def test_cell_files_write_their_scan_groups():
    text = write_cells([built_cell("sdfxtp_2"), built_cell("sdlclkp_2")])
    assert text.count("test_cell () {") == 1
    assert 'signal_type : "test_scan_enable";' in text
    assert text.count("clock_gate_test_pin : true;") == 1
    print(f"both cell files write: {len(text)} characters")


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(scan_chain="SCD"), "unknown entry scan_chain"),
    (lambda record: record["pins"]["SCD"].update(signal="test_scan_in"), "SCD has unknown attribute signal"),
    (lambda record: record["pins"]["Q"].pop("direction"), "Q lacks a direction"),
], ids=["unknown entry", "unknown pin attribute", "no direction"])
def test_garbled_test_cell_refused(change, message):
    record = config.load_cell(ROOT, "sdfxtp_2").test_cell
    record = {"ff": dict(record["ff"]), "pins": {name: dict(pin) for name, pin in record["pins"].items()}}
    change(record)
    with pytest.raises(StudyError, match=message) as refusal:
        built_cell("sdfxtp_2", test_cell=record)
    print(f"refused: {refusal.value}")


def test_test_cell_without_ff_is_refused():
    record = dict(config.load_cell(ROOT, "sdfxtp_2").test_cell)
    record.pop("ff")
    with pytest.raises(StudyError, match="test_cell lacks ff, the flop group of the cell in test mode"):
        built_cell("sdfxtp_2", test_cell=record)

    # the writer refuses one that never passed the cell reader
    cell = built_cell("sdfxtp_2")
    cell.test_cell = dataclasses.replace(cell.test_cell, ff=None)
    with pytest.raises(StudyError, match="test_cell has no ff group"):
        write_cells([cell])
    print("a test_cell without ff is refused by the build and by the writer")


# maxima the pins take from the measurements and grids

WIDE_SLEW = Grid("del_1_7_7", (0.015, 0.04, 0.09, 0.2, 0.45, 0.9, 1.9), (0.001, 0.003, 0.008, 0.02, 0.05, 0.11, 0.18))
CONSTRAINT = Grid("constraint_3_3", (0.01, 0.5, 2.5), (0.01, 0.5, 2.5))


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
def test_pin_maxima_pick_the_larger_in_both_orders(reverse):
    cell = dataclasses.replace(config.load_cell(ROOT, "dfrtp_1"), arcs=[])

    # D's rise capacitance is the larger, CLK's fall capacitance; GRID has the larger load, WIDE_SLEW the larger slew
    capacitance = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0016} for pin in cell.inputs}
    capacitance["CLK"] = {"rise_capacitance": 0.0018, "fall_capacitance": 0.0019}
    grids = [("delay_a", GRID), ("delay_b", WIDE_SLEW), ("constraint", CONSTRAINT)]
    if reverse:
        grids.reverse()
        capacitance = {pin: {"rise_capacitance": entry["fall_capacitance"],
                             "fall_capacitance": entry["rise_capacitance"]} for pin, entry in capacitance.items()}
    results = SimpleNamespace(plan=SimpleNamespace(cell=cell, grids=dict(grids)), capacitance=capacitance,
                              nominal={}, samples={}, leakage={})
    pins = {pin.name: pin for pin in library.build_cell(results, METHOD, 20.0).pins}
    assert pins["D"].capacitance == 0.0017 and pins["CLK"].capacitance == 0.0019
    assert {pins[name].max_transition for name in cell.inputs} == {1.9}
    assert pins["Q"].max_capacitance == 0.25
    print(f"capacitance D {pins['D'].capacitance}, CLK {pins['CLK'].capacitance} pF; max_transition 1.9 ns, "
          f"max_capacitance 0.25 pF; the constraint grid takes no part")


def test_cell_without_delay_grid_is_refused():
    cell = dataclasses.replace(config.load_cell(ROOT, "dfrtp_1"), arcs=[])
    capacitance = {pin: {"rise_capacitance": 0.0017, "fall_capacitance": 0.0016} for pin in cell.inputs}
    results = SimpleNamespace(plan=SimpleNamespace(cell=cell, grids={"constraint": CONSTRAINT}),
                              capacitance=capacitance, nominal={}, samples={}, leakage={})
    with pytest.raises(StudyError, match="sky130_fd_sc_hd__dfrtp_1: no delay table, so no max_transition or "
                                         "max_capacitance can be written"):
        library.build_cell(results, METHOD, 20.0)
    print("a cell with only a constraint grid is refused")
