"""Held-out sigma check"""

import math

from ..characterise import method_arcs
from ..config import KIT_DELAYS
from ..errors import StudyError
from ..library import SIGMA_NAMES, direct_sigma
from . import written

SIGMA_TYPES = ("early", "late")


def read_sigma(path, cell, pin, related_pin, timing_type):
    """Every ocv_sigma table of one timing group as {name: {sigma_type: (index_1, index_2, rows)}}."""
    library = written.read(path)
    group = written.timing(library, path, cell, pin, related_pin, timing_type)
    found = {}
    for table in group.groups:
        if not table.group_name.startswith("ocv_sigma_"):
            continue
        sigma_type = written.text(table["sigma_type"])
        if sigma_type not in SIGMA_TYPES:
            raise StudyError(f"{path}: {table.group_name} has sigma_type {sigma_type!r}")
        entry = found.setdefault(table.group_name, {})
        if sigma_type in entry:
            raise StudyError(f"{path}: two {table.group_name} groups with sigma_type {sigma_type}")
        entry[sigma_type] = written.table(table, f"{path}: {cell} {table.group_name} ({sigma_type})")
    return found


def _position(axis, value, name):
    for index, entry in enumerate(axis):
        if math.isclose(entry, value, rel_tol=1e-6, abs_tol=1e-12):
            return index
    raise StudyError(f"held-out point {value} is not on the {name} of the written table")


def compare(written, direct, bound_ns, arc_key):
    """One item per sigma name, sigma type and held-out point; the bound is inclusive.

    A group the library lacks fails at each of its points, so the other arcs are still compared."""
    items = []
    for table, points in direct.items():
        name = SIGMA_NAMES[table]
        for sigma_type in SIGMA_TYPES:
            if sigma_type not in written.get(name, {}):
                items += [{"name": f"{arc_key}/{name}/{sigma_type}/{point}", "status": "fail",
                           "reason": f"the library has no {name} with sigma_type {sigma_type}"}
                          for point in points]
                continue
            index_1, index_2, rows = written[name][sigma_type]
            for point, values in points.items():
                i = _position(index_1, values["x"], "index_1")
                j = _position(index_2, values["y"], "index_2")
                try:
                    table_value = rows[i][j]
                except IndexError:
                    raise StudyError(f"{arc_key}: {name} ({sigma_type}) has no entry ({i}, {j})") from None
                direct_value = values[sigma_type]
                error = table_value - direct_value
                items.append({
                    "name": f"{arc_key}/{name}/{sigma_type}/{point}",
                    "table_ps": table_value * 1000, "direct_ps": direct_value * 1000,
                    "error_ps": error * 1000,
                    "status": "pass" if abs(error) <= bound_ns else "fail"})
    return items


def required_arcs(study, cell, method):
    """The arcs of a cell whose samples must carry this method's sigma, each with the constraint tables they hold."""
    profile = study.profile
    if method not in profile.methods:
        raise StudyError(f"held-out sigma: profile {profile.name} runs no method {method}")
    if method != "kit_mc":
        return {arc.key: () for arc in method_arcs(study, cell)}
    return {arc.key: profile.sigma_tables(arc) for arc in cell.arcs
            if (arc.kind in KIT_DELAYS or arc.kind == "constraint") and profile.carries_sigma(arc)}


def _absent(name, reason):
    return {"name": name, "status": "fail", "reason": reason}


def check(study, results_list, library_path, method="kit_mc"):
    bound_ns = float(study.gates["held_out_sigma_ps"]) / 1000.0
    items = []
    absent = []
    for results in results_list:
        cell = results.plan.cell
        required = required_arcs(study, cell, method)
        for arc in cell.arcs:
            tables = list(results.samples.get(method, {}).get(arc.key, {}))

            # fail every arc and table the profile names that has no samples
            if arc.key in required and not tables:
                absent.append(_absent(arc.key, f"the profile names {arc.key} for {method} sigma, but no {method} "
                                               f"samples of it were gathered"))
                continue
            for table in required.get(arc.key, ()):
                if table not in tables:
                    absent.append(_absent(f"{arc.key}/{table}", f"the profile names {arc.key}/{table} for {method} "
                                                                f"sigma, but the samples hold no {table}"))

            # The sensitivity method's direct sigma is its own sum over the half differences, which must be there.
            if method == "sensitivity":
                models = results.sensitivity.get(arc.key, {})
                for table in [table for table in tables if table not in models]:
                    absent.append(_absent(f"{arc.key}/{table}", f"the sensitivity samples of {arc.key}/{table} "
                                                                f"come without their half differences"))
                    tables.remove(table)
            if not tables:
                continue
            direct = {table: direct_sigma(results, method, arc.key, table) for table in tables}
            written = read_sigma(library_path, cell.name, arc.pin, arc.related_pin, arc.timing_type)
            items += compare(written, direct, bound_ns, arc.key)
    if not items and not absent:
        raise StudyError("held-out sigma: no arc carries sigma, so nothing was compared")
    unsampled = ", ".join(item["name"] for item in absent)
    measured = [item for item in items if "error_ps" in item]
    if not measured:
        reasons = (["the library holds none of the sigma tables the samples give"] if items else []) + \
            ([f"no {method} samples of {unsampled}"] if absent else [])
        raise StudyError(f"held-out sigma: {'; '.join(reasons)}, so nothing was compared")
    failed = [item for item in items if item["status"] == "fail"]
    worst = max(measured, key=lambda item: abs(item["error_ps"]))
    return {"name": "held_out_sigma", "status": "fail" if failed or absent else "pass",
            "bound_ps": bound_ns * 1000, "items": absent + items,
            "summary": f"{len(items) - len(failed)} of {len(items)} entries within "
                       f"{bound_ns * 1000:g} ps; worst {worst['name']} at {worst['error_ps']:+.3f} ps"
                       + (f"; {len(items) - len(measured)} entries missing from the library"
                          if len(measured) < len(items) else "")
                       + (f"; no {method} samples of {unsampled}" if absent else "")}
