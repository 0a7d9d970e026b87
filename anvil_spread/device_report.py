"""Report sections of the device study and the generated methods"""

import numpy as np

from . import devices as device_study
from . import figures, methods, models, stats, stolk
from .runner import cached
from .kit import Kit, MISMATCH_PARAMETER

# Spearman differences smaller than this are not called a loss, even when their interval excludes zero
LOSS_THRESHOLD = 0.05


def _pair_label(first, second):
    return f"{first}-{second}"


def _sets(results, played, index, position):
    """Figures of merit by source at one device: the kit's, then each method's played-back devices."""
    found = {"kit_mc": {figure: results.kit[:, index, column] for column, figure in enumerate(device_study.FIGURES)}}
    for method, figures_of in played.items():
        found[method] = {figure: figures_of[:, position, column]
                         for column, figure in enumerate(device_study.FIGURES)}
    return found


def _correlations(sets):
    return {source: {_pair_label(first, second): stats.spearman(values[first], values[second])
                     for first, second in figures.PAIRS} for source, values in sets.items()}


def played_back(study, results):
    """Each generated method's played-back figures of merit, from the cache, with its playback plan."""
    kit = Kit(study.kit)
    found = {}
    plans = {}
    for method in study.drawn:
        model = methods.read_model(study.area("models") / results.plan.corner.name / f"{method}.json", method)
        chosen = models.playback_plan(study, kit, method, model, results)
        figures_of, applied = models.played_back(chosen, results, cached(study, chosen.decks, step="check"),
                                                 study.playback["readback"])
        found[method] = figures_of
        plans[method] = (chosen, applied)
    return found, plans


def device_lines(study, folder):
    lines = []
    for results in device_study.cached_study(study):
        lines += _device_lines(study, folder, results)
    return lines


def _device_lines(study, folder, results):
    plan = results.plan
    corner = plan.corner
    devices = plan.devices
    count = results.kit.shape[0]
    cell_indices = sorted(results.jacobians)
    lines = ["## Device study", "",
             f"Each device type is simulated alone at every geometry the cells use and at the Stolk sweep, in "
             f"{count} kit Monte Carlo samples at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), one deck a "
             f"sample holding every geometry. VT_lin and VT_sat are the gate voltages at which the drain current "
             f"reaches {plan.setup.current:g} A times W/L at VDS {plan.setup.vds_lin:g} V and {corner.vdd:g} V. "
             f"Ion is taken at VGS = VDS = {corner.vdd:g} V, Ioff at VGS = 0, and DIBL is "
             f"(VT_lin - VT_sat) / {corner.vdd - plan.setup.vds_lin:g} V. PMOS voltages are mirrored and "
             f"magnitudes reported. The figures of every sample are in "
             f"{study.area('devices').relative_to(study.root)}/{corner.name}/fom.csv.", ""]
    rows = []
    for index in cell_indices:
        device = devices[index]
        kit = results.kit[:, index, :]
        rows.append((device.device, device.key, f"{results.nominal[index, 0]:.4f}",
                     f"{np.std(kit[:, 0], ddof=1) * 1000:.2f}", f"{np.std(kit[:, 1], ddof=1) * 1000:.2f}",
                     f"{results.nominal[index, 2] * 1e6:.1f}", f"{np.std(kit[:, 2], ddof=1) / results.nominal[index, 2] * 100:.2f}",
                     f"{results.nominal[index, 3]:.3f}", f"{np.std(kit[:, 3], ddof=1):.3f}",
                     f"{results.nominal[index, 4]:.1f}", f"{np.std(kit[:, 4], ddof=1):.2f}"))
    lines += figures.markdown_table(
        ["Device", "W x L (um)", "VT_lin (V)", "sigma VT_lin (mV)", "sigma VT_sat (mV)", "Ion (uA)",
         "sigma Ion (%)", "log10 Ioff", "sigma log10 Ioff", "DIBL (mV/V)", "sigma DIBL (mV/V)"], rows) + [""]

    # pairing normals
    lines += ["### Pairing normals", "",
              "Each device's standard normal is its printed threshold draw (delvto, or vth0 on special_nfet_01v8) "
              "less the nominal, over the kit's own sigma for that geometry, which ngspice evaluates from the "
              "kit's mismatch expression. The table gives them over every sample and geometry of each type.", ""]
    rows = []
    for device_type, parameter in MISMATCH_PARAMETER.items():
        chosen = [index for index, device in enumerate(devices) if device.device == device_type]
        values = results.normals[:, chosen].ravel()
        rows.append((device_type, parameter, str(len(chosen)), str(values.size), f"{np.mean(values):+.3f}",
                     f"{np.std(values, ddof=1):.3f}"))
    lines += figures.markdown_table(["Device", "Parameter", "Geometries", "Normals", "Mean", "Standard deviation"],
                                    rows) + [""]

    # Stolk's constant
    lines += ["## Stolk's constant", "",
              "sigma(VT_lin) = c2 / (sqrt(2) sqrt(W L)) is fitted for each device type by weighted least squares "
              "through the origin, each geometry weighted by the inverse variance of its sigma, with a 95% "
              "bootstrap interval over the samples (2000 resamples, fixed seed).", ""]
    rows = []
    for device_type, entry in results.stolk.items():
        low, high = entry["interval_mV_um"]
        worst = stolk.largest_departure(entry)
        rows.append((device_type, str(len(entry["geometries"])), f"{entry['c2_mV_um']:.2f}", f"{low:.2f} to {high:.2f}",
                     f"{worst['w']:g} x {worst['l']:g}", f"{worst['sigma_mV']:.2f}", f"{worst['fitted_mV']:.2f}",
                     f"{worst['ratio']:.2f}"))
    lines += figures.markdown_table(["Device", "Geometries", "c2 (mV um)", "95% interval", "Largest departure (um)",
                                     "sigma (mV)", "fitted (mV)", "ratio"], rows) + [""]
    path = figures.stolk_plot(folder / f"stolk.{corner.name}.png", results.stolk)
    lines += [f"![Stolk plot]({path.name})", ""]
    rows = [(device_type, f"{entry['w']:g} x {entry['l']:g}", f"{entry['sigma_mV']:.2f}", f"{entry['fitted_mV']:.2f}",
             f"{entry['residual_mV']:+.2f}", f"{entry['ratio']:.2f}")
            for device_type, fit in results.stolk.items() for entry in fit["geometries"]]
    lines += figures.markdown_table(["Device", "W x L (um)", "sigma VT_lin (mV)", "c2 x (mV)", "Residual (mV)",
                                     "Ratio"], rows) + [""]
    lines += departure_lines(results) + [""]

    # correlation scatters
    played, plans = played_back(study, results)
    lines += ["## Figure-of-merit correlations", "",
              "The kit's device samples and each generated method's played-back devices (simulated in ngspice "
              "with the method's drawn delvto and mulu0, sample k paired with kit sample k) at the smallest "
              "geometry of each device type in the cells. rho_s is Spearman's rank correlation.", ""]
    positions = {index: position for position, index in enumerate(cell_indices)}
    for device_type in MISMATCH_PARAMETER:
        index = min((index for index in cell_indices if devices[index].device == device_type),
                    key=lambda index: devices[index].w * devices[index].l)
        sets = _sets(results, played, index, positions[index])
        path = figures.scatter(folder / f"scatter.{device_type}.{corner.name}.png",
                               f"{devices[index].label}, {count} samples", sets, _correlations(sets))
        lines += [f"![{devices[index].label}]({path.name})", ""]
    rows = []
    for index in cell_indices:
        sets = _sets(results, played, index, positions[index])
        correlations = _correlations(sets)
        for first, second in figures.PAIRS:
            label = _pair_label(first, second)
            rows.append((devices[index].device, devices[index].key, label,
                         *(f"{correlations[source][label]:+.3f}" for source in sets)))
    lines += figures.markdown_table(["Device", "W x L (um)", "Pair", "kit_mc", *played], rows) + [""]

    # where Gaussian VT loses correlation
    if "gauss_vt" in played:
        lines += loss_lines(results, played, cell_indices, positions)
    lines += round_trip_lines(results, played, plans)
    return lines


def round_trip_lines(results, played, plans):
    """Spreads of the kit's re-extracted pairs beside those of each method's applied and re-extracted shifts."""
    lines = ["## Re-extraction round trip", "",
             "Each method's played-back devices are re-extracted through the same Jacobian as the kit's samples, "
             "in the parameters the kit varies on each device type (delvto alone on nfet_01v8 and pfet_01v8_hvt, "
             "both on special_nfet_01v8). Standard deviations, delvto in mV and mulu0 in percent.", ""]
    rows = []
    for method, (chosen, applied) in plans.items():
        for position, entry in enumerate(models.round_trip(chosen, results, played[method])):
            rows.append((method, entry["device"], entry["geometry"],
                         f"{entry['kit_std'][0] * 1000:.2f}", f"{np.std(applied[:, position, 0], ddof=1) * 1000:.2f}",
                         f"{entry['played_std'][0] * 1000:.2f}", f"{entry['kit_std'][1] * 100:.3f}",
                         f"{np.std(applied[:, position, 1], ddof=1) * 100:.3f}", f"{entry['played_std'][1] * 100:.3f}"))
    lines += figures.markdown_table(["Method", "Device", "W x L (um)", "kit delvto", "applied delvto",
                                     "re-extracted delvto", "kit mulu0", "applied mulu0", "re-extracted mulu0"],
                                    rows) + [""]
    return lines


def departure_lines(results):
    """A statement of where the kit departs from Stolk's relation, from the fit's own residuals."""
    lines = []
    for device_type, fit in results.stolk.items():
        entries = fit["geometries"]
        if len(entries) < 2:
            lines.append(f"- {device_type}: one geometry only, so c2 is that geometry's sigma over its x and "
                         f"the relation is not tested.")
            continue
        above = [entry for entry in entries if entry["ratio"] > 1.0]
        worst = stolk.largest_departure(fit)
        lines.append(f"- {device_type}: {len(above)} of {len(entries)} geometries lie above the line. The largest "
                     f"departure is W {worst['w']:g} by L {worst['l']:g} um at {worst['ratio']:.2f} times the "
                     f"fitted sigma ({worst['sigma_mV']:.1f} mV against {worst['fitted_mV']:.1f} mV).")
    return lines


def loss_lines(results, played, cell_indices, positions):
    """The change in Spearman correlation from the kit to each method per figure pair, with bootstrap intervals."""
    devices = results.plan.devices
    lines = ["## Where Gaussian VT loses correlation", "",
             "The change is the method's Spearman correlation less the kit's, on paired samples, with its 95% "
             "bootstrap interval (2000 resamples of the sample rows, fixed seed). A change whose interval "
             f"excludes zero and whose size is at least {LOSS_THRESHOLD:g} is called a loss.", ""]
    rows = []
    losses = []
    for index in cell_indices:
        sets = _sets(results, played, index, positions[index])
        for first, second in figures.PAIRS:
            for method in played:
                reference = (sets["kit_mc"][first], sets["kit_mc"][second])
                difference, low, high = stats.spearman_difference_interval(
                    reference, (sets[method][first], sets[method][second]))
                rows.append((devices[index].device, devices[index].key, _pair_label(first, second), method,
                             f"{stats.spearman(*reference):+.3f}", f"{difference:+.3f}", f"{low:+.3f} to {high:+.3f}"))
                if method == "gauss_vt" and not low <= 0.0 <= high and abs(difference) >= LOSS_THRESHOLD:
                    losses.append((abs(difference), devices[index].label, _pair_label(first, second), difference,
                                   low, high))
    if losses:
        losses.sort(reverse=True)
        lines.append(f"Gaussian VT loses correlation on {len(losses)} device and pair entries:")
        lines += [f"- {label}, {pair}: {difference:+.3f} ({low:+.3f} to {high:+.3f})"
                  for _, label, pair, difference, low, high in losses]
    else:
        lines.append("Gaussian VT loses no correlation by this measure.")
    lines.append("")
    lines += figures.markdown_table(["Device", "W x L (um)", "Pair", "Method", "kit_mc rho_s", "Change",
                                     "95% interval"], rows) + [""]
    return lines
