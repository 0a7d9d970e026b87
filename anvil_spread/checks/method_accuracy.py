"""Method accuracy against kit_mc"""

import numpy as np

from .. import accuracy
from ..errors import StudyError

REFERENCE = "kit_mc"


def paired(results, method, key):
    """Kit and method samples (N, P) of one arc, every table side by side, with the names of their columns."""
    if method not in results.samples or key not in results.samples[method]:
        raise StudyError(f"{results.plan.cell.short}: no {method} result on {key}")
    names = [point.name for point in results.points[key]]
    points = results.method_points[method][key]
    positions = [names.index(point.name) for point in points]
    kit_columns, method_columns, labels = [], [], []
    for table, values in results.samples[method][key].items():
        count = values.shape[0] - 1
        reference = results.samples[REFERENCE][key][table]
        if reference.shape[0] - 1 < count:
            raise StudyError(f"{key} {table}: {method} has {count} samples, the kit {reference.shape[0] - 1}")
        kit_columns.append(reference[1:count + 1, positions])
        method_columns.append(values[1:, :])
        labels += [f"{table}/{point.name}" for point in points]
    return np.hstack(kit_columns), np.hstack(method_columns), labels


def compare_method(results, method, key, bounds):
    """Every statistic of one method and arc against the kit, in one simultaneous band; bounds holds the share,
    floor, resamples and level of [method_accuracy] in study.toml."""
    kit, samples, labels = paired(results, method, key)
    found = accuracy.compare(kit, samples, labels, bounds["resamples"], share=bounds["share"],
                             floor=bounds["floor"], level=bounds["level"])
    for point in found["points"]:
        point["method_name"] = method
        point["arc"] = key
    return found


def expected_arcs(study, results):
    """(method, arc key) of every generated method on every arc it must have run on."""
    from ..characterise import method_arcs

    return [(method, arc.key) for method in study.generated for arc in method_arcs(study, results.plan.cell)]


def check(study, results_list):
    """The reported method accuracy of every generated method, cell and arc; it gates nothing."""
    bounds = study.method_accuracy
    families = []
    for results in results_list:
        for method, key in expected_arcs(study, results):
            found = compare_method(results, method, key, bounds)
            families.append({"method": method, "arc": key, "multiplier": found["multiplier"],
                             "samples": found["samples"], "points": found["points"]})
    if not families:
        raise StudyError("method accuracy: no generated method ran on any arc")

    # count the verdicts of each method
    lines = []
    rows = []
    for method in study.generated:
        points = [point for family in families if family["method"] == method for point in family["points"]]
        summary = accuracy.summary(points)
        rows.append(f"{method} {summary['met']} met, {summary['missed']} missed, {summary['undecided']} undecided")
        for point in points:
            if point["verdict"] == "missed":
                lines.append(_line("missed", point))
        for point in points:
            if point["verdict"] == "undecided":
                decide = "no sample count" if point["decide"] is None else f"{point['decide']:,} kit samples"
                lines.append(_line("undecided", point) + f", decided by {decide}")
    items = [dict(point, status="pass", point=point["name"],
                  name=f"{point['method_name']}/{point['arc']}/{point['name']}/{point['kind']}")
             for family in families for point in family["points"]]
    return {"name": "method_accuracy", "status": "reported", "items": items, "families": [
                {key: family[key] for key in ("method", "arc", "multiplier", "samples")} for family in families],
            "lines": lines,
            "summary": "reported, not gated: each method's early, late and plain sigma against kit_mc at its points, "
                       f"paired sample by sample, {bounds['level'] * 100:g}% simultaneous bootstrap band a method and "
                       f"arc ({bounds['resamples']} resamples), bound {bounds['share'] * 100:g}% of the kit's sigma or "
                       f"{bounds['floor'] * 1000:g} ps: " + "; ".join(rows)}


def _line(verdict, point):
    return (f"    {verdict} {point['method_name']} {point['arc']} {point['name']} {point['kind']}: "
            f"error {point['error'] * 1000:+.2f} ps ({point['low'] * 1000:+.2f} to {point['high'] * 1000:+.2f}), "
            f"kit {point['kit'] * 1000:.2f} ps, bound {point['bound'] * 1000:.2f} ps")
