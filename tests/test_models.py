"""Method models from the device study, their playback statistics and the cell decks' shifts"""

from dataclasses import dataclass

import numpy as np
import pytest
from scipy.stats import norm

from anvil_spread import characterise, devices, methods, models, netlist
from anvil_spread.arcs import Point, shift, threshold
from anvil_spread.checks import playback
from anvil_spread.errors import RunError, StudyError
from anvil_spread.methods import gld
from pathlib import Path

FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
SAMPLES = 400
LIMITS = playback.Bounds(mean_sigma=0.3, std_share=0.2, quantile_sigma=0.6, spearman=0.2)
# the read-back tolerance of a shift and of a held parameter
READBACK = 1e-9


@dataclass
class Plan:
    devices: list


@dataclass
class Results:
    """The parts of a device study's results that the models read."""

    plan: Plan
    nominal: np.ndarray
    kit: np.ndarray
    jacobians: dict
    reextracted: dict
    normals: np.ndarray = None


def synthetic(slope=-0.9, seed=11, samples=SAMPLES):
    """One pfet_01v8_hvt whose VT_lin moves by slope volts a volt of delvto, sampled by the kit."""
    entry = devices.Device("d1", "pfet_01v8_hvt", 0.42, 0.15, True, 2.8e-7)
    generator = np.random.Generator(np.random.PCG64(seed))
    normals = generator.standard_normal(samples)
    delvto = 0.02 * normals
    mulu0 = 0.3 * delvto + generator.normal(0.0, 0.002, samples)
    jacobian = np.zeros((5, 2))
    jacobian[0] = (slope, -0.05)
    jacobian[2] = (-2e-4, 1.5e-4)
    nominal = np.array([0.87, 0.78, 1.3e-4, -11.4, 50.0])
    kit = nominal + np.column_stack([delvto, mulu0]) @ jacobian.T
    return Results(Plan([entry]), nominal[None, :], kit[:, None, :], {0: jacobian},
                   {0: np.column_stack([delvto, mulu0])}, normals[:, None])


def test_gauss_vt_gives_vt_lin_the_kit_spread():
    results = synthetic(slope=-0.9)
    model = models.fit("gauss_vt", results)
    sigma = model["pfet_01v8_hvt"]["0.42x0.15"]["sigma_delvto"]
    spread = np.std(results.kit[:, 0, 0], ddof=1)
    print(f"sigma(VT_lin) {spread * 1000:.3f} mV, delvto sigma {sigma * 1000:.3f} mV at slope -0.9")
    assert sigma == pytest.approx(spread / 0.9, rel=1e-12)
    assert sigma * 0.9 == pytest.approx(spread, rel=1e-12)


def test_corr_gauss_takes_the_reextracted_pairs():
    results = synthetic()
    entry = models.fit("corr_gauss", results)["pfet_01v8_hvt"]["0.42x0.15"]
    assert np.allclose(entry["covariance"], np.cov(results.reextracted[0].T, ddof=1))
    assert np.allclose(entry["mean"], results.reextracted[0].mean(axis=0))
    print("corr_gauss mean and covariance are those of the re-extracted pairs")


def test_kit_mc_has_no_fit():
    with pytest.raises(StudyError, match="kit_mc has no model fit"):
        models.fit("kit_mc", synthetic())
    print("kit_mc is the reference and has no fit")


def test_gld_and_sensitivity_take_the_reextracted_pairs():
    results = synthetic()
    pairs = results.reextracted[0]
    entry = models.fit("gld", results)["pfet_01v8_hvt"]["0.42x0.15"]
    for column, parameter in enumerate(("delvto", "mulu0")):
        mean, sigma = gld.mean_sigma(entry[parameter])
        assert mean == pytest.approx(pairs[:, column].mean(), abs=1e-9 * sigma + 1e-15)
        assert sigma == pytest.approx(np.std(pairs[:, column], ddof=1), rel=1e-3)
    entry = models.fit("sensitivity", results)["pfet_01v8_hvt"]["0.42x0.15"]
    covariance = np.cov(pairs.T, ddof=1)
    assert entry["sigma_delvto"] == pytest.approx(np.sqrt(covariance[0, 0]), rel=1e-12)
    assert entry["sigma_mulu0"] == pytest.approx(np.sqrt(covariance[1, 1]), rel=1e-12)
    assert entry["correlation"] == pytest.approx(covariance[0, 1] / np.sqrt(covariance[0, 0] * covariance[1, 1]))
    print("gld moments and sensitivity sigmas are those of the re-extracted pairs")


def lambda_played(results, entry, flip=False):
    """Applied shifts and VT_lin of devices drawn by the generalized lambda model, lambda3 flipped if asked, each
    sample paired with the kit sample through its delvto normal as the playback decks are."""
    z_vt = results.normals[:, 0]
    z_mu = np.random.Generator(np.random.PCG64(5)).standard_normal(z_vt.size)

    def quantile(u, lambdas):
        lambda1, lambda2, lambda3, lambda4 = lambdas
        return gld.quantile(u, [lambda1, lambda2, -lambda3 if flip else lambda3, lambda4])

    copula = entry["copula"]
    delvto = quantile(norm.cdf(z_vt), entry["delvto"])
    mulu0 = quantile(norm.cdf(copula * z_vt + np.sqrt(1 - copula**2) * z_mu), entry["mulu0"])
    pairs = np.column_stack([delvto, mulu0])
    figures_of = results.nominal[0] + pairs @ results.jacobians[0].T
    return figures_of[:, None, :], pairs[:, None, :]


def test_gld_playback_passes_its_own_draw_and_catches_a_flipped_lambda3():
    # Fit 4,000 kit samples, because at 400 the fitted lambda3 of a normal sample spreads from 0.07 to 0.22
    # and a flip of the smaller ones moves the spread by less than the bound.
    results = synthetic(samples=4000)
    model = models.fit("gld", results)
    entry = model["pfet_01v8_hvt"]["0.42x0.15"]
    chosen = models.PlaybackPlan("gld", model, [0], None, [])
    figures_of, applied = lambda_played(results, entry)
    verdict = playback.verdict(models.items(chosen, results, figures_of, applied, LIMITS, READBACK))
    print(f"gld faithful: {verdict['summary']}")
    assert verdict["status"] == "pass"
    assert {item["name"].split("/", 3)[-1] for item in verdict["items"]} == {
        f"{parameter}/{statistic}" for parameter in ("delvto", "mulu0", "vt_lin")
        for statistic in playback.STATISTICS} | {"delvto-mulu0/spearman", "pairing/spearman"}

    figures_of, applied = lambda_played(results, entry, flip=True)
    items = models.items(chosen, results, figures_of, applied, LIMITS, READBACK)
    failed = {item["name"].split("/", 3)[-1] for item in items if item["status"] == "fail"}
    print(f"gld with lambda3 flipped fails {sorted(failed)}")
    assert {"delvto/q025", "mulu0/q025"} <= failed


def test_gld_vt_lin_target_follows_the_jacobian():
    results = synthetic()
    entry = models.fit("gld", results)["pfet_01v8_hvt"]["0.42x0.15"]
    gradient = results.jacobians[0][0]
    target = playback.SampleTarget(models.lambda_vt_lin(entry, gradient))
    delvto_mean, delvto_sigma = gld.mean_sigma(entry["delvto"])
    mulu0_mean, _ = gld.mean_sigma(entry["mulu0"])
    assert target.mean == pytest.approx(gradient @ [delvto_mean, mulu0_mean], abs=0.01 * abs(gradient[0]) * delvto_sigma)
    spread = np.std(results.reextracted[0] @ gradient, ddof=1)
    assert target.sigma == pytest.approx(spread, rel=0.05)
    print(f"VT_lin target sigma {target.sigma * 1000:.3f} mV against {spread * 1000:.3f} mV of the pairs")


def played(results, model_entry, method, scale=1.0):
    """Applied shifts and VT_lin of devices drawn exactly as the model says, the delvto spread scaled."""
    z_vt = results.normals[:, 0]
    z_mu = np.random.Generator(np.random.PCG64(5)).standard_normal(z_vt.size)
    if method == "gauss_vt":
        pairs = np.column_stack([scale * model_entry["sigma_delvto"] * z_vt, np.zeros(SAMPLES)])
    else:
        mean, covariance = np.array(model_entry["mean"]), np.array(model_entry["covariance"])
        s_d, s_u = np.sqrt(np.diag(covariance))
        rho = covariance[0, 1] / (s_d * s_u)
        pairs = np.column_stack([mean[0] + scale * s_d * z_vt,
                                 mean[1] + s_u * (rho * z_vt + np.sqrt(1 - rho ** 2) * z_mu)])
    figures_of = results.nominal[0] + pairs @ results.jacobians[0].T
    return figures_of[:, None, :], pairs[:, None, :]


@pytest.mark.parametrize("method", ["gauss_vt", "corr_gauss"])
def test_playback_passes_a_faithful_method_and_fails_a_doubled_spread(method):
    results = synthetic()
    model = models.fit(method, results)
    chosen = models.PlaybackPlan(method, model, [0], None, [])
    entry = model["pfet_01v8_hvt"]["0.42x0.15"]
    figures_of, applied = played(results, entry, method)
    verdict = playback.verdict(models.items(chosen, results, figures_of, applied, LIMITS, READBACK))
    print(f"{method} faithful: {verdict['summary']}")
    assert verdict["status"] == "pass"

    figures_of, applied = played(results, entry, method, scale=2.0)
    items = models.items(chosen, results, figures_of, applied, LIMITS, READBACK)
    failed = {item["name"].split("/", 3)[-1] for item in items if item["status"] == "fail"}
    print(f"{method} with twice the delvto spread fails {sorted(failed)}")
    assert {"delvto/std", "vt_lin/std"} <= failed


def test_read_back_shift_must_match_the_draw():
    entry = devices.Device("d1", "nfet_01v8", 0.42, 0.15, True, 2.8e-7)
    results = synthetic()
    results.plan = Plan([entry])
    deck = type("Deck", (), {"label": "devices/tt/gauss_vt/0001"})()
    chosen = models.PlaybackPlan("gauss_vt", {}, [0], np.array([[[0.01, 0.0]]]), [deck])
    values = {"vt_lin_d1": 0.7, "vt_sat_d1": 0.6, "ion_d1": 1e-4, "ioff_d1": 1e-12,
              "applied_d1_delvto": 0.01, "applied_d1_mulu0": 0.0}
    corner = type("Corner", (), {"vdd": 1.8})()
    results.plan.corner = corner
    results.plan.setup = type("Setup", (), {"vds_lin": 0.05})()
    figures_of, applied = models.played_back(chosen, results, {deck.label: values}, READBACK)
    assert applied[0, 0, 0] == 0.01
    for broken in ({"applied_d1_delvto": 0.01 + 2e-9}, {"applied_d1_mulu0": float("nan")}):
        with pytest.raises(RunError, match="nfet_01v8 0.42x0.15"):
            models.played_back(chosen, results, {deck.label: {**values, **broken}}, READBACK)
    print("a read-back shift 2e-9 V off, or missing, raises")


# the cell decks' shifts

def test_shift_check_refuses_a_transistor_off_its_draw():
    parsed = netlist.read(FIXTURE)
    count = len(threshold.instances(parsed))
    drawn = np.column_stack([np.linspace(-0.05, 0.05, count), np.zeros(count)])
    names = [instance.name for instance in threshold.instances(parsed)]
    shift.check(names, drawn.copy(), drawn, "dfrtp_1/tt/gauss_vt/001", READBACK)
    for row, column in ((0, 0), (count - 1, 1)):
        held = drawn.copy()
        held[row, column] += 2e-9
        with pytest.raises(RunError, match="holds a (delvto|mulu0) shift"):
            shift.check(names, held, drawn, "dfrtp_1/tt/gauss_vt/001", READBACK)
    with pytest.raises(RunError, match="read-back shifts for"):
        shift.check(names, drawn[:-1], drawn, "dfrtp_1/tt/gauss_vt/001", READBACK)
    print(f"{count} transistors: a shift 2e-9 off at the first or last, or one missing, raises")


def test_shift_block_needs_one_shift_a_transistor():
    parsed = netlist.read(FIXTURE)
    with pytest.raises(StudyError, match="shifts for 28 transistors"):
        shift.block(parsed, "gauss_vt", [(0.0, 0.0)])
    print("a shift list of the wrong length raises")


@dataclass
class Grid:
    index_1: tuple
    index_2: tuple


@dataclass
class Profile:
    method_points: tuple


@dataclass
class Study:
    profile: Profile


def test_method_points_are_kit_points_by_grid_index():
    grid = Grid((0.01, 0.02, 0.04, 0.08), (0.001, 0.003, 0.009, 0.027))
    points = [Point("f0_0", 0.01, 0.001), Point("g1_2", 0.02, 0.009), Point("f3_3", 0.08, 0.027)]
    study = Study(Profile(((1, 2), (3, 3))))
    chosen = characterise.method_points(study, grid, points)
    assert [point.name for point in chosen] == ["g1_2", "f3_3"]
    with pytest.raises(StudyError, match=r"method point \(2, 2\) is not one of the kit's sample points"):
        characterise.method_points(Study(Profile(((2, 2),))), grid, points)
    assert characterise.method_points(Study(Profile(())), grid, points) == points
    print("method points picked by grid index; one off the kit's points raises; none takes them all")


def test_kit_normals_refuse_a_nominal_off_the_kit_expression():
    parsed = netlist.read(FIXTURE)
    chosen = threshold.instances(parsed)
    geometries = sorted({(instance.device, instance.parameter("w"), instance.parameter("l")) for instance in chosen})
    sigmas = {}
    for index, geometry in enumerate(geometries, start=1):
        sigmas[f"kit_{index}_nominal"] = 0.01 * index
        sigmas[f"kit_{index}_sigma"] = 0.02
    nominal = [0.01 * (geometries.index((i.device, i.parameter("w"), i.parameter("l"))) + 1) for i in chosen]
    generator = np.random.Generator(np.random.PCG64(3))
    thresholds = np.vstack([nominal, nominal + 0.02 * generator.standard_normal((4, len(chosen)))])
    plan = type("Plan", (), {"netlist": parsed, "cell": type("Cell", (), {"name": "sky130_fd_sc_hd__dfrtp_1"})()})()
    normals = characterise.kit_normals(plan, thresholds, sigmas, 3)
    assert normals.shape == (3, len(chosen))
    assert np.allclose(normals, (thresholds[1:4] - thresholds[0]) / 0.02)

    # a nominal 2 uV off the kit's expression, and too few samples
    shifted = thresholds.copy()
    shifted[0, -1] += 2e-6
    with pytest.raises(StudyError, match="the kit's expression gives"):
        characterise.kit_normals(plan, shifted, sigmas, 3)
    assert characterise.kit_normals(plan, thresholds, sigmas, 4).shape == (4, len(chosen))
    with pytest.raises(StudyError, match="4 kit samples, the methods need 5"):
        characterise.kit_normals(plan, thresholds, sigmas, 5)
    print("normals of the cell's transistors from their definition; a nominal 2 uV off, or too few samples, raises")


@pytest.mark.parametrize("method", ["corr_gauss", "gld"])
def test_playback_of_a_held_mulu0_checks_the_held_value(method):
    # the kit varies this pfet_01v8_hvt in delvto alone, so its re-extracted mulu0 is 0 in every sample
    results = synthetic(samples=2000)
    results.reextracted[0][:, 1] = 0.0
    model = models.fit(method, results)
    chosen = models.PlaybackPlan(method, model, [0], None, [])
    entry = model["pfet_01v8_hvt"]["0.42x0.15"]
    z_vt = results.normals[:, 0]
    pairs = np.array([methods.shifts(method, model, [("pfet_01v8_hvt", 0.42, 0.15)], [z], [0.3])[0] for z in z_vt])
    figures_of = (results.nominal[0] + pairs @ results.jacobians[0].T)[:, None, :]
    items = models.items(chosen, results, figures_of, pairs[:, None, :], LIMITS, READBACK)
    names = {item["name"].split("/", 3)[-1] for item in items}
    assert {"mulu0/held", "delvto/std", "delvto/q025", "pairing/spearman"} <= names
    assert not any(name.startswith("delvto-mulu0") or name.startswith("mulu0/q") for name in names)
    assert all(item["status"] == "pass" for item in items), [item for item in items if item["status"] != "pass"]

    # one device holding a mobility shift fails the held item
    pairs[5, 1] = 2e-9
    items = models.items(chosen, results, figures_of, pairs[:, None, :], LIMITS, READBACK)
    failed = [item["name"] for item in items if item["status"] == "fail"]
    assert failed == [f"{method}/pfet_01v8_hvt/0.42x0.15/mulu0/held"]
    print(f"{method}: a held mulu0 is checked by its value; 2e-9 on one device fails {failed[0]}")


@pytest.mark.parametrize("method", ["gauss_vt", "corr_gauss", "gld"])
def test_playback_refuses_a_draw_off_its_kit_pairing(method):
    results = synthetic()
    model = models.fit(method, results)
    chosen = models.PlaybackPlan(method, model, [0], None, [])
    entry = model["pfet_01v8_hvt"]["0.42x0.15"]
    figures_of, applied = played(results, entry, method) if method != "gld" else lambda_played(results, entry)

    # draw every device from the negated threshold normal, which keeps every distribution statistic
    results.normals = -results.normals
    items = models.items(chosen, results, figures_of, applied, LIMITS, READBACK)
    failed = [item["name"].split("/", 3)[-1] for item in items if item["status"] == "fail"]
    print(f"{method} off its pairing fails {failed}")
    assert failed == ["pairing/spearman"]
