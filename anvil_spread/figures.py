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
        geometries = entry["geometries"]
        if isinstance(geometries, (str, bytes)) or not isinstance(geometries, Sequence):
            raise StudyError(f"geometries of {device} is not a list")
        if not geometries:
            raise StudyError(f"geometries of {device} is empty")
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
