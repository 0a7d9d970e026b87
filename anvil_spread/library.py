"""Library assembly from characterisation results"""

import numpy as np

from . import stats, tables
from .config import check_test_cell
from .errors import StudyError
from .liberty import PIN_ATTRIBUTES
from .methods import sensitivity
from .model import Cell, Library, PgPin, Pin, Sequential, Statetable, Table, TestCell, TestPin, Timing

SIGMA_NAMES = {
    "cell_rise": "ocv_sigma_cell_rise",
    "cell_fall": "ocv_sigma_cell_fall",
    "rise_transition": "ocv_sigma_rise_transition",
    "fall_transition": "ocv_sigma_fall_transition",
    "rise_constraint": "ocv_sigma_rise_constraint",
    "fall_constraint": "ocv_sigma_fall_constraint",
}

TABLE_OF = {sigma: table for table, sigma in SIGMA_NAMES.items()}

PG_PINS = [
    PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
    PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
    PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
    PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB"),
]


def grid_indices(axis_1, axis_2, point, key):
    """A sample point's indices on a table's axes."""
    found = []
    for axis, value in ((axis_1, point.x), (axis_2, point.y)):
        matches = [index for index, entry in enumerate(axis) if np.isclose(entry, value, rtol=1e-9, atol=0.0)]
        if len(matches) != 1:
            raise StudyError(f"{key}: sample point {point.name} at {value} is not on the axis {tuple(axis)}")
        found.append(matches[0])
    return tuple(found)


def fit_split(results, key):
    """Fit and held-out point positions within the sample decks' point list; the fit positions of a surface
    fit in the order of its fit points."""
    fit_1, fit_2, held_out = results.plan.fit[key]
    points = results.points[key]
    if key in results.plan.surface:
        order = list(results.plan.surface[key])
        indices = [grid_indices(fit_1, fit_2, point, key) for point in points]
        fit = [indices.index(point) for point in order if point in indices]
        expected = len(order)
    else:
        fit = [position for position, point in enumerate(points)
               if point.x in fit_1 and point.y in fit_2]
        expected = len(fit_1) * len(fit_2)
    held = [position for position in range(len(points)) if position not in fit]
    if len(fit) != expected or len(held) != len(held_out):
        raise StudyError(f"{key}: sample points do not split into the profile's fit and held-out sets")
    tables.check_disjoint([(points[p].x, points[p].y) for p in fit], [(points[p].x, points[p].y) for p in held])
    return fit, held


def fit_order(results, key):
    """Fit point positions in table order, index_1 first."""
    fit_1, fit_2, _ = results.plan.fit[key]
    fit, _ = fit_split(results, key)
    points = results.points[key]
    return sorted(fit, key=lambda position: (fit_1.index(points[position].x), fit_2.index(points[position].y)))


def surface_deviations(results, method, key, table):
    """Each sample's deviation from sample 0 at the eight edge points, shaped (samples, 8) in fit point order."""
    fit, _ = fit_split(results, key)
    values = results.samples[method][key][table]
    return values[1:, fit] - values[0, fit]


def deviations(results, method, key, table):
    """Each sample's deviation from sample 0 at the fit points, shaped (samples, fit_1, fit_2)."""
    fit_1, fit_2, _ = results.plan.fit[key]
    order = fit_order(results, key)
    values = results.samples[method][key][table]
    deviation = values[1:, order] - values[0, order]
    return deviation.reshape(len(values) - 1, len(fit_1), len(fit_2))


def sensitivity_tables(results, key, table, grid_1, grid_2):
    """Sensitivity sigma on a grid: each half difference interpolated from the fit points, then summed."""
    fit_1, fit_2, _ = results.plan.fit[key]
    model = results.sensitivity[key][table]
    half = model["half"][:, :, fit_order(results, key)]
    half = half.reshape(*half.shape[:2], len(fit_1), len(fit_2))
    on_grid = tables.resample(fit_1, fit_2, half, grid_1, grid_2)
    sigma = sensitivity.sigma(on_grid.reshape(*on_grid.shape[:2], -1), model["correlations"])
    return sigma.reshape(len(grid_1), len(grid_2))


def sigma_pairs(results, method, key, grid):
    """Early and late sigma tables on the shipped grid from the fit points only."""
    fit_1, fit_2, _ = results.plan.fit[key]
    pairs = {}
    for table in results.samples[method][key]:
        if method == "sensitivity":
            sigma = sensitivity_tables(results, key, table, grid.index_1, grid.index_2)
            sigma = {"early": sigma, "late": sigma}
        elif key in results.plan.surface:
            if tuple(grid.index_1) != tuple(fit_1) or tuple(grid.index_2) != tuple(fit_2):
                raise StudyError(f"{key}: a surface fit is written on its own 3 by 3 grid only")
            sigma = tables.surface_sigma_tables(fit_1, fit_2, results.plan.surface[key],
                                                surface_deviations(results, method, key, table))
        else:
            sigma = tables.sigma_tables(fit_1, fit_2, deviations(results, method, key, table),
                                        grid.index_1, grid.index_2)
        pairs[SIGMA_NAMES[table]] = {
            sigma_type: Table(tuple(grid.index_1), tuple(grid.index_2),
                              tuple(tuple(float(value) for value in row) for row in sigma[sigma_type]))
            for sigma_type in ("early", "late")}
    return pairs


def kept(pairs, key, left_out):
    """The sigma pairs of an arc without those of the tables left out, named as (arc key, table)."""
    return {name: pair for name, pair in pairs.items() if (key, TABLE_OF[name]) not in left_out}


def build_cell(results, method, area, left_out=frozenset()):
    plan = results.plan
    config = plan.cell
    pins = {}
    delay_grids = [grid for key, grid in plan.grids.items() if grid.index_2 and grid.template.startswith("del")]

    # max_transition and max_capacitance are the edges of the delay grids
    if not delay_grids:
        raise StudyError(f"{config.name}: no delay table, so no max_transition or max_capacitance can be written")
    for name, record in config.pins.items():
        pin = Pin(name=name, direction=record["direction"], clock=bool(record.get("clock", False)),
                  function=record.get("function", ""),
                  attributes={key: value for key, value in record.items() if key in PIN_ATTRIBUTES})
        if pin.direction == "input":
            measured = results.capacitance[name]
            pin.rise_capacitance = measured["rise_capacitance"]
            pin.fall_capacitance = measured["fall_capacitance"]
            pin.capacitance = max(pin.rise_capacitance, pin.fall_capacitance)
            pin.max_transition = max(grid.index_1[-1] for grid in delay_grids)
        elif pin.direction == "output":
            pin.max_capacitance = max(grid.index_2[-1] for grid in delay_grids)
        pins[name] = pin

    for arc in config.arcs:
        timing = Timing(related_pin=arc.related_pin, timing_type=arc.timing_type,
                        timing_sense=arc.timing_sense, tables=dict(results.nominal[arc.key]))
        if method in results.samples and arc.key in results.samples[method]:
            timing.sigma = kept(sigma_pairs(results, method, arc.key, plan.grids[arc.key]), arc.key, left_out)
        pins[arc.pin].timings.append(timing)

    sequential = None
    if config.sequential:
        attributes = {name: value for name, value in config.sequential.items() if name not in ("kind", "names")}
        sequential = Sequential(config.sequential["kind"], tuple(config.sequential["names"]), attributes)
    statetable = None
    if config.statetable:
        statetable = Statetable(tuple(config.statetable["inputs"]), tuple(config.statetable["internal"]),
                                config.statetable["table"])

    # Check the scan view by the cell reader's rules again, because a cell need not come from its file.
    test_cell = None
    if config.test_cell:
        check_test_cell(config.name, config)
        ff = config.test_cell["ff"]
        ff = Sequential("ff", tuple(ff["names"]), {name: value for name, value in ff.items() if name != "names"})
        test_pins = [TestPin(name, **record) for name, record in config.test_cell["pins"].items()]
        test_cell = TestCell(ff, test_pins)
    return Cell(name=config.name, area=area, pg_pins=list(PG_PINS), pins=list(pins.values()),
                sequential=sequential, footprint=config.footprint, attributes=dict(config.attributes),
                leakage_power=list(results.leakage.items()), statetable=statetable, test_cell=test_cell)


def build_library(all_results, method, corner, kit, generator, left_out=frozenset()):
    """One method's library; the sigma tables named in left_out, as (arc key, table), are not written."""
    cells = []
    for results in all_results:
        width, height = kit.cell_size(results.plan.cell.name)
        cells.append(build_cell(results, method, round(width * height, 6), left_out))
    return Library(name=corner.library_name(method), method=method, corner=corner, cells=cells,
                   generator=generator)


def direct_sigma(results, method, key, table):
    """Early and late sigma straight from the samples at each held-out point, or for the sensitivity method
    from its own sum over the half differences measured there."""
    _, held = fit_split(results, key)
    values = results.samples[method][key][table]
    points = results.points[key]
    found = {}
    for position in held:
        if method == "sensitivity":
            model = results.sensitivity[key][table]
            early = late = float(sensitivity.sigma(model["half"][:, :, [position]], model["correlations"])[0])
        else:
            early, late = stats.early_late(values[1:, position])
        found[points[position].name] = {"early": early, "late": late, "x": points[position].x,
                                        "y": points[position].y, "values": np.array(values[1:, position])}
    return found
