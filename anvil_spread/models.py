"""Method models and their playback"""

import math
from dataclasses import dataclass

import numpy as np

from . import devices as device_study
from . import methods, stats
from .arcs import shift
from .checks import playback
from .errors import RunError, StudyError
from .methods import corr_gauss, gauss_vt, gld, sensitivity

FIT = {"gauss_vt": gauss_vt, "corr_gauss": corr_gauss, "gld": gld, "sensitivity": sensitivity}
# draws of the generalized lambda model through the Jacobian that give its VT_lin target
VT_LIN_DRAWS = 200_000
VT_LIN_SEED = 5302
# the cell name that seeds the mobility normals of the played-back devices
PLAYBACK_CELL = "devices"


def threshold_slope(results, index):
    """dVT_lin/d(delvto) at nominal, from the device study's Jacobian."""
    return float(results.jacobians[index][device_study.FIGURES.index("vt_lin"), 0])


def fit(method, results):
    """A method's model of every device type and cell geometry from the kit's device samples.

    Gaussian VT draws delvto with the spread of VT_lin, scaled by the Jacobian so that VT_lin itself
    gets that spread (a pfet_01v8_hvt moves VT_lin by about 0.9 V a volt of delvto)."""
    if method not in FIT:
        raise StudyError(f"method {method} has no model fit yet")
    samples = {}
    for index in results.jacobians:
        device = results.plan.devices[index]
        if method == "gauss_vt":
            value = results.kit[:, index, 0] / abs(threshold_slope(results, index))
        else:
            value = results.reextracted[index]
        samples.setdefault(device.device, {})[device.key] = value
    return FIT[method].fit(samples)


@dataclass
class PlaybackPlan:
    method: str
    model: dict
    indices: list          # device study positions of the played-back devices
    shifts: np.ndarray     # (N, devices, 2) drawn (delvto, mulu0) shifts
    decks: list


def playback_plan(study, kit, method, model, results):
    """Device decks of one method, sample k paired with the device study's kit sample k."""
    plan = results.plan
    indices = sorted(results.jacobians)
    chosen = [plan.devices[index] for index in indices]
    transistors = [(device.device, device.w, device.l) for device in chosen]
    shifts = []
    decks = []
    for sample in range(1, results.normals.shape[0] + 1):
        mobility = methods.mobility_normals(study.seed, method, PLAYBACK_CELL, sample, len(chosen))
        drawn = methods.shifts(method, model, transistors, results.normals[sample - 1, indices], mobility)
        shifts.append(drawn)
        alters = [(device, delvto, mulu0) for device, (delvto, mulu0) in zip(chosen, drawn)]
        label = f"devices/{plan.corner.name}/{method}/{sample:04d}"
        decks.append(device_study.make_deck(kit, plan.corner, plan.setup, label, 1, 0, chosen, alters=alters,
                                            readback=True))
    return PlaybackPlan(method, model, indices, np.array(shifts), decks)


def played_back(playback_plan, results, measurements, tolerance):
    """Figures of merit (N, devices, 5) and read-back shifts (N, devices, 2) of the played-back devices."""
    plan = results.plan
    chosen = [plan.devices[index] for index in playback_plan.indices]
    figures = []
    applied = []
    for sample, deck in enumerate(playback_plan.decks):
        values = measurements[deck.label]
        figures.append(device_study.figures(chosen, values, plan.corner, plan.setup, deck.label))
        held = []
        for device in chosen:
            pair = [values.get(f"applied_{device.name}_{parameter}") for parameter in shift.PARAMETERS]
            if not all(isinstance(value, float) and math.isfinite(value) for value in pair):
                raise RunError(f"{deck.label}: {device.label} shift not read back ({pair!r})")
            held.append(pair)
        shift.check([device.label for device in chosen], np.array(held), playback_plan.shifts[sample], deck.label,
                    tolerance)
        applied.append(held)
    return np.array(figures), np.array(applied)


def _gaussian(mean, covariance):
    return [playback.GaussianTarget(float(mean[i]), math.sqrt(covariance[i, i])) for i in range(len(mean))]


def _rank_target(covariance, first, second):
    rho = covariance[first, second] / math.sqrt(covariance[first, first] * covariance[second, second])
    return playback.gaussian_spearman(float(np.clip(rho, -1.0, 1.0)))


def items(playback_plan, results, figures, applied, limits, tolerance):
    """Every playback statistic of one method: the drawn parameters that ngspice holds against the model, and
    the simulated VT_lin against the distribution the model gives it.

    VT_lin is the one figure the check takes, because it is linear in delvto. The other figures bend over the
    drawn range, and the spread of DIBL on a device varied by delvto alone is a few microvolts a volt, so a
    Gaussian carried through the nominal Jacobian is no target for them."""
    method, model = playback_plan.method, playback_plan.model
    vt_lin = device_study.FIGURES.index("vt_lin")
    found = []
    for position, index in enumerate(playback_plan.indices):
        device = results.plan.devices[index]
        entry = model[device.device][device.key]
        name = f"{method}/{device.device}/{device.key}"
        vt_lin_shift = figures[:, position, vt_lin] - results.nominal[index, vt_lin]

        # Rank each device's delvto against its kit sample's threshold normal, because every drawing method
        # makes delvto rise with that normal alone; a draw off its pairing falls far below a rank correlation of 1.
        found.append(playback.compare_spearman(applied[:, position, 0], results.normals[:, index], 1.0, limits,
                                               f"{name}/pairing"))
        if method == "gauss_vt":
            # delvto, and VT_lin with the kit's own spread
            found += playback.compare(applied[:, position, 0], playback.GaussianTarget(0.0, entry["sigma_delvto"]),
                                      limits, f"{name}/delvto")
            spread = float(np.std(results.kit[:, index, vt_lin], ddof=1))
            found += playback.compare(vt_lin_shift, playback.GaussianTarget(0.0, spread), limits, f"{name}/vt_lin")
            continue

        if method == "gld":
            found += _lambda_items(entry, applied[:, position, :], results.reextracted[index], vt_lin_shift,
                                   results.jacobians[index][vt_lin], limits, tolerance, name)
            continue

        # both parameters and their rank correlation, or delvto and the mulu0 the model holds
        mean = np.array(entry["mean"])
        covariance = np.array(entry["covariance"])
        if covariance[1, 1] == 0.0:
            found += playback.compare(applied[:, position, 0],
                                      playback.GaussianTarget(float(mean[0]), math.sqrt(covariance[0, 0])), limits,
                                      f"{name}/delvto")
            found.append(playback.compare_held(applied[:, position, 1], float(mean[1]), tolerance,
                                               f"{name}/mulu0"))
        else:
            for column, target in enumerate(_gaussian(mean, covariance)):
                parameter = ("delvto", "mulu0")[column]
                found += playback.compare(applied[:, position, column], target, limits, f"{name}/{parameter}")
            found.append(playback.compare_spearman(applied[:, position, 0], applied[:, position, 1],
                                                   _rank_target(covariance, 0, 1), limits, f"{name}/delvto-mulu0"))

        # VT_lin against the Gaussian the model gives it through the Jacobian
        gradient = results.jacobians[index][vt_lin]
        target = playback.GaussianTarget(float(gradient @ mean), math.sqrt(float(gradient @ covariance @ gradient)))
        found += playback.compare(vt_lin_shift, target, limits, f"{name}/vt_lin")
    return found


@dataclass(frozen=True)
class LambdaTarget:
    """One parameter's generalized lambda fit: the mean and sigma of its moments in beta functions, and the
    quantiles of the re-extracted kit samples it was fitted to.

    The fit's own quantile function draws the devices, so it cannot also be their target: a fault in it would
    move both alike. The kit samples are paired with the played-back devices through the threshold normals."""

    lambdas: tuple
    fitted: np.ndarray

    @property
    def mean(self):
        return gld.mean_sigma(self.lambdas)[0]

    @property
    def sigma(self):
        return gld.mean_sigma(self.lambdas)[1]

    def quantile(self, p):
        return stats.harrell_davis(self.fitted, p)


def lambda_vt_lin(entry, gradient, draws=VT_LIN_DRAWS, seed=VT_LIN_SEED):
    """VT_lin shifts that the model gives through the Jacobian row, from a large draw of its copula."""
    generator = np.random.Generator(np.random.PCG64(seed))
    z_vt, z_mu = generator.standard_normal((2, draws))
    delvto, mulu0 = gld.draws(entry, z_vt, z_mu)
    return gradient[0] * delvto + gradient[1] * mulu0


def _lambda_items(entry, applied, fitted, vt_lin_shift, gradient, limits, tolerance, name):
    found = playback.compare(applied[:, 0], LambdaTarget(tuple(entry["delvto"]), fitted[:, 0]), limits,
                             f"{name}/delvto")

    # mulu0 held, or against its fit with the rank correlation of the Gaussian copula
    held = gld.held(entry)
    if held is not None:
        found.append(playback.compare_held(applied[:, 1], held, tolerance, f"{name}/mulu0"))
    else:
        found += playback.compare(applied[:, 1], LambdaTarget(tuple(entry["mulu0"]), fitted[:, 1]), limits,
                                  f"{name}/mulu0")
        found.append(playback.compare_spearman(applied[:, 0], applied[:, 1],
                                               playback.gaussian_spearman(float(entry["copula"])), limits,
                                               f"{name}/delvto-mulu0"))

    # VT_lin against the model's own draw through the Jacobian
    found += playback.compare(vt_lin_shift, playback.SampleTarget(lambda_vt_lin(entry, gradient)), limits,
                              f"{name}/vt_lin")
    return found


def round_trip(playback_plan, results, figures):
    """Re-extracted (delvto, mulu0) spreads of the played-back devices beside the kit's own, a reported figure of
    the re-extraction's error on devices whose shifts are known."""
    from . import reextract

    rows = []
    for position, index in enumerate(playback_plan.indices):
        device = results.plan.devices[index]
        pairs = reextract.solve(figures[:, position, :], results.nominal[index], results.jacobians[index],
                                results.spreads[index], reextract.varied(device.device))
        rows.append({"device": device.device, "geometry": device.key,
                     "kit_std": np.std(results.reextracted[index], axis=0, ddof=1).tolist(),
                     "played_std": np.std(pairs, axis=0, ddof=1).tolist()})
    return rows
