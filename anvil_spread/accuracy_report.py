"""Report sections of the method accuracy"""

import json

import numpy as np

from . import accuracy, figures
from .checks.method_accuracy import REFERENCE, expected_arcs, paired
from .errors import StudyError

# the delay tables whose samples the Q-Q plots show
QQ_TABLES = ("cell_rise", "cell_fall")


def _ps(value):
    return f"{value * 1000:.2f}"


def _interval(value, low, high):
    return f"{value * 1000:.2f} ({low * 1000:.2f} to {high * 1000:.2f})"


def read_verdict(study, corner):
    """The method accuracy the check step wrote, refused when a generated method or arc is missing from it."""
    path = study.area("checks") / f"method_accuracy.{corner}.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing; run `anvil-spread check` before the report")
    try:
        verdict = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not readable JSON: {error}") from None
    if verdict.get("status") != "reported" or not isinstance(verdict.get("items"), list):
        raise StudyError(f"{path} holds no reported method accuracy ({verdict.get('summary', 'no summary')})")
    return verdict


def lines(study, results_list, folder):
    """Method accuracy, its figures and the bootstrap intervals of every sigma the methods share with the kit."""
    found = []
    for corner in study.profile.corners:
        chosen = [results for results in results_list if results.plan.corner.name == corner]
        verdict = read_verdict(study, corner)
        found += _corner_lines(study, chosen, verdict, folder, corner)
    return found


def _corner_lines(study, results_list, verdict, folder, corner):
    items = verdict["items"]
    families = {(family["method"], family["arc"]): family for family in verdict.get("families", [])}
    wanted = [(method, key) for results in results_list for method, key in expected_arcs(study, results)]
    lacking = [f"{method} on {key}" for method, key in wanted if (method, key) not in families]
    if lacking:
        raise StudyError(f"method accuracy at {corner} lacks {', '.join(lacking)}; run `anvil-spread check`")

    bounds = study.method_accuracy
    level = f"{bounds['level'] * 100:g}%"
    found = ["## Method accuracy", "",
             "Each generated method's early, late and plain sigma is set against kit_mc at every point both have. "
             "Sample k of a method is paired with kit sample k through each transistor's threshold normal, and the "
             f"sensitivity method's sample k is its linear model applied to the same normals. The bound is "
             f"{bounds['share'] * 100:g}% of the kit's sigma or {bounds['floor'] * 1000:g} ps, whichever is larger. "
             f"The intervals form a simultaneous {level} bootstrap band over every point, table and kind of one "
             f"method and arc ({bounds['resamples']} paired resamples, fixed seed), whose multiplier is the {level} "
             "quantile of the largest standardised deviation in each resample. A point is met "
             "when its interval lies wholly inside the bound, missed when wholly outside, and undecided otherwise. "
             "Method accuracy gates nothing, and no method is required to win.", ""]

    # verdicts by method and arc
    rows = []
    for (method, key), family in families.items():
        points = [item for item in items if item["method_name"] == method and item["arc"] == key]
        summary = accuracy.summary(points)
        missed = [item for item in points if item["verdict"] == "missed"]
        worst = max(missed, key=lambda item: abs(item["error"])) if missed else None
        rows.append((method, key, str(family["samples"]), f"{family['multiplier']:.2f}", str(summary["met"]),
                     str(summary["missed"]), str(summary["undecided"]),
                     f"{worst['error'] * 1000:+.2f} ps ({worst['point']} {worst['kind']})" if worst else "none"))
    found += figures.markdown_table(["Method", "Arc", "Samples", "Band multiplier", "Met", "Missed", "Undecided",
                                     "Worst missed error"], rows) + [""]

    # missed and undecided points
    for outcome, heading in (("missed", "Missed points"), ("undecided", "Undecided points")):
        chosen = [item for item in items if item["verdict"] == outcome]
        found += [f"### {heading}", ""]
        if not chosen:
            found += [f"No point is {outcome}.", ""]
            continue
        headers = ["Method", "Arc", "Table/point", "Kind", "Kit (ps)", "Method (ps)", "Error (ps)",
                   f"{level} band (ps)", "Bound (ps)"]
        if outcome == "undecided":
            headers.append("Kit samples to decide")
        table_rows = []
        for item in chosen:
            row = [item["method_name"], item["arc"], item["point"], item["kind"], _ps(item["kit"]),
                   _ps(item["method"]), f"{item['error'] * 1000:+.2f}",
                   f"{item['low'] * 1000:+.2f} to {item['high'] * 1000:+.2f}", _ps(item["bound"])]
            if outcome == "undecided":
                row.append("none" if item["decide"] is None else f"{item['decide']:,}")
            table_rows.append(row)
        found += figures.markdown_table(headers, table_rows) + [""]

    # error histograms
    errors = {}
    for method in study.generated:
        chosen = [item for item in items if item["method_name"] == method]
        if chosen:
            errors[method] = {kind: np.array([item["error"] * 1000 for item in chosen if item["kind"] == kind])
                              for kind in ("early", "late")}
    path = figures.error_histograms(folder / f"errors.{corner}.png",
                                    f"sigma error against kit_mc at {corner}, every method point", errors)
    found += ["### Sigma error", "", f"![sigma error histograms]({path.name})", ""]

    # Q-Q plots and intervals, arc by arc
    for results in results_list:
        keys = sorted({key for method, key in expected_arcs(study, results)})
        for key in keys:
            found += _qq_lines(study, results, key, folder, corner)
            found += _interval_lines(study, results, key, folder, corner)
    return found


def _samples_at(results, method, key, table, name):
    """One method's samples of one table at one point, and the kit's paired samples there."""
    points = [point.name for point in results.method_points[method][key]]
    values = results.samples[method][key][table][1:, points.index(name)]
    kit_names = [point.name for point in results.points[key]]
    kit = results.samples[REFERENCE][key][table][1:values.size + 1, kit_names.index(name)]
    return kit, values


def _qq_lines(study, results, key, folder, corner):
    """Q-Q panels at the fastest and slowest point of each delay table the methods share."""
    methods = [method for method in study.generated if key in results.samples.get(method, {})]
    first = methods[0]
    names = [point.name for point in results.method_points[first][key]]
    kit_names = [point.name for point in results.points[key]]
    panels = []
    for table in QQ_TABLES:
        if table not in results.samples[first][key]:
            continue
        nominal = results.samples[REFERENCE][key][table][0, [kit_names.index(name) for name in names]]
        for label, position in (("fastest", int(np.argmin(nominal))), ("slowest", int(np.argmax(nominal)))):
            name = names[position]
            kit, _ = _samples_at(results, first, key, table, name)
            samples = {method: _samples_at(results, method, key, table, name)[1] for method in methods}
            panels.append((f"{table} at {name}, {label} ({nominal[position] * 1000:.0f} ps)", kit, samples))
    if not panels:
        return []
    tag = key.replace(":", "_")
    path = figures.qq_plots(folder / f"qq.{tag}.{corner}.png", f"{key}, delay samples against kit_mc", panels)
    return [f"### Q-Q plots, {key}", "",
            "Each method's delay samples against the kit's at the fastest and slowest point it shares with the kit "
            f"(by nominal delay), both with the same {panels[0][1].size} paired samples.", "",
            f"![Q-Q plots of {key}]({path.name})", ""]


def _interval_lines(study, results, key, folder, corner):
    """Every sigma of the kit and of each method at their shared points, with percentile bootstrap intervals,
    and each method's median error with its interval."""
    methods = [method for method in study.generated if key in results.samples.get(method, {})]
    bounds = study.method_accuracy
    by_source = {}
    pairs = {method: paired(results, method, key) for method in methods}
    for method, (kit, samples, labels) in pairs.items():
        if REFERENCE not in by_source:
            by_source[REFERENCE] = accuracy.sigma_intervals(kit, labels, bounds["resamples"], level=bounds["level"])
        by_source[method] = accuracy.sigma_intervals(samples, labels, bounds["resamples"], level=bounds["level"])
    reference = by_source[REFERENCE]
    rows = []
    for position, entry in enumerate(reference):
        rows.append([entry["name"], entry["kind"]] + [
            _interval(by_source[source][position]["sigma"], by_source[source][position]["low"],
                      by_source[source][position]["high"]) for source in by_source])
    found = [f"### Sigma with bootstrap intervals, {key}", "",
             f"Every sigma at the points the methods share with the kit, in ps, with its {bounds['level'] * 100:g}% "
             f"percentile bootstrap interval ({bounds['resamples']} resamples, fixed seed).", ""]
    found += figures.markdown_table(["Table/point", "Kind"] + list(by_source), rows) + [""]

    # median error of each method
    median_rows = []
    interval_rows = []
    for method, (kit, samples, _) in pairs.items():
        cells = []
        errors = accuracy.median_errors(kit, samples, bounds["resamples"], level=bounds["level"])
        for kind in accuracy.KINDS:
            median, low, high = errors[kind]
            cells.append(f"{median:+.1f}% ({low:+.1f} to {high:+.1f})")
            interval_rows.append((f"{method} {kind}", median, low, high))
        median_rows.append([method] + cells)
    found += ["Median error over the points, in percent of the kit's sigma, with its "
              f"{bounds['level'] * 100:g}% bootstrap interval:", ""]
    found += figures.markdown_table(["Method"] + [kind for kind in accuracy.KINDS], median_rows) + [""]
    tag = key.replace(":", "_")
    path = figures.interval_plot(folder / f"median_error.{tag}.{corner}.png", f"{key}, median over the points",
                                 interval_rows, zero_line=True,
                                 x_label=f"median sigma error against kit_mc and {bounds['level'] * 100:g}% interval (%)")
    found += [f"![median error of {key}]({path.name})", ""]
    return found
