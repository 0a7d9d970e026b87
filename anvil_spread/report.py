"""Study report"""

import json
import subprocess
from datetime import datetime, timezone

from . import stats
from .errors import StudyError
from .library import fit_split

FULL_ONLY = [
    ("libraries of gauss_vt, corr_gauss, gld and sensitivity, and the methods on every delay arc and point",
     "full study only"),
    ("device study at 1,000 samples", "full study only"),
    ("LVF sigma on dfrtp_1 RESET_B to Q, dlxtn_1 GATE_N to Q and D to Q, dlclkp_4 CLK to GCLK, sdfxtp_2 and "
     "edfxtp_1 CLK to Q, sdlclkp_2 CLK to GCLK", "full study only"),
    ("statistical path A (OpenSTA POCV against a Monte Carlo of the chain)", "full study only"),
    ("LVF sigma on dfrtp_1 D setup fall_constraint and D hold, dlxtn_1 D and dlclkp_4 GATE setup and hold",
     "full study only"),
    ("LVF sigma on sdfxtp_2 D, SCD and SCE, edfxtp_1 D and DE, sdlclkp_2 GATE and SCE setup and hold",
     "not run yet"),
    ("held-out points (1, 5), (3, 3), (5, 1), (1, 3), (3, 1)", "full study only"),
    ("ss and ff corners", "next release"),
]


def _commit(root):
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"


def _read_json(path):
    """A record of the run, or nothing when the step that writes it has not run."""
    if not path.is_file():
        return {}
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not readable JSON: {error}") from None


def _table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "|".join("---" for _ in headers) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def skew_rows(results, method="kit_mc"):
    """Early, late and plain sigma at every held-out point, with the bootstrap interval of late minus early."""
    rows = []
    for key, by_table in results.samples.get(method, {}).items():
        _, held = fit_split(results, key)
        points = results.points[key]
        for table, values in by_table.items():
            for position in held:
                sample = values[1:, position]
                early, late = stats.early_late(sample)
                low, high = stats.late_minus_early_interval(sample)
                summary = stats.summary(sample, float(values[0, position]))
                rows.append({
                    "arc": key, "table": table, "point": points[position].name,
                    "index_1": points[position].x, "index_2": points[position].y,
                    "early_ps": early * 1000, "late_ps": late * 1000, "plain_ps": summary["plain"] * 1000,
                    "mean_shift_ps": summary["mean_shift"] * 1000,
                    "late_minus_early_ps": (late - early) * 1000,
                    "interval_ps": (low * 1000, high * 1000), "contains_zero": low <= 0.0 <= high})
    return rows


def write(study, results_list):
    folder = study.area("report")
    folder.mkdir(parents=True, exist_ok=True)
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# anvil-spread report, profile {study.profile.name}", "",
             f"Made by `anvil-spread report --profile {study.profile.name}` at commit {_commit(study.root)} "
             f"on {now}, from the decks of `anvil-spread characterise` cached in build/cache.", ""]

    # what this profile ran
    lines += ["## What this run covers", ""]
    profile = study.profile
    delay = [entry for entry in profile.sigma_arcs if "/" not in entry]
    constraint = [entry for entry in profile.sigma_arcs if "/" in entry]
    ran = [(f"cells {', '.join(profile.cells)}", "characterised at " + ", ".join(profile.corners)),
           (f"methods {', '.join(profile.methods)}", f"{profile.samples} samples"),
           (f"device study of {', '.join(study.devices_named)}", f"{profile.device_samples} kit samples, "
            f"model playback of {', '.join(study.generated) or 'no method'}"),
           (f"{', '.join(study.generated)} on {', '.join(profile.method_arcs)}",
            f"{profile.method_samples} samples at grid points "
            + (", ".join(str(tuple(point)) for point in profile.method_points) or "every sample point")
            + ", paired with kit_mc, no library"),
           ("LVF sigma on " + ", ".join(delay), "fit at grid indices "
            + ", ".join(str(index) for index in profile.fit) + " in both axes"
            + "".join(f", with the midpoints of {axis} indices " + " and ".join(f"{low}-{high}" for low, high in pairs)
                      for axis, pairs in (("slew", profile.fit_midpoints_1),
                                          ("load", profile.fit_midpoints_2)) if pairs)),
           ("held-out points " + ", ".join(str(tuple(point)) for point in profile.held_out), "checked")]
    if constraint:
        ran += [("constraint LVF sigma on " + ", ".join(constraint), "fit at the edge points "
                 + ", ".join(str(tuple(point)) for point in profile.constraint_fit)
                 + " by the eight-term quadratic surface in linear slews, searched in that order"),
                ("constraint held-out points " + ", ".join(str(tuple(point)) for point in profile.constraint_held_out),
                 "checked")]
    lines += _table(["Part", "Status"], ran + ([] if study.profile.name == "full" else FULL_ONLY)) + [""]

    # checks
    lines += ["## Checks", ""]
    rows = []
    for path in sorted(study.area("checks").glob("*.json")):
        verdict = json.loads(path.read_text())
        rows.append((verdict["name"], path.stem.split(".")[-1], verdict["status"], verdict["summary"]))
    lines += _table(["Check", "Corner", "Status", "Result"], rows) if rows else ["No check has run."]
    lines.append("")

    # nominal tables
    lines += ["## Nominal tables", ""]
    for results in results_list:
        for key, by_table in results.nominal.items():
            for table, values in by_table.items():
                lines.append(f"- {key} {table}: {len(values.index_1)} by {len(values.index_2) or 1} points, "
                             f"{min(min(row) for row in values.values) * 1000:.1f} to "
                             f"{max(max(row) for row in values.values) * 1000:.1f} ps")
        lines.append("")
        capacitance = results.capacitance
        lines += _table(["Pin", "rise_capacitance (fF)", "fall_capacitance (fF)"],
                        [(pin, f"{values['rise_capacitance'] * 1000:.3f}",
                          f"{values['fall_capacitance'] * 1000:.3f}") for pin, values in capacitance.items()])
        lines += ["", "Leakage is the power of every source at the end of a 20 us hold, with gmin at 1e-15 S.", ""]
        lines += _table(["when", "leakage_power (pW)"],
                        [(when, f"{value * 1000:.2f}") for when, value in results.leakage.items()])
        lines.append("")

    # sigma at held-out points
    lines += ["## Sigma at the held-out points", "",
              "Early and late sigma come straight from the samples at each held-out point. The interval is "
              "the 95% bootstrap interval of late minus early (2000 resamples, fixed seed). index_1 and index_2 "
              "are the table's own: input slew (ns) and load (pF) of a delay, related and constrained pin slew "
              "(ns) of a constraint.", ""]
    for results in results_list:
        skew = skew_rows(results)
        (folder / f"skew.{results.plan.cell.short}.{results.plan.corner.name}.json").write_text(
            json.dumps(skew, indent=1) + "\n")
        lines += _table(
            ["Arc", "Table", "Point", "index_1", "index_2", "Early (ps)", "Late (ps)", "Plain (ps)",
             "Mean shift (ps)", "Late - early (ps)", "95% interval (ps)"],
            [(row["arc"], row["table"], row["point"], f"{row['index_1']:.4g}", f"{row['index_2']:.4g}",
              f"{row['early_ps']:.2f}", f"{row['late_ps']:.2f}", f"{row['plain_ps']:.2f}",
              f"{row['mean_shift_ps']:+.2f}", f"{row['late_minus_early_ps']:+.2f}",
              f"{row['interval_ps'][0]:+.2f} to {row['interval_ps'][1]:+.2f}"
              + (" (holds zero)" if row["contains_zero"] else "")) for row in skew])
        lines.append("")

    # device study and the generated methods
    if study.generated:
        from . import accuracy_report, device_report

        lines += device_report.device_lines(study, folder)
        lines += accuracy_report.lines(study, results_list, folder)

    # constraint searches
    lines += ["## Constraint searches", "",
              "The searches of a table run once around its edge and then at the centre, each point a grid "
              "neighbour of the one before. A sample search starts from the deviation that its own points "
              "searched before predict, a nominal search from the value found at the point before. One "
              "reference run serves the points at the same slew of the timing edge, and a point's transients "
              "include its share of them. Sample counts leave out sample 0, which runs without mismatch.", ""]
    rows = []
    for results in results_list:
        for (key, table, run), entry in sorted(results.searches.items()):
            rows.append((key, table, run, entry["searches"], f"{entry['transients'] / entry['searches']:.2f}",
                         f"{entry['most']:.0f}"))
    lines += _table(["Arc", "Table", "Run", "Searches", "Transients a point", "Most trials"], rows) if rows else \
        ["No search ran."]
    for run in sorted({run for results in results_list for (_, _, run) in results.searches}):
        entries = [entry for results in results_list for (_, _, each), entry in results.searches.items()
                   if each == run]
        searches = sum(entry["searches"] for entry in entries)
        transients = sum(entry["transients"] for entry in entries)
        lines.append(f"- {run}: {transients:,.0f} transients over {searches:,} searches, "
                     f"{transients / searches:.2f} a point")
    lines.append("")

    # transients and core-seconds
    counts = _read_json(folder / "transients.json")
    account = _read_json(folder / "core_seconds.json")
    if counts or account:
        lines += ["## Transients and core-seconds", ""]
        lines += _table(["Part", "Transients", "Core-s"],
                        [(part, f"{counts[part]:,}" if part in counts else "not counted",
                          f"{account[part]:.0f}" if part in account else "not recorded")
                         for part in sorted(set(counts) | set(account))])
        lines.append("")
    path = folder / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path
