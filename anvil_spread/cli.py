"""anvil-spread command line"""

import argparse
import json
import resource
import shlex
import sys
import time
from pathlib import Path

from . import characterise as characterisation
from . import config
from .errors import StudyError
from .kit import Kit
from .runner import Tally

METHOD = "kit_mc"


def library_path(study, corner, method=METHOD):
    return study.area("lib") / corner.name / corner.library_file(method)


def library_methods(study):
    """The methods whose library this profile writes: kit_mc, and each generated method that runs at every
    sample point (a profile that names method_points runs them for the report only)."""
    return [METHOD] + ([] if study.profile.method_points else study.generated)


def record_seconds(study, tally):
    """Write the core-seconds this step spent and the transients of its decks, by part; a rerun replaces its parts."""
    for name, counts in (("core_seconds.json", tally.parts), ("transients.json", tally.transients)):
        # Steps that run no decks write no transients, so that CI never reads an empty count as a pass.
        if not counts:
            continue
        path = study.area("report") / name
        path.parent.mkdir(parents=True, exist_ok=True)
        account = json.loads(path.read_text()) if path.is_file() else {}
        account.update(counts)
        path.write_text(json.dumps(account, indent=1, sort_keys=True) + "\n")


def record_step(study, name, wall, core):
    """Write the wall seconds and core-seconds of one step; a rerun replaces its step."""
    path = study.area("report") / "step_seconds.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    account = json.loads(path.read_text()) if path.is_file() else {}
    account[name] = {"wall": round(wall, 3), "core": round(core, 3)}
    path.write_text(json.dumps(account, indent=1, sort_keys=True) + "\n")


def own_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def gathered(study):
    plans = characterisation.planned(study)
    results = []
    for cell_plan in plans:
        measurements = characterisation.cached(study, cell_plan.decks)
        results.append(characterisation.gather(cell_plan, measurements, study.playback["readback"]))
    return plans, results


def step_devices(study, arguments, tally):
    from . import devices

    for results in devices.run_study(study, jobs=arguments.jobs, tally=tally):
        corner = results.plan.corner
        print(f"devices: {len(results.plan.devices)} devices, {results.kit.shape[0]} kit samples at {corner.name}; "
              f"wrote {study.area('devices') / corner.name}", flush=True)
        for device, entry in results.stolk.items():
            low, high = entry["interval_mV_um"]
            print(f"    Stolk c2 of {device}: {entry['c2_mV_um']:.2f} mV um ({low:.2f} to {high:.2f})", flush=True)


def step_models(study, arguments, tally):
    from . import devices, methods, models

    for results in devices.cached_study(study):
        corner = results.plan.corner
        for method in study.generated:
            path = study.area("models") / corner.name / f"{method}.json"
            methods.write_model(path, method, corner.name, models.fit(method, results))
            print(f"models: wrote {path}", flush=True)


def playback_verdict(study, corner, arguments, tally):
    from . import devices, methods, models
    from .checks import playback
    from .runner import run

    if not study.drawn:
        raise StudyError(f"profile {study.profile.name} names no method that draws devices to play back")
    limits = playback.bounds(study.playback)
    results = next(entry for entry in devices.cached_study(study) if entry.plan.corner.name == corner.name)
    found = []
    kit = Kit(study.kit)
    for method in study.drawn:
        model = methods.read_model(study.area("models") / corner.name / f"{method}.json", method)
        chosen = models.playback_plan(study, kit, method, model, results)
        measurements = run(chosen.decks, study.build, jobs=arguments.jobs, tally=tally, part=f"{method} playback")
        figures, applied = models.played_back(chosen, results, measurements, study.playback["readback"])
        found += models.items(chosen, results, figures, applied, limits, study.playback["readback"])
    verdict = playback.verdict(found)
    verdict["summary"] = (f"{', '.join(study.drawn)} on {len(results.jacobians)} cell geometries, "
                          f"{results.kit.shape[0]} samples each: " + verdict["summary"])
    return verdict


def step_characterise(study, arguments, tally):
    characterisation.characterise(study, jobs=arguments.jobs, tally=tally)


def step_liberty(study, arguments, tally):
    from . import library, liberty, shipped

    from .checks import pending

    kit = Kit(study.kit)
    _, results = gathered(study)

    # Leave out every sigma table that stands on the list of misses.
    left_out = pending.left_out(pending.read(Path("signoff") / "pending"),
                                {cell.short for cell in study.cells.values()})
    left_out = {(key, table) for key, table in left_out
                if any(key in entry.samples.get(METHOD, {}) for entry in results)}
    generator = "anvil-spread liberty " + arguments.narrowing
    if left_out:
        named = ", ".join(f"{key}/{table}" for key, table in sorted(left_out))
        generator += f" (sigma left out, missed: {named})"
        print(f"liberty: sigma left out of every library, on the list of misses: {named}", flush=True)
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        header = shipped.read_header(str(kit.shipped_liberty(corner)))
        chosen = [entry for entry in results if entry.plan.corner.name == corner_name]
        for method in library_methods(study):
            built = library.build_library(chosen, method, corner, kit, generator, left_out)
            path = liberty.write(library_path(study, corner, method), built, header)
            print(f"liberty: wrote {path} ({len(built.cells)} cells)", flush=True)
        left = [method for method in study.generated if method not in library_methods(study)]
        if left:
            print(f"liberty: {', '.join(left)} run at {len(study.profile.method_points)} points for the report; "
                  f"this profile writes no library of them", flush=True)


def path_verdict(study, plans, path, corner, tally):
    from .checks import paths

    gate = study.gates
    keys = ("path_percent", "path_slew", "path_wire")
    missing = [key for key in keys if key not in gate]
    if missing:
        raise StudyError(f"study.toml [gates] lacks {', '.join(missing)}")
    garbled = [key for key in keys if isinstance(gate[key], bool) or not isinstance(gate[key], (int, float))]
    if garbled:
        raise StudyError(f"study.toml [gates] {', '.join(garbled)} is not a number")
    limit, slew, wire = (float(gate[key]) for key in keys)
    results = paths.check(path, study.build / "extracted", corner, limit, slew=slew, wire=wire, kit=Kit(study.kit),
                          folder=study.area("checks") / "runs")
    items = []
    summaries = []
    for result in results:
        tally.count("timed path", result.transients)
        if result.error:
            items.append({"name": result.name, "status": "fail", "error": result.error})
            summaries.append(f"{result.name} could not run")
            continue
        items += [{"name": f"{result.name}/arrival_{edge.edge}", "sta_ns": edge.sta, "ngspice_ns": edge.spice,
                   "error_percent": edge.error_percent, "status": "pass" if edge.passed else "fail"}
                  for edge in result.edges]
        summaries.append(f"{result.name} worst arrival_{result.worst.edge} {result.worst.error_percent:+.2f}%")
    passed = bool(results) and all(result.passed for result in results)
    return {"name": "timed_path", "status": "pass" if passed else "fail", "items": items,
            "summary": f"{'; '.join(paths.CHAINS[result.name].summary for result in results)}; "
                       f"{wire * 1000:g} fF of wire on every net, clock slew {slew:g} ns: "
                       f"{', '.join(summaries)} against {limit:g}%"}


def mapping_verdict(study, path):
    from .checks import mapping

    result = mapping.check(path, folder=study.build / "checks" / "runs" / "mapping")
    items = [{"name": cell, "status": "pass" if result.count(cell) == wanted else "fail",
              "count": result.count(cell), "expected": wanted}
             for cell, wanted in result.expected.items()]
    items += [{"name": name, "status": "fail", "count": count}
              for name, count in {**result.generic, **result.other, **result.miswired, **result.unboxed,
                                  **result.misplaced}.items()]
    return {"name": "mapping", "status": "pass" if result.passed else "fail", "items": items,
            "summary": result.summary() + "".join(f"; {fault}" for fault in result.faults())}


def statistical_path_verdict(study, results, corner, arguments, tally):
    """OpenSTA's POCV sigma of path A against a kit Monte Carlo of its chain, a reported figure.

    The library holds dfrtp_1 from the CI profile's samples and dlxtn_1 from this run, written as
    one file, because OpenSTA takes a cell's tables from the last library that holds it."""
    from . import library, liberty, shipped
    from .checks import paths

    latch = [entry for entry in results if entry.plan.cell.short == "dlxtn_1"]
    arc = "dlxtn_1:Q:D:combinational"
    if not latch or arc not in latch[0].samples.get(METHOD, {}):
        raise StudyError(f"the statistical path needs {arc} with {METHOD} sigma in this run")
    ci = config.load(study.root, "ci", cells=["dfrtp_1"])
    _, flops = gathered(ci)
    flops = [entry for entry in flops if entry.plan.corner.name == corner.name]
    if "dfrtp_1:Q:CLK:rising_edge" not in flops[0].samples.get(METHOD, {}):
        raise StudyError(f"the CI profile carries no {METHOD} sigma on dfrtp_1 CLK to Q")

    # one library with sigma on every stage of the path
    kit = Kit(study.kit)
    header = shipped.read_header(str(kit.shipped_liberty(corner)))
    generator = (f"anvil-spread check {arguments.narrowing} --only statistical_path "
                 f"(dfrtp_1 from the ci profile, dlxtn_1 from this run)")
    built = library.build_library(flops + latch, METHOD, corner, kit, generator)
    path = liberty.write(study.area("lib") / corner.name / "path_latch" / corner.library_file(METHOD), built, header)
    gate = study.gates
    result = paths.statistical_latch_path(path, study.build / "extracted", corner, float(gate["path_slew"]),
                                          float(gate["path_wire"]), build=study.build,
                                          samples=study.profile.samples, jobs=arguments.jobs, tally=tally)
    items = [{"name": f"latch/arrival_{edge.edge}", "status": "pass", "sta_mean_ns": edge.sta_mean,
              "sta_sigma_ps": edge.sta_sigma * 1000, "mc_mean_ns": edge.mc_mean, "mc_std_ps": edge.mc_std * 1000,
              "mc_early_ps": edge.mc_early * 1000, "mc_late_ps": edge.mc_late * 1000,
              "sigma_error_percent": (edge.sta_sigma / edge.mc_late - 1) * 100}
             for edge in result.edges]
    return {"name": "statistical_path", "status": "pass", "items": items,
            "summary": "reported, not gated: OpenSTA POCV (normal) late sigma of path A at capture/D against "
                       f"{result.samples} kit Monte Carlo samples of the chain: " + "; ".join(
                           f"{item['name']} STA {item['sta_sigma_ps']:.2f} ps, Monte Carlo late "
                           f"{item['mc_late_ps']:.2f} ps (std {item['mc_std_ps']:.2f} ps), "
                           f"{item['sigma_error_percent']:+.1f}%" for item in items)}


def check_names(study):
    """The checks of a run, in the order they run."""
    names = ["held_out_sigma", "constraint_values", "constraint_between", "constraint_history", "timed_path",
             "mapping", "pending_gates", "model_playback"]

    # every generated method's own library has its own held-out check
    names += [f"held_out_sigma_{method}" for method in library_methods(study)[1:]]
    if study.generated:
        names.append("method_accuracy")

    # The statistical path needs the latch's sigma, which only the full profile writes.
    if study.profile.name != "ci":
        names.append("statistical_path")
    return names


def chosen_checks(study, arguments):
    """The checks --only names, or every check of the run; a name that is no check of the run fails before
    any check runs."""
    known = check_names(study)
    if not arguments.only:
        return known
    named = arguments.only.split(",")
    unknown = [name for name in named if name not in known]
    if unknown:
        elsewhere = {"method_accuracy", "statistical_path"} | {f"held_out_sigma_{method}" for method in config.GENERATED}
        problems = [f"{name!r} is not a check of this run" if name in elsewhere else f"{name!r} is no check"
                    for name in unknown]
        raise StudyError(f"--only {'; '.join(problems)}; the checks of this run ({arguments.narrowing}) are "
                         f"{', '.join(known)}")
    return [name for name in known if name in named]


def step_check(study, arguments, tally):
    from .checks import constraints, heldout, method_accuracy, pending

    names = chosen_checks(study, arguments)

    # Gather the cell results once, and only for a check that reads them, so that model playback runs alone.
    found = {}

    def cells(corner_name):
        if not found:
            found["plans"], found["results"] = gathered(study)
        return ([entry for entry in found["plans"] if entry.corner.name == corner_name],
                [entry for entry in found["results"] if entry.plan.corner.name == corner_name])

    folder = study.area("checks")
    folder.mkdir(parents=True, exist_ok=True)
    verdicts = []
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        path = library_path(study, corner)
        if not path.is_file():
            raise StudyError(f"library missing: {path}; run `anvil-spread liberty`")

        def plans(corner_name=corner_name):
            return cells(corner_name)[0]

        def chosen(corner_name=corner_name):
            return cells(corner_name)[1]

        runs = {
            "held_out_sigma": lambda: heldout.check(study, chosen(), path),
            "constraint_values": lambda: constraints.check(study, plans(), path, jobs=arguments.jobs, tally=tally),
            "constraint_between": lambda: constraints.check_between(study, plans(), path, jobs=arguments.jobs,
                                                                    tally=tally),
            "constraint_history": lambda: constraints.check_history(study, plans(), path, jobs=arguments.jobs,
                                                                    tally=tally),
            "timed_path": lambda: path_verdict(study, plans(), path, corner, tally),
            "mapping": lambda: mapping_verdict(study, path),
            "pending_gates": lambda: pending.check(Path("signoff") / "pending"),
            "model_playback": lambda: playback_verdict(study, corner, arguments, tally),
            "method_accuracy": lambda: method_accuracy.check(study, chosen()),
            "statistical_path": lambda: statistical_path_verdict(study, chosen(), corner, arguments, tally),
        }
        for method in library_methods(study)[1:]:
            runs[f"held_out_sigma_{method}"] = (
                lambda method=method: dict(heldout.check(study, chosen(), library_path(study, corner, method), method),
                                           name=f"held_out_sigma_{method}"))
        for name in names:
            try:
                verdict = runs[name]()
            except (StudyError, OSError) as error:
                verdict = {"name": name, "status": "fail", "items": [], "summary": f"could not run: {error}"}
            verdicts.append(verdict)
            (folder / f"{name}.{corner_name}.json").write_text(json.dumps(verdict, indent=1) + "\n")
            print(f"check {verdict['status'].upper():4} {name}: {verdict['summary']}", flush=True)
            for line in verdict.get("lines", []):
                print(line, flush=True)
            for item in verdict["items"]:
                if item["status"] != "pass":
                    print(f"    fail {item['name']}: " + ", ".join(
                        f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in item.items() if key not in ("name", "status")), flush=True)
    failed = [verdict["name"] for verdict in verdicts if verdict["status"] not in ("pass", "reported")]
    if failed:
        raise StudyError("checks failed: " + ", ".join(failed))


def step_report(study, arguments, tally):
    from . import report

    plans, results = gathered(study)
    path = report.write(study, results)
    print(f"report: wrote {path}", flush=True)


STEPS = {
    "devices": step_devices,
    "models": step_models,
    "characterise": step_characterise,
    "liberty": step_liberty,
    "check": step_check,
    "report": step_report,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anvil-spread", description="LVF sigma study of sky130_fd_sc_hd sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in list(STEPS) + ["study"]:
        command = commands.add_parser(name)
        command.add_argument("--profile", default="ci")
        command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
        command.add_argument("--cells", default="", help="comma-separated cells of the profile, for a run split by cell")
        command.add_argument("--sigma-arcs", default="", help="comma-separated sigma arcs of the profile to keep")
        command.add_argument("--methods", default="", help="comma-separated methods of the profile to keep beside kit_mc")
        if name == "check":
            command.add_argument("--only", default="", help="comma-separated check names")
    arguments = parser.parse_args(argv)
    if not hasattr(arguments, "only"):
        arguments.only = ""
    arguments.narrowing = " ".join(shlex.quote(word) for word in ["--profile", arguments.profile] + (
        ["--cells", arguments.cells] if arguments.cells else []) + (
        ["--sigma-arcs", arguments.sigma_arcs] if arguments.sigma_arcs else []) + (
        ["--methods", arguments.methods] if arguments.methods else []))
    started = time.monotonic()
    try:
        study = config.load(Path.cwd(), arguments.profile,
                            cells=[word for word in arguments.cells.split(",") if word],
                            sigma_arcs=[word for word in arguments.sigma_arcs.split(",") if word],
                            methods=[word for word in arguments.methods.split(",") if word])
        steps = list(STEPS) if arguments.command == "study" else [arguments.command]
        for name in steps:
            tally = Tally()
            print(f"== {name} (profile {study.profile.name})", flush=True)
            started_step = own_seconds()
            started_wall = time.monotonic()
            try:
                STEPS[name](study, arguments, tally)
            finally:
                # Count what a step spent beyond its counted runs (STA, Yosys, Python) as the step itself.
                rest = own_seconds() - started_step - sum(tally.parts.values())
                if rest > 0.5 or not tally.parts:
                    tally.add(name, max(rest, 0.0))
                record_seconds(study, tally)
                record_step(study, name, time.monotonic() - started_wall, own_seconds() - started_step)
    except StudyError as error:
        print(f"anvil-spread {arguments.command}: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"anvil-spread {arguments.command}: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
