"""Device study figures"""

import math
from collections.abc import Mapping, Sequence
from numbers import Real
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .errors import StudyError  # noqa: E402
from .stats import finite_array  # noqa: E402
from .stats import _sample  # noqa: E402

PAIRS = (("vt_lin", "ion"), ("vt_sat", "log_ioff"), ("vt_lin", "dibl"))
LABELS = {
    "vt_lin": "VT_lin (V)",
    "vt_sat": "VT_sat (V)",
    "ion": "Ion (uA)",
    "log_ioff": "log10 Ioff (A)",
    "dibl": "DIBL (mV/V)",
}

# drawn scale of each figure of merit, from its sample unit to its axis unit
SCALES = {"vt_lin": 1.0, "vt_sat": 1.0, "ion": 1e6, "log_ioff": 1.0, "dibl": 1.0}

SCATTER_SIZE_IN = (12.0, 5.0)
STOLK_SIZE_IN = (6.0, 4.5)
HISTOGRAM_SIZE_IN = (12.0, 4.5)
QQ_SIZE_IN = (10.0, 9.0)
INTERVAL_SIZE_IN = (7.0, 5.0)
DPI = 120

COLOURS = (
    "#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd",
    "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf",
)
MARKERS = ("o", "s", "^", "D", "v", "P", "X", "<", ">", "*")
MARKER_AREA_PT2 = 6.0
MARKER_ALPHA = 0.35

STOLK_X_LABEL = "1/(sqrt(2) sqrt(WL)) (1/um)"
STOLK_Y_LABEL = "sigma(VT_lin) (mV)"

SIGMA_TYPES = ("early", "late")
HISTOGRAM_X_LABEL = "sigma error against kit_mc (ps)"
HISTOGRAM_Y_LABEL = "points"

PS_PER_NS = 1e3
QQ_X_LABEL = "kit_mc delay (ps)"
QQ_Y_LABEL = "method delay (ps)"
QQ_MOST_PANELS = 4
QQ_MARKER_SIZE_PT = 3.0

INTERVAL_X_LABEL = "value and 95% interval (ps)"


# input checks

def _name(value, what):
    if not isinstance(value, str) or not value.strip():
        raise StudyError(f"{what} {value!r} is not a non-empty string")
    return value


def _mapping(value, what):
    if not isinstance(value, Mapping):
        raise StudyError(f"{what} is not a mapping but {type(value).__name__}")
    if not value:
        raise StudyError(f"{what} is empty")
    return value


def _array(values, what):
    return finite_array(values, what)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise StudyError(f"{what} = {value!r} is not a finite number")
    return float(value)


def _positive(value, what):
    number = _number(value, what)
    if number <= 0.0:
        raise StudyError(f"{what} = {value!r} must be greater than 0")
    return number


def _png_path(path):
    try:
        target = Path(path)
    except TypeError:
        raise StudyError(f"figure path {path!r} is not a path") from None
    if target.suffix.lower() != ".png":
        raise StudyError(f"figure path {target} does not end in .png")
    return target


def _within_palette(count):
    if count > len(COLOURS):
        raise StudyError(f"{count} sources to draw, more than the {len(COLOURS)} colours and markers")


def _scatter_sets(sets):
    _mapping(sets, "scatter sets")
    _within_palette(len(sets))
    wanted = set(LABELS)
    checked = {}
    for source, figures in sets.items():
        _name(source, "source")
        _mapping(figures, f"figures of {source}")

        # require exactly the five figures of merit
        missing = sorted(wanted - set(figures))
        if missing:
            raise StudyError(f"source {source} lacks figure {', '.join(missing)}")
        unknown = sorted(str(name) for name in set(figures) - wanted)
        if unknown:
            raise StudyError(f"source {source} has unknown figure {', '.join(unknown)}")

        # require one length across the source
        arrays = {name: _array(figures[name], f"{source} {name}") for name in LABELS}
        lengths = {name: array.size for name, array in arrays.items()}
        if len(set(lengths.values())) != 1:
            listed = ", ".join(f"{name} {size}" for name, size in lengths.items())
            raise StudyError(f"source {source} has figures of unequal length: {listed}")
        checked[source] = arrays
    return checked


def _scatter_correlations(correlations, sources):
    _mapping(correlations, "correlations")
    extra = [str(source) for source in correlations if source not in sources]
    if extra:
        raise StudyError(f"correlations given for source {', '.join(extra)}, which has no samples")
    checked = {}
    for source in sources:
        if source not in correlations:
            raise StudyError(f"correlation of source {source} is missing")
        by_pair = _mapping(correlations[source], f"correlations of {source}")
        checked[source] = {}
        for x, y in PAIRS:
            label = f"{x}-{y}"
            if label not in by_pair:
                raise StudyError(f"correlation {label} of source {source} is missing")
            rho = _number(by_pair[label], f"{source} {label} rho_s")
            if not -1.0 <= rho <= 1.0:
                raise StudyError(f"{source} {label} rho_s = {rho!r} is outside [-1, 1]")
            checked[source][label] = rho
    return checked


def _stolk_devices(devices):
    _mapping(devices, "devices")
    _within_palette(len(devices))
    checked = {}
    for device, entry in devices.items():
        _name(device, "device")
        _mapping(entry, f"device {device}")
        for key in ("c2_mV_um", "geometries"):
            if key not in entry:
                raise StudyError(f"device {device} lacks {key}")
        c2 = _positive(entry["c2_mV_um"], f"{device} c2_mV_um")

        # read each geometry's point
        geometries = _sequence(entry["geometries"], f"geometries of {device}")
        x = []
        sigma = []
        for index, geometry in enumerate(geometries):
            what = f"{device} geometry {index}"
            _mapping(geometry, what)
            for key in ("x_per_um", "sigma_mV"):
                if key not in geometry:
                    raise StudyError(f"{what} lacks {key}")
            x.append(_positive(geometry["x_per_um"], f"{what} x_per_um"))
            sigma.append(_positive(geometry["sigma_mV"], f"{what} sigma_mV"))
        checked[device] = (c2, np.array(x), np.array(sigma))
    return checked


def _sequence(value, what):
    if isinstance(value, (str, bytes)) or not isinstance(value, Sequence):
        raise StudyError(f"{what} is not a list")
    if not value:
        raise StudyError(f"{what} is empty")
    return value


def _error_sets(errors):
    _mapping(errors, "sigma errors")
    _within_palette(len(errors))
    checked = {}
    for method, sides in errors.items():
        _name(method, "method")
        _mapping(sides, f"sigma errors of {method}")

        # require exactly early and late
        for sigma_type in SIGMA_TYPES:
            if sigma_type not in sides:
                raise StudyError(f"method {method} lacks {sigma_type} errors")
        unknown = sorted(str(name) for name in set(sides) - set(SIGMA_TYPES))
        if unknown:
            raise StudyError(f"method {method} has unknown sigma_type {', '.join(unknown)}")
        checked[method] = {sigma_type: _array(sides[sigma_type], f"{method} {sigma_type} errors")
                           for sigma_type in SIGMA_TYPES}
    return checked


def _qq_panels(panels):
    _sequence(panels, "Q-Q panels")
    if len(panels) > QQ_MOST_PANELS:
        raise StudyError(f"{len(panels)} Q-Q panels, more than the {QQ_MOST_PANELS} that fit one figure")
    checked = []
    for index, panel in enumerate(panels):
        what = f"Q-Q panel {index}"
        if isinstance(panel, (str, bytes)) or not isinstance(panel, Sequence) or len(panel) != 3:
            raise StudyError(f"{what} is not a (subtitle, reference, samples) triple")
        subtitle, reference, samples = panel
        _name(subtitle, f"{what} subtitle")
        if subtitle in (earlier for earlier, _, _ in checked):
            raise StudyError(f"Q-Q panel subtitle {subtitle} is given twice")
        reference = _sample(reference, f"{subtitle} kit_mc delays")
        _mapping(samples, f"{subtitle} samples")
        _within_palette(len(samples))
        methods = {}
        for method, values in samples.items():
            _name(method, f"{subtitle} method")
            methods[method] = _sample(values, f"{subtitle} {method} delays")
        checked.append((subtitle, reference, methods))
    return checked


def _interval_rows(rows):
    _sequence(rows, "interval rows")
    checked = {}
    for index, row in enumerate(rows):
        if isinstance(row, (str, bytes)) or not isinstance(row, Sequence) or len(row) != 4:
            raise StudyError(f"interval row {index} is not a (label, value, low, high) quadruple")
        label = _name(row[0], f"interval row {index} label")
        if label in checked:
            raise StudyError(f"interval label {label} is given twice")
        value, low, high = (_number(number, f"{label} {part}")
                            for number, part in zip(row[1:], ("value", "low", "high")))
        if not low <= value <= high:
            raise StudyError(f"{label} value {value!r} is outside its interval [{low!r}, {high!r}]")
        checked[label] = (value, low, high)
    return checked


# drawing

def _scatter_figure(title, sets, correlations):
    """Checked scatter figure, open; the caller saves and closes it."""
    _name(title, "title")
    arrays = _scatter_sets(sets)
    rho = _scatter_correlations(correlations, list(arrays))

    figure, axes = plt.subplots(1, len(PAIRS), figsize=SCATTER_SIZE_IN, dpi=DPI, layout="constrained")
    figure.suptitle(title)
    for panel, (x, y) in zip(axes, PAIRS):
        label = f"{x}-{y}"

        # draw the sources in the order given, kit first
        for k, (source, figures) in enumerate(arrays.items()):
            panel.scatter(
                figures[x] * SCALES[x],
                figures[y] * SCALES[y],
                s=MARKER_AREA_PT2,
                c=COLOURS[k],
                marker=MARKERS[k],
                alpha=MARKER_ALPHA,
                linewidths=0,
                label=f"{source} rho_s = {rho[source][label]:.2f}",
            )
        panel.set_xlabel(LABELS[x])
        panel.set_ylabel(LABELS[y])
        panel.grid(True, linewidth=0.4, alpha=0.5)

        # place the legend below the panel, where it hides no points
        legend = panel.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), fontsize="small", markerscale=3.0,
                              frameon=False)
        for handle in legend.legend_handles:
            handle.set_alpha(1.0)
    return figure


def _stolk_figure(devices):
    """Checked Stolk figure, open; the caller saves and closes it."""
    checked = _stolk_devices(devices)

    figure, panel = plt.subplots(figsize=STOLK_SIZE_IN, dpi=DPI, layout="constrained")
    reach = max(float(x.max()) for _, x, _ in checked.values()) * 1.05
    line_x = np.linspace(0.0, reach, 50)
    for k, (device, (c2, x, sigma)) in enumerate(checked.items()):
        panel.plot(x, sigma, linestyle="none", marker=MARKERS[k], color=COLOURS[k], label=device)
        panel.plot(line_x, c2 * line_x, color=COLOURS[k], linewidth=1.0,
                   label=f"{device} fit c2 = {c2:.3g} mV um")
    panel.set_xlim(0.0, reach)
    panel.set_ylim(bottom=0.0)
    panel.set_xlabel(STOLK_X_LABEL)
    panel.set_ylabel(STOLK_Y_LABEL)
    panel.grid(True, linewidth=0.4, alpha=0.5)
    panel.legend(loc="upper left", fontsize="small")
    return figure


def _histogram_figure(title, errors):
    """Checked sigma error histograms, open; the caller saves and closes it."""
    _name(title, "title")
    checked = _error_sets(errors)

    figure, axes = plt.subplots(1, len(SIGMA_TYPES), figsize=HISTOGRAM_SIZE_IN, dpi=DPI, layout="constrained")
    figure.suptitle(title)
    for panel, sigma_type in zip(axes, SIGMA_TYPES):
        # share one set of bin edges among the methods of the panel
        pooled = np.concatenate([sides[sigma_type] for sides in checked.values()])
        edges = np.histogram_bin_edges(pooled, bins="sturges")

        # draw outlines in the order given, so that every method stays visible where they overlap
        for k, (method, sides) in enumerate(checked.items()):
            panel.hist(sides[sigma_type], bins=edges, histtype="step", color=COLOURS[k], linewidth=1.2, label=method)
        panel.axvline(0.0, color="black", linewidth=0.8)
        panel.set_title(sigma_type)
        panel.set_xlabel(HISTOGRAM_X_LABEL)
        panel.set_ylabel(HISTOGRAM_Y_LABEL)
        panel.grid(True, linewidth=0.4, alpha=0.5)
        panel.legend(loc="upper right", fontsize="small")
    return figure


def _quantiles(values, p):
    # place order statistic i of n at (i - 0.5)/n and interpolate between them
    ordered = np.sort(values)
    positions = (np.arange(ordered.size) + 0.5) / ordered.size
    return np.interp(p, positions, ordered)


def _qq_pairs(reference, sample):
    """Quantiles of both samples at the plotting positions of the shorter one."""
    count = min(reference.size, sample.size)
    p = (np.arange(count) + 0.5) / count
    return _quantiles(reference, p), _quantiles(sample, p)


def _qq_figure(title, panels):
    """Checked Q-Q figure, open; the caller saves and closes it."""
    _name(title, "title")
    checked = _qq_panels(panels)

    # keep the figure size fixed and drop the grid cell that a third panel leaves empty
    columns = 1 if len(checked) == 1 else 2
    rows = math.ceil(len(checked) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=QQ_SIZE_IN, dpi=DPI, layout="constrained", squeeze=False)
    figure.suptitle(title)
    cells = list(axes.flat)
    for unused in cells[len(checked):]:
        unused.remove()

    for panel, (subtitle, reference, methods) in zip(cells, checked):
        # draw the methods in the order given
        reach = []
        for k, (method, values) in enumerate(methods.items()):
            x, y = (quantiles * PS_PER_NS for quantiles in _qq_pairs(reference, values))
            panel.plot(x, y, linestyle="none", marker=MARKERS[k], markersize=QQ_MARKER_SIZE_PT, color=COLOURS[k],
                       label=method)
            reach += [x.min(), x.max(), y.min(), y.max()]

        # span the identity line over both axes' data, kept out of the legend
        low, high = min(reach), max(reach)
        panel.plot([low, high], [low, high], color="black", linewidth=0.8, label="_identity")
        panel.set_title(subtitle)
        panel.set_xlabel(QQ_X_LABEL)
        panel.set_ylabel(QQ_Y_LABEL)
        panel.grid(True, linewidth=0.4, alpha=0.5)
        panel.legend(loc="upper left", fontsize="small")
    return figure


def _interval_figure(title, rows, x_label, zero_line):
    """Checked interval figure, open; the caller saves and closes it."""
    _name(title, "title")
    _name(x_label, "x label")
    if not isinstance(zero_line, bool):
        raise StudyError(f"zero_line = {zero_line!r} is not True or False")
    checked = _interval_rows(rows)

    # put the first row at the top
    labels = list(checked)
    positions = np.arange(len(labels))[::-1].astype(float)
    values, lows, highs = (np.array(column) for column in zip(*checked.values()))

    figure, panel = plt.subplots(figsize=INTERVAL_SIZE_IN, dpi=DPI, layout="constrained")
    figure.suptitle(title)
    if zero_line:
        panel.axvline(0.0, color="black", linewidth=0.8)
    panel.errorbar(values, positions, xerr=np.vstack([values - lows, highs - values]), fmt="o",
                   color=COLOURS[0], markersize=4.0, capsize=3.0, linewidth=1.2)
    panel.set_yticks(positions, labels)
    panel.set_ylim(-0.5, len(labels) - 0.5)
    panel.set_xlabel(x_label)
    panel.grid(True, axis="x", linewidth=0.4, alpha=0.5)
    return figure


def _save(figure, target):
    # close the figure even when saving fails, to free pyplot's hold on it
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(target, format="png", dpi=DPI)
    finally:
        plt.close(figure)
    return target


def scatter(path, title, sets, correlations):
    """Three panels of figure-of-merit pairs, one colour and marker per source."""
    target = _png_path(path)
    return _save(_scatter_figure(title, sets, correlations), target)


def stolk_plot(path, devices):
    """sigma(VT_lin) against 1/(sqrt(2) sqrt(WL)) with each device type's line through the origin."""
    target = _png_path(path)
    return _save(_stolk_figure(devices), target)


def error_histograms(path, title, errors):
    """Early and late panels of each method's per-point sigma error against kit_mc, in ps."""
    target = _png_path(path)
    return _save(_histogram_figure(title, errors), target)


def qq_plots(path, title, panels):
    """Up to four Q-Q panels of (subtitle, kit_mc delays, {method: delays}) in ns, drawn in ps."""
    target = _png_path(path)
    return _save(_qq_figure(title, panels), target)


def interval_plot(path, title, rows, x_label=INTERVAL_X_LABEL, zero_line=False):
    """One horizontal error bar per (label, value, low, high) row in ps, top to bottom in the order given."""
    target = _png_path(path)
    return _save(_interval_figure(title, rows, x_label, zero_line), target)


# tables

def _cell(value, what):
    if not isinstance(value, str):
        raise StudyError(f"{what} = {value!r} is not text; format numbers before the table")
    if "\n" in value or "\r" in value:
        raise StudyError(f"{what} = {value!r} spans more than one line")

    # escape a pipe so that it does not split the cell
    return value.replace("|", "\\|")


def markdown_table(headers, rows):
    """GitHub markdown table as lines: header, separator and one line per row."""
    if isinstance(headers, (str, bytes)) or not isinstance(headers, Sequence):
        raise StudyError(f"table headers {headers!r} are not a list")
    if not headers:
        raise StudyError("table headers are empty")
    head = [_cell(_name(header, "table header"), "table header") for header in headers]
    if isinstance(rows, (str, bytes)) or not isinstance(rows, Sequence):
        raise StudyError(f"table rows {rows!r} are not a list")
    if not rows:
        raise StudyError("table has no rows")

    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    for index, row in enumerate(rows):
        if isinstance(row, (str, bytes)) or not isinstance(row, Sequence):
            raise StudyError(f"table row {index} is not a list")
        if len(row) != len(head):
            raise StudyError(f"table row {index} has {len(row)} cells, not {len(head)} as the headers")
        cells = [_cell(value, f"table row {index} cell {j}") for j, value in enumerate(row)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines
