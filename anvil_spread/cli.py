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


def library_path(study, corner):
    return study.build / "lib" / corner.name / corner.library_file(METHOD)


def record_seconds(study, tally):
    """Write the core-seconds this step spent and the transients of its decks, by part; a rerun replaces its parts."""
    for name, counts in (("core_seconds.json", tally.parts), ("transients.json", tally.transients)):
        # Steps that run no decks write no transients, so that CI never reads an empty count as a pass.
        if not counts:
            continue
        path = study.build / "report" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        account = json.loads(path.read_text()) if path.is_file() else {}
        account.update(counts)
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
        results.append(characterisation.gather(cell_plan, measurements))
    return plans, results


def step_characterise(study, arguments, tally):
    characterisation.characterise(study, jobs=arguments.jobs, tally=tally)


def step_liberty(study, arguments, tally):
    from . import library, liberty, shipped

    kit = Kit(study.kit)
    _, results = gathered(study)
    generator = "anvil-spread liberty --profile " + shlex.quote(study.profile.name)
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        header = shipped.read_header(str(kit.shipped_liberty(corner)))
        chosen = [entry for entry in results if entry.plan.corner.name == corner_name]
        built = library.build_library(chosen, METHOD, corner, kit, generator)
        path = liberty.write(library_path(study, corner), built, header)
        print(f"liberty: wrote {path} ({len(built.cells)} cells)", flush=True)


def path_verdict(study, plans, path, corner, tally):
    from .checks import paths

    gate = study.gates
    extraction = characterisation.extraction_path(study, plans[0].cell)
    result = paths.check(path, extraction, corner, float(gate["path_percent"]), slew=float(gate["path_slew"]),
                         wire=float(gate["path_wire"]), kit=Kit(study.kit),
                         folder=study.build / "checks" / "runs" / f"path-{corner.name}")
    tally.count("timed path", result.transients)
    items = [{"name": f"arrival_{edge.edge}", "sta_ns": edge.sta, "ngspice_ns": edge.spice,
              "error_percent": edge.error_percent, "status": "pass" if edge.passed else "fail"}
             for edge in result.edges]
    return {"name": "timed_path", "status": "pass" if result.passed else "fail", "items": items,
            "summary": f"dfrtp_1 CLK to Q into a second dfrtp_1 D with {float(gate['path_wire']) * 1000:g} fF of wire, "
                       f"clock slew {float(gate['path_slew']):g} ns: worst arrival_{result.worst.edge} "
                       f"{result.worst.error_percent:+.2f}% against {result.limit_percent:g}%"}


def mapping_verdict(study, path):
    from .checks import mapping

    result = mapping.check(path, folder=study.build / "checks" / "runs" / "mapping")
    items = [{"name": name, "status": "fail", "count": count}
             for name, count in {**result.generic, **result.other}.items()]
    return {"name": "mapping", "status": "pass" if result.passed else "fail", "items": items,
            "summary": f"{result.flops} sky130_fd_sc_hd__dfrtp_1 for {result.bits} counter bits"
                       + ("" if result.passed else "; " + "; ".join(result.lines()[1:]))}


def step_check(study, arguments, tally):
    from .checks import constraints, heldout, pending

    plans, results = gathered(study)
    folder = study.build / "checks"
    folder.mkdir(parents=True, exist_ok=True)
    only = set(arguments.only.split(",")) if arguments.only else None
    verdicts = []
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        path = library_path(study, corner)
        if not path.is_file():
            raise StudyError(f"library missing: {path}; run `anvil-spread liberty`")
        chosen_plans = [entry for entry in plans if entry.corner.name == corner_name]
        chosen = [entry for entry in results if entry.plan.corner.name == corner_name]
        runs = {
            "held_out_sigma": lambda: heldout.check(study, chosen, path),
            "constraint_values": lambda: constraints.check(study, chosen_plans, path, jobs=arguments.jobs,
                                                           tally=tally),
            "timed_path": lambda: path_verdict(study, chosen_plans, path, corner, tally),
            "mapping": lambda: mapping_verdict(study, path),
            "pending_gates": lambda: pending.check(Path("signoff") / "pending"),
        }
        for name, action in runs.items():
            if only and name not in only:
                continue
            try:
                verdict = action()
            except (StudyError, OSError) as error:
                verdict = {"name": name, "status": "fail", "items": [], "summary": f"could not run: {error}"}
            verdicts.append(verdict)
            (folder / f"{name}.{corner_name}.json").write_text(json.dumps(verdict, indent=1) + "\n")
            print(f"check {verdict['status'].upper():4} {name}: {verdict['summary']}", flush=True)
            for item in verdict["items"]:
                if item["status"] != "pass":
                    print(f"    fail {item['name']}: " + ", ".join(
                        f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in item.items() if key not in ("name", "status")), flush=True)
    failed = [verdict["name"] for verdict in verdicts if verdict["status"] != "pass"]
    if failed:
        raise StudyError("checks failed: " + ", ".join(failed))


def step_report(study, arguments, tally):
    from . import report

    plans, results = gathered(study)
    path = report.write(study, results)
    print(f"report: wrote {path}", flush=True)


STEPS = {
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
        if name == "check":
            command.add_argument("--only", default="", help="comma-separated check names")
    arguments = parser.parse_args(argv)
    if not hasattr(arguments, "only"):
        arguments.only = ""
    started = time.monotonic()
    try:
        study = config.load(Path.cwd(), arguments.profile)
        steps = list(STEPS) if arguments.command == "study" else [arguments.command]
        for name in steps:
            tally = Tally()
            print(f"== {name} (profile {study.profile.name})", flush=True)
            started_step = own_seconds()
            try:
                STEPS[name](study, arguments, tally)
            finally:
                # Count what a step spent beyond its counted runs (STA, Yosys, Python) as the step itself.
                rest = own_seconds() - started_step - sum(tally.parts.values())
                if rest > 0.5 or not tally.parts:
                    tally.add(name, max(rest, 0.0))
                record_seconds(study, tally)
    except StudyError as error:
        print(f"anvil-spread {arguments.command}: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"anvil-spread {arguments.command}: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
