"""Constraint search and criteria, run in ngspice"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from anvil_spread import config
from anvil_spread.arcs import search
from anvil_spread.arcs.search import Start
from anvil_spread.config import ArcTable
from anvil_spread.decks import ENVIRONMENT
from anvil_spread.errors import StudyError
from anvil_spread.runner import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PS = 1e-12
NS = 1e-9
REFERENCE_PS = 400.0

@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci")


def ngspice(folder, text):
    """Run a deck and return its `name = value` lines as text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return {match.group(1): match.group(2).strip() for match in
            re.finditer(r"^(\S+) = (.*)$", done.stdout, re.MULTILINE)}


# criteria on drawn waveforms

JUDGE = """judge {{ label }}
vclk clk 0 pwl({{ clock }})
vq q 0 pwl({{ output }})
.control
set reference_value = {{ reference }}
let t_trig = 0.9e-9
let t_stop = 5e-9
tran 1e-12 5e-9 0 10e-12
{{ searching.judge(s, False) }}
echo "passed = $passed"
echo "has_merit = $has_merit"
if $has_merit = 1
  echo "merit = $merit"
end
.endc
.end
"""


def waveform(points_ns):
    return " ".join(f"{time * NS:.6e} {volts:g}" for time, volts in points_ns)


def judge_fields(study, criterion, q, until=None):
    thresholds = type("Thresholds", (), dict(input_rise=0.9, input_fall=0.9, output_rise=0.9, output_fall=0.9))
    context = type("Context", (), dict(th=thresholds, vdd=VDD, criteria=study.criteria))
    return search.judge(ArcTable("rise_constraint", criterion, q), context, "Q", "CLK", "rise", 0.0005,
                        until=until)


def judge(study, tmp_path, criterion, q, output, label, until=None):
    """passed, and the merit where one is defined, of a drawn output after a clock edge at 1 ns.

    With until, the clock falls from that time, as a clock gate's clock does."""
    template = ENVIRONMENT.from_string('{% import "search.sp.j2" as searching %}' + JUDGE)
    clock = [(0, 0), (0.99, 0), (1.01, VDD), (10, VDD)]
    if until is not None:
        clock = [(0, 0), (0.99, 0), (1.01, VDD), (until, VDD), (until + 0.02, 0), (10, 0)]
    text = template.render(label=label, s=judge_fields(study, criterion, q, until), reference=REFERENCE_PS * PS,
                           clock=waveform(clock), output=waveform(output))
    found = ngspice(tmp_path / label, text)
    merit = float(found["merit"]) if found["has_merit"] == "1" else None
    return found["passed"] == "1", merit


def rising_output(delay_ps):
    """Q rises through half the supply delay_ps after the clock's crossing at 1 ns."""
    crossing = 1.0 + delay_ps / 1000
    return [(0, 0), (crossing - 0.02, 0), (crossing + 0.02, VDD), (10, VDD)]


@pytest.mark.parametrize("excess, passes", [(0.0975, True), (0.1025, False)], ids=["inside", "past"])
def test_pushout_bound(study, tmp_path, excess, passes):
    delay = REFERENCE_PS * (1 + excess)
    passed, merit = judge(study, tmp_path, "pushout", 1, rising_output(delay), f"pushout_{passes}")
    assert passed is passes
    assert merit == pytest.approx(math.log(excess / 0.10), abs=0.01)
    print(f"delay {delay:.1f} ps against a {REFERENCE_PS:.0f} ps reference: passed {passed}, merit {merit:+.3f}")


@pytest.mark.parametrize("output", [
    [(0, 0), (10, 0)],
    [(0, 0), (1.3, 0), (1.4, 1.1), (1.5, 0), (10, 0)],
], ids=["stays_low", "glitch_returns"])
def test_pushout_output_that_never_reaches_new_value_fails(study, tmp_path, output):
    passed, merit = judge(study, tmp_path, "pushout", 1, output, "never")
    assert not passed and merit is None
    print("no new value: fails with no merit")


def test_pushout_falling_output(study, tmp_path):
    passed, _ = judge(study, tmp_path, "pushout", 0, [(0, VDD), (1.41, VDD), (1.45, 0), (10, 0)], "falls_in_time")
    assert passed
    passed, _ = judge(study, tmp_path, "pushout", 0, [(0, VDD), (1.45, VDD), (1.49, 0), (10, 0)], "falls_late")
    assert not passed
    print("a falling output is timed to its fall")


@pytest.mark.parametrize("q", [0, 1])
@pytest.mark.parametrize("share, passes", [(0.0975, True), (0.1025, False)], ids=["inside", "past"])
def test_still_bound(study, tmp_path, q, share, passes):
    rail, peak = q * VDD, q * VDD + (-1 if q else 1) * share * VDD
    output = [(0, rail), (1.3, rail), (1.4, peak), (1.5, rail), (10, rail)]
    passed, merit = judge(study, tmp_path, "still", q, output, f"still_{q}_{passes}")
    assert passed is passes
    assert merit == pytest.approx(math.log(share / 0.10), abs=0.01)
    print(f"rail {rail:g} V, glitch of {share:.2%} of the supply: passed {passed}")


def test_still_glitch_past_bound_that_returns_fails(study, tmp_path):
    output = [(0, 0), (1.3, 0), (1.35, 1.2), (1.4, 0), (10, 0)]
    passed, merit = judge(study, tmp_path, "still", 0, output, "glitch")
    assert not passed and merit > 0
    print("a glitch to 1.2 V that returns to the rail fails")


def test_still_output_that_ends_at_new_value_fails(study, tmp_path):
    passed, merit = judge(study, tmp_path, "still", 0, rising_output(500.0), "moves")
    assert not passed and merit > 0
    print("an output that moves fails the still criterion")


# a clock gate's pulse, judged until its clock falls at 3 ns

UNTIL = 3.0


def gated_pulse(delay_ps, low=VDD, low_from=None, ends=3.1):
    """GCLK rises delay_ps after the clock, may sag to `low` from `low_from` for 0.2 ns, and falls at `ends`."""
    crossing = 1.0 + delay_ps / 1000
    points = [(0, 0), (crossing - 0.02, 0), (crossing + 0.02, VDD)]
    if low_from is not None:
        points += [(low_from, VDD), (low_from + 0.05, low), (low_from + 0.15, low), (low_from + 0.2, VDD)]
    return points + [(ends, VDD), (ends + 0.04, 0), (10, 0)]


def test_full_gated_pulse_passes(study, tmp_path):
    passed, merit = judge(study, tmp_path, "pushout", 1, gated_pulse(410.0), "gated_full", until=UNTIL)
    assert passed and merit == pytest.approx(math.log(0.025 / 0.10), abs=0.01)
    print("a full GCLK pulse that falls after the clock passes")


@pytest.mark.parametrize("ends", [2.0, 2.95], ids=["half", "just_before_clock_falls"])
def test_gated_pulse_cut_short_fails(study, tmp_path, ends):
    passed, merit = judge(study, tmp_path, "pushout", 1, gated_pulse(410.0, ends=ends), f"gated_cut_{ends}",
                          until=UNTIL)
    assert not passed and merit is None
    print(f"a GCLK pulse that falls at {ends} ns, before the clock at {UNTIL} ns, fails")


@pytest.mark.parametrize("low, passes", [(VDD * 0.9025, True), (VDD * 0.8975, False)], ids=["inside", "past"])
def test_gated_pulse_sag_bound(study, tmp_path, low, passes):
    passed, _ = judge(study, tmp_path, "pushout", 1, gated_pulse(410.0, low=low, low_from=2.0),
                      f"gated_sag_{passes}", until=UNTIL)
    assert passed is passes
    print(f"a GCLK pulse that sags to {low:.3f} V: passed {passed}")


def test_gated_pulse_that_never_reaches_full_level_fails(study, tmp_path):
    output = [(0, 0), (1.39, 0), (1.43, 1.5), (3.1, 1.5), (3.14, 0), (10, 0)]
    passed, _ = judge(study, tmp_path, "pushout", 1, output, "gated_partial", until=UNTIL)
    assert not passed
    print("a GCLK pulse that stops at 1.5 V fails")


def test_gated_pushout_ending_low_is_refused(study):
    with pytest.raises(StudyError, match="high pulse only"):
        judge_fields(study, "pushout", 0, until=UNTIL)
    print("a pulse held until the clock falls must end high")


def test_false_gated_pulse_ending_low_fails_still(study, tmp_path):
    output = [(0, 0), (1.39, 0), (1.43, VDD), (2.0, VDD), (2.04, 0), (10, 0)]
    passed, merit = judge(study, tmp_path, "still", 0, output, "gated_false_pulse", until=None)
    assert not passed and merit > 0
    print("a false GCLK pulse that ends low fails the still criterion")


# the search on a drawn pass curve

STUB = """stub search
v1 a 0 0
r1 a 0 1k
.control
* one analysis, so that ngspice in batch mode has run something
op
{% call(reference) searching.search(s) -%}
{% if reference -%}
set passed = 1
set has_merit = 0
set reference_value = 1
{%- else -%}
let stub_merit = ({{ root }} - s_x) / {{ tau }}
set passed = 0
set has_merit = 0
if stub_merit <= 0
  set passed = 1
end
if (s_x > {{ root - fail_window }}) & (s_x < {{ root + pass_window }})
  set merit = "$&stub_merit"
  set has_merit = 1
end
echo "trial = $&s_x"
{%- endif %}
{%- endcall %}
.endc
.end
"""


def run_search(study, tmp_path, root_ns, start=None, tau_ps=13.0, fail_window_ps=20.0, pass_window_ps=80.0,
               pulse=False, label="search"):
    """The search's printed value in ns, trials and state, on a merit linear in x near a known root."""
    context = type("Context", (), dict(search=study.search))
    fields, _ = search.bracket(context, pulse=pulse, start=start)
    fields.update(name="stub", criterion="stub", reference="0", chain="c0", index=0, run_reference=True, above=[],
                  reference_var="c0_r0", prediction=fields["middle"] if start is None else "0")
    template = ENVIRONMENT.from_string('{% import "search.sp.j2" as searching %}' + STUB)
    text = template.render(s=fields, root=root_ns * NS, tau=tau_ps * PS, fail_window=fail_window_ps * PS,
                           pass_window=pass_window_ps * PS)
    found = ngspice(tmp_path / label, text)
    value = found["stub"]
    return (float(value) / NS if re.fullmatch(r"[-+0-9.eE]+", value) else value), int(found["stub.trials"])


@pytest.mark.parametrize("root_ns", [-1.4996, -1.2, 0.0123, 1.2, 1.4996], ids=["near_low", "low", "middle", "high",
                                                                                "near_high"])
def test_nominal_search_finds_root_inside_bracket(study, tmp_path, root_ns):
    value, trials = run_search(study, tmp_path, root_ns, label=f"nominal_{root_ns}")
    assert root_ns - 1e-9 <= value <= root_ns + 0.0005
    assert trials <= 20
    print(f"root {root_ns} ns: {value:.5f} ns in {trials} trials")


@pytest.mark.parametrize("root_ns", [-2.0, 2.5], ids=["below", "above"])
def test_nominal_search_widens_once(study, tmp_path, root_ns):
    value, trials = run_search(study, tmp_path, root_ns, label=f"widen_{root_ns}")
    assert root_ns - 1e-9 <= value <= root_ns + 0.0005
    print(f"root {root_ns} ns beyond the bracket: found at {value:.5f} ns in {trials} trials")


@pytest.mark.parametrize("root_ns", [-4.6, 4.6], ids=["below", "above"])
def test_search_beyond_widened_bracket_fails(study, tmp_path, root_ns):
    value, _ = run_search(study, tmp_path, root_ns, label=f"outside_{root_ns}")
    assert value == "outside-bracket"
    print(f"root {root_ns} ns beyond the widened bracket: {value}")


@pytest.mark.parametrize("shift_ps", [0.3, -4.0, 15.0, -60.0, 180.0, -495.0, 495.0, 900.0, -1400.0])
def test_sample_search_from_nominal(study, tmp_path, shift_ps):
    nominal = 0.1065
    start = Start(nominal, -1 / 13.0 / PS)
    root = nominal + shift_ps / 1000
    value, trials = run_search(study, tmp_path, root, start=start, label=f"sample_{shift_ps}")
    assert root - 1e-9 <= value <= root + 0.0005
    print(f"sample shifted {shift_ps:+.1f} ps: {value * 1000:.2f} ps in {trials} trials")


def test_sample_search_beyond_widened_bracket_fails(study, tmp_path):
    value, _ = run_search(study, tmp_path, 0.1065 + 1.6, start=Start(0.1065, -1 / 13.0 / PS), label="sample_out")
    assert value == "outside-bracket"
    print("a sample 1.6 ns off its nominal fails")


def test_sample_search_on_step_like_curve(study, tmp_path):
    # The merit jumps within 0.1 ps, so the nominal slope is useless away from the step.
    start = Start(0.4741, -1.5e13)
    value, trials = run_search(study, tmp_path, 0.4741 + 0.06, start=start, tau_ps=0.05, fail_window_ps=5000,
                               pass_window_ps=5000, label="step")
    assert 0.5341 <= value <= 0.5341 + 0.0005
    assert trials <= 20
    print(f"a step 60 ps off the nominal: found in {trials} trials")


def test_pulse_search_keeps_width_positive(study, tmp_path):
    value, _ = run_search(study, tmp_path, -0.05, pulse=True, label="pulse_floor")
    assert value == "outside-bracket"
    value, trials = run_search(study, tmp_path, 0.0020, pulse=True, label="pulse_narrow")
    assert 0.0020 <= value <= 0.0025
    print(f"a width search never goes below its floor; a 2 ps root is found in {trials} trials")


def test_sample_search_with_nominal_slope_half_too_shallow(study, tmp_path):
    # A Newton step on half the true slope overshoots into the fail side where no merit is
    # defined; the search must halve from there instead of creeping by the resolution.
    root = 0.2
    start = Start(root + 0.024, -1 / 27.4 / PS)
    value, trials = run_search(study, tmp_path, root, start=start, tau_ps=13.7, fail_window_ps=21.0,
                               label="half_slope")
    assert root - 1e-9 <= value <= root + 0.0005
    assert trials <= 12
    print(f"half the slope: found in {trials} trials")


# warm-started chains of searches

CHAIN = """stub chain
v1 a 0 0
r1 a 0 1k
.control
set transients = 0
{% for s in searches -%}
{% call(reference) searching.search(s) -%}
tran 1e-9 1e-8
{% if reference -%}
set passed = 1
set has_merit = 0
set reference_value = 1
{%- else -%}
let stub_merit = ({{ s.root }} - s_x) / {{ tau }}
set passed = 0
set has_merit = 1
if stub_merit <= 0
  set passed = 1
end
set merit = "$&stub_merit"
{%- endif %}
destroy all
{%- endcall %}
{% endfor -%}
echo "transients = $transients"
.endc
.end
"""

Table = type("Table", (), {"name": "rise_constraint"})
Arc = type("Arc", (), {"key": "stub", "side_states": ()})


def run_chain(study, tmp_path, positions, roots_ns, nominal_ns=None, slope=-1 / 13.0 / PS, tau_ps=13.0,
              label="chain"):
    """Search a chain of points (x, y) in ns whose roots are known; a sample chain when nominal values are
    given. Returns each search's value and start in ns, its trials, and the transients ngspice counted."""
    from anvil_spread import frame
    from anvil_spread.arcs import Point

    context = type("Context", (), dict(search=study.search))
    points = [Point(f"p{index}", x, y) for index, (x, y) in enumerate(positions)]
    starts = None if nominal_ns is None else {f"{point.name}.rise_constraint": Start(value, slope)
                                              for point, value in zip(points, nominal_ns)}

    def schedule(arc, point, table, context, start, state, reference=None):
        fields, _ = search.bracket(context, pulse=False, start=start)
        fields.update(criterion="stub", reference="0", root=f"{roots_ns[points.index(point)] * NS:.9e}")
        return fields

    searches = search.chain(Arc, points, Table, (), context, schedule, lambda *_: 0.0,
                            lambda arc, point, table: point.x, starts, 0)
    template = ENVIRONMENT.from_string('{% import "search.sp.j2" as searching %}' + CHAIN)
    text = frame.counted(template.render(searches=searches, tau=tau_ps * PS))
    found = ngspice(tmp_path / label, text)
    results = [(float(found[f"p{index}.rise_constraint"]) / NS, float(found[f"p{index}.rise_constraint.start"]) / NS,
                int(found[f"p{index}.rise_constraint.trials"])) for index in range(len(points))]
    return results, int(found["transients"]), sum(1 for entry in searches if entry["run_reference"])


RING = [(0.01, 0.01), (0.5, 0.01), (1.5, 0.01), (1.5, 0.5), (1.5, 1.5), (0.5, 1.5), (0.01, 1.5), (0.01, 0.5),
        (0.5, 0.5)]


def test_sample_chain_starts_from_plane_of_linear_deviations(study, tmp_path):
    nominal = [0.1 + 0.2 * x + 0.1 * y for x, y in RING]
    roots = [value + 0.004 + 0.030 * x - 0.012 * y for value, (x, y) in zip(nominal, RING)]
    results, transients, references = run_chain(study, tmp_path, RING, roots, nominal)
    for index, ((value, start, trials), root) in enumerate(zip(results, roots)):
        assert root - 1e-9 <= value <= root + 0.0005
        if index >= 4:
            # Once the known points span both slews, the plane is exact on a linear deviation.
            assert start == pytest.approx(root, abs=0.0006)
    assert transients == sum(trials for *_, trials in results) + references
    assert references == 3
    print(f"deviations linear in both slews: starts within 0.6 ps from the fifth point on; "
          f"{transients} transients counted, {references} references")


@pytest.mark.parametrize("roots", [(0.0, 0.011, 0.02), (0.0, -0.011, -0.02)], ids=["rising", "falling"])
def test_nominal_chain_starts_from_the_point_before(study, tmp_path, roots):
    results, transients, references = run_chain(study, tmp_path, [(0.01, 0.0), (0.5, 0.0), (1.5, 0.0)], roots,
                                                label=f"nominal_{roots[1]}")
    for index, ((value, start, _), root) in enumerate(zip(results, roots)):
        assert root - 1e-9 <= value <= root + 0.0005
        if index:
            assert start == pytest.approx(results[index - 1][0], abs=1e-9)
    assert transients == sum(trials for *_, trials in results) + references
    print(f"nominal chain: each start the value before; {transients} transients")


@pytest.mark.parametrize("shift_ps", [-80.0, 80.0, 700.0, -700.0], ids=["far_side_below", "far_side_above",
                                                                    "widened_above", "widened_below"])
def test_warm_start_matches_cold_search(study, tmp_path, shift_ps):
    nominal = 0.1065
    root = nominal + shift_ps / 1000
    cold, _ = run_search(study, tmp_path, root, label=f"cold_{shift_ps}")
    warm, trials = run_search(study, tmp_path, root, start=Start(nominal, -1 / 13.0 / PS), label=f"warm_{shift_ps}")
    assert root - 1e-9 <= warm <= root + 0.0005
    assert abs(warm - cold) <= 0.0005
    print(f"root {shift_ps:+.0f} ps from the start: warm {warm * 1000:.2f} ps in {trials} trials, "
          f"cold {cold * 1000:.2f} ps")


def test_prediction_outside_bracket_is_held_near_nominal(study, tmp_path):
    # The first point's deviation of 1.2 ns predicts a start beyond the sample bracket of the second.
    nominal = [0.1, 0.1]
    roots = [1.3, 0.15]
    results, _, _ = run_chain(study, tmp_path, [(0.01, 0.0), (0.5, 0.0)], roots, nominal, label="held")
    value, start, _ = results[1]
    assert start == pytest.approx(0.1 + float(study.search["sample_bracket"]), abs=1e-9)
    assert 0.15 - 1e-9 <= value <= 0.15 + 0.0005
    print(f"a start predicted 1.2 ns off is held at {start:.3f} ns and the search still finds 0.15 ns")


def test_sample_chain_beyond_widened_edge_fails(study, tmp_path):
    with pytest.raises(ValueError, match="outside-bracket"):
        run_chain(study, tmp_path, [(0.01, 0.0)], [0.1 + 1.6], [0.1], label="chain_out")
    print("a chain search still at the widened edge prints outside-bracket, not a value")


# the start prediction

def test_prediction_of_one_point_is_its_deviation():
    assert search.prediction_weights([(0.5, 0.2)], (1.5, 1.5)) == pytest.approx((1.0,))
    print("one known point: its deviation")


def test_prediction_of_two_points_is_their_line():
    weights = search.prediction_weights([(0.01, 0.3), (0.5, 0.3)], (1.5, 0.3))
    deviation = [2.0 + 4.0 * 0.01, 2.0 + 4.0 * 0.5]
    assert sum(w * d for w, d in zip(weights, deviation)) == pytest.approx(2.0 + 4.0 * 1.5)
    print("two known points: the line through them")


@pytest.mark.parametrize("slopes", [(30.0, -12.0), (-12.0, 30.0)], ids=["x_steeper", "y_steeper"])
def test_prediction_plane_is_exact_on_linear_deviations(slopes):
    a, b = slopes
    known = RING[:5]
    deviation = [1.0 + a * x + b * y for x, y in known]
    for target in [(0.5, 0.5), (1.5, 1.5), (0.01, 1.5)]:
        weights = search.prediction_weights(known, target)
        predicted = sum(w * d for w, d in zip(weights, deviation))
        assert predicted == pytest.approx(1.0 + a * target[0] + b * target[1], abs=1e-9)
    print(f"slopes {slopes}: the least-squares plane is exact")


def test_prediction_on_collinear_points_is_a_line_in_their_slew():
    known = [(0.01, 0.01), (0.01, 0.5), (0.01, 1.5)]
    deviation = [3.0 - 2.0 * y for _, y in known]
    weights = search.prediction_weights(known, (0.5, 1.0))
    assert sum(w * d for w, d in zip(weights, deviation)) == pytest.approx(3.0 - 2.0 * 1.0)
    print("three points at one clock slew: a line in the data slew")


@pytest.mark.parametrize("known, target", [([(0.1, float("nan"))], (0.5, 0.5)), ([(0.1,)], (0.5, 0.5)),
                                           ([(0.1, 0.2)], (0.5,))], ids=["nan", "short_point", "short_target"])
def test_prediction_refuses_garbled_points(known, target):
    with pytest.raises(StudyError):
        search.prediction_weights(known, target)
    print(f"{known} to {target}: refused")


# a search that starts from the values other histories found

def run_above(study, tmp_path, root_ns, above, start=None, preamble="", label="above"):
    """The search's value in ns, trials and start in ns, on the stub merit of run_search, with `above` set."""
    context = type("Context", (), dict(search=study.search))
    fields, _ = search.bracket(context, pulse=False, start=start)
    fields.update(name="stub", criterion="stub", reference="0", chain="c9", index=0, run_reference=True,
                  above=above, reference_var="c9_r0", prediction=fields["middle"] if start is None else "0")
    template = ENVIRONMENT.from_string('{% import "search.sp.j2" as searching %}'
                                       + STUB.replace("op\n", "op\n{{ preamble }}\n", 1))
    # the root is written as a start is, so that a start at the root passes
    text = template.render(s=fields, root=float(search.seconds(root_ns)), tau=13.0 * PS, fail_window=20.0 * PS,
                           pass_window=80.0 * PS, preamble=preamble)
    found = ngspice(tmp_path / label, text)
    value = found["stub"]
    return ((float(value) / NS if re.fullmatch(r"[-+0-9.eE]+", value) else value), int(found["stub.trials"]),
            float(found["stub.start"]) / NS)


RESOLUTION_NS = 0.0005
ABOVE_ROOT_NS = 0.1065
NOMINAL_AND_SAMPLE = [None, Start(0.1, -1 / 13.0 / PS)]


@pytest.mark.parametrize("start", NOMINAL_AND_SAMPLE, ids=["nominal", "sample"])
@pytest.mark.parametrize("offset_ps", [0.0, 0.4, 3.0, 180.0], ids=["at_root", "inside_resolution", "few_ps",
                                                                   "far"])
def test_above_start_that_passes_ends_after_one_trial(study, tmp_path, start, offset_ps):
    value_ns = ABOVE_ROOT_NS + offset_ps / 1000
    value, trials, started = run_above(study, tmp_path, ABOVE_ROOT_NS, [search.seconds(value_ns)], start,
                                       label=f"pass_{offset_ps}_{start is None}")
    assert trials == 1
    assert value == pytest.approx(value_ns, abs=1e-9) and started == pytest.approx(value_ns, abs=1e-9)
    print(f"start {offset_ps:+.1f} ps from the root, on the passing side: {value * 1000:.2f} ps after one trial")


@pytest.mark.parametrize("start", NOMINAL_AND_SAMPLE, ids=["nominal", "sample"])
@pytest.mark.parametrize("offset_ps", [-3.0, -7.3, -20.0], ids=["three_ps", "seven_ps", "twenty_ps"])
def test_above_start_on_the_failing_side_finds_the_root(study, tmp_path, start, offset_ps):
    value_ns = ABOVE_ROOT_NS + offset_ps / 1000
    value, trials, started = run_above(study, tmp_path, ABOVE_ROOT_NS, [search.seconds(value_ns)], start,
                                       label=f"fail_{offset_ps}_{start is None}")
    assert started == pytest.approx(value_ns, abs=1e-9)
    assert ABOVE_ROOT_NS - 1e-9 <= value <= ABOVE_ROOT_NS + RESOLUTION_NS
    assert trials <= 10
    print(f"start {offset_ps:+.1f} ps from the root: {value * 1000:.3f} ps in {trials} trials")


@pytest.mark.parametrize("start", NOMINAL_AND_SAMPLE, ids=["nominal", "sample"])
def test_above_start_one_resolution_on_the_failing_side(study, tmp_path, start):
    assert float(study.search["resolution"]) == RESOLUTION_NS
    value_ns = ABOVE_ROOT_NS - RESOLUTION_NS
    value, trials, _ = run_above(study, tmp_path, ABOVE_ROOT_NS, [search.seconds(value_ns)], start,
                                 label=f"one_resolution_{start is None}")
    assert ABOVE_ROOT_NS - 1e-9 <= value <= ABOVE_ROOT_NS + RESOLUTION_NS
    assert 2 <= trials <= 4
    print(f"start one resolution below the root: {value * 1000:.3f} ps in {trials} trials")


@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_above_starts_from_the_largest_earlier_value(study, tmp_path, order):
    # Two earlier chains found deviations of 2 and 5 ps from a nominal of 100 ps.
    preamble = "let c3_d0 = 2e-12\nlet c4_d0 = 5e-12"
    above = ["1.000000000e-10 + c3_d0", "1.000000000e-10 + c4_d0"]
    if order == "largest_first":
        above.reverse()
    value, trials, started = run_above(study, tmp_path, 0.1035, above, Start(0.1, -1 / 13.0 / PS), preamble,
                                       label=f"largest_{order}")
    assert started == pytest.approx(0.105, abs=1e-9)
    assert value == pytest.approx(0.105, abs=1e-9) and trials == 1
    print(f"{order}: starts at the larger, 105 ps, which passes at once")


def test_above_start_is_held_within_its_bounds(study, tmp_path):
    value, trials, started = run_above(study, tmp_path, 1.2, [search.seconds(2.4)], label="held_high")
    assert started == pytest.approx(float(study.search["high"]), abs=1e-9)
    assert value == pytest.approx(1.5, abs=1e-9) and trials == 1
    print("a value of 2.4 ns found from another history starts the search at the bracket's 1.5 ns")


@pytest.fixture(scope="module")
def before_histories():
    import jinja2

    from anvil_spread.decks import ENVIRONMENT as CURRENT

    # the macro as it was before `above`, kept in tests/cases (anvil_spread/decks/search.sp.j2 at a70776d)
    commit, text = "a70776d", (ROOT / "tests" / "cases" / "search_before_histories.sp.j2").read_text()
    loader = jinja2.ChoiceLoader([jinja2.DictLoader({"search.sp.j2": text}), CURRENT.loader])
    return commit, CURRENT.overlay(loader=loader)


def stub_fields(study, start, pulse, index, run_reference):
    context = type("Context", (), dict(search=study.search))
    fields, _ = search.bracket(context, pulse=pulse, start=start)
    fields.update(name="stub", criterion="stub", reference="0", chain="c2", index=index,
                  run_reference=run_reference, above=[], reference_var="c2_r0",
                  prediction="1.5e-12 * c2_d0" if index else (fields["middle"] if start is None else "0"))
    return fields


@pytest.mark.parametrize("start, pulse, index, run_reference", [
    (None, False, 0, True), (None, False, 1, False), (Start(0.1065, -1 / 13.0 / PS), False, 0, True),
    (Start(0.1065, -1 / 13.0 / PS), False, 2, False), (None, True, 0, True), (Start(0.2, -1e11), True, 1, True),
], ids=["nominal_first", "nominal_later", "sample_first", "sample_later", "pulse", "pulse_sample"])
def test_empty_above_renders_the_search_as_before(study, before_histories, start, pulse, index, run_reference):
    commit, before = before_histories
    fields = stub_fields(study, start, pulse, index, run_reference)
    values = dict(s=fields, root=0.1 * NS, tau=13.0 * PS, fail_window=20.0 * PS, pass_window=80.0 * PS)
    source = '{% import "search.sp.j2" as searching %}' + STUB
    now = ENVIRONMENT.from_string(source).render(**values)
    assert now == before.from_string(source).render(**values)
    print(f"empty above: the same {len(now)} characters as the macro of {commit[:7]}")


def test_empty_above_renders_every_block_without_histories_as_before(study, before_histories, monkeypatch):
    from anvil_spread import arcs as kinds
    from anvil_spread.arcs import Context, Point
    from anvil_spread.conditions import Conditions, Thresholds

    commit, before = before_histories
    thresholds = Thresholds(0.9, 0.9, 0.9, 0.9, 0.36, 1.44, 0.36, 1.44)
    context = Context(conditions=Conditions(VDD, 25.0, thresholds, 1.0 / 0.6), fast_slew=0.01,
                      search=study.search, criteria=study.criteria, constraint_load=0.0005)
    points = [Point("r0c0", 0.04, 0.003), Point("r0c1", 0.04, 0.03)]
    chosen = [arc for cell in study.cells.values() for arc in cell.arcs
              if arc.kind in ("constraint", "pulse") and not arc.histories]
    assert len(chosen) >= 15
    now = [kinds.kind(arc.kind).block(arc, points, context).text for arc in chosen]
    monkeypatch.setattr(kinds.search, "render", lambda name, **values: before.get_template(name).render(**values))
    assert [kinds.kind(arc.kind).block(arc, points, context).text for arc in chosen] == now
    print(f"{len(chosen)} constraint and pulse arcs without histories: blocks as with the macro of {commit[:7]}")
