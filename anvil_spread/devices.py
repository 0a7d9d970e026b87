"""Device study"""

import csv
import json
import math
from dataclasses import dataclass, field

import numpy as np

from . import methods, reextract, stolk
from .decks import render
from .errors import RunError, StudyError
from .frame import section_lines
from .kit import MISMATCH_PARAMETER, Kit, mismatch
from .runner import Deck, cached, run

FIGURES = ("vt_lin", "vt_sat", "ion", "log_ioff", "dibl")
MEASURED = ("vt_lin", "vt_sat", "ion", "ioff")
SETUP_KEYS = ("length", "vds_lin", "step", "current", "delvto_step", "mulu0_step")
# a printed nominal threshold and the kit's expression at no draw must agree to this, in V
NOMINAL_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Device:
    """One device of the study deck: a device type at one geometry (um)."""

    name: str
    device: str
    w: float
    l: float
    cell: bool          # a geometry the cells use
    current: float      # drain current of the threshold criterion, in A
    card: str = ""      # the model card that carries vth0, for a card-parameter device

    @property
    def pmos(self):
        return self.device.startswith("p")

    @property
    def inner(self):
        return f"m.x{self.name}.msky130_fd_pr__{self.device}"

    @property
    def key(self):
        return methods.geometry_key(self.w, self.l)

    @property
    def log_current(self):
        return f"{math.log10(self.current):.9f}"

    @property
    def label(self):
        return f"{self.device} {self.key}"


@dataclass(frozen=True)
class Setup:
    geometries: dict    # device -> {"cells": (W, ...), "stolk_w": (W, ...), "stolk_l": (L, ...)}
    length: float       # um, the cells' length
    vds_lin: float      # V
    step: float         # V, gate sweep step
    current: float      # A per square, the constant-current criterion
    delvto_step: float  # V, central-difference step
    mulu0_step: float   # central-difference step of the mobility multiplier


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{where} = {value!r} must be a positive number")
    return float(value)


def setup(record):
    """The [devices] table of study.toml."""
    if not isinstance(record, dict) or not record:
        raise StudyError("study.toml has no [devices] table")
    values = {}
    for key in SETUP_KEYS:
        if key not in record:
            raise StudyError(f"study.toml [devices] lacks {key}")
        values[key] = _positive(f"devices.{key}", record[key])
    geometries = {}
    for device in MISMATCH_PARAMETER:
        entry = record.get(device)
        if not isinstance(entry, dict):
            raise StudyError(f"study.toml [devices] lacks the geometries of {device}")
        try:
            geometries[device] = {name: tuple(_positive(f"devices.{device}.{name}", value) for value in entry[name])
                                  for name in ("cells", "stolk_w", "stolk_l")}
        except KeyError as missing:
            raise StudyError(f"study.toml [devices] {device} lacks {missing}") from None
        except TypeError:
            raise StudyError(f"study.toml [devices] {device}: cells, stolk_w and stolk_l must be lists") from None
        if not geometries[device]["cells"]:
            raise StudyError(f"study.toml [devices] {device} names no geometry of the cells")
        if bool(geometries[device]["stolk_w"]) != bool(geometries[device]["stolk_l"]):
            raise StudyError(f"study.toml [devices] {device}: a Stolk sweep needs both widths and lengths")
    unknown = [name for name in record if name not in SETUP_KEYS and name not in MISMATCH_PARAMETER]
    if unknown:
        raise StudyError(f"study.toml [devices] holds unknown entries {', '.join(unknown)}")
    return Setup(geometries=geometries, **values)


def device_list(chosen, mismatches):
    """Every geometry of every device type once: the cells' geometries first, then the Stolk sweep."""
    devices = []
    for device, entry in chosen.geometries.items():
        seen = []
        for w in entry["cells"]:
            seen.append((w, chosen.length, True))
        for w in entry["stolk_w"]:
            for l in entry["stolk_l"]:
                if not any(math.isclose(w, old_w) and math.isclose(l, old_l) for old_w, old_l, _ in seen):
                    seen.append((w, l, False))
        for w, l, cell in seen:
            name = f"d{len(devices) + 1}"
            card = ""
            if mismatches[device].bins:
                card = f"x{name}:{mismatches[device].card(w, l).name}"
            devices.append(Device(name, device, w, l, cell, chosen.current * w / l, card))
    return devices


def check_geometries(chosen, netlists):
    """Refuse a transistor of a cell whose geometry the device study leaves out."""
    for netlist in netlists:
        for instance in netlist.instances:
            if instance.device not in MISMATCH_PARAMETER:
                raise StudyError(f"{netlist.name} {instance.name}: device type {instance.device} is not studied")
            w, l = instance.parameter("w"), instance.parameter("l")
            entry = chosen.geometries[instance.device]
            if not (math.isclose(l, chosen.length) and any(math.isclose(w, value) for value in entry["cells"])):
                raise StudyError(f"{netlist.name} {instance.name}: {instance.device} W {w:g} by L {l:g} um is not "
                                 f"among the device study's cell geometries")


def make_deck(kit, corner, chosen, label, seed, mc, devices, draws=False, alters=(), readback=False):
    """One device deck: every device at its own drain source, a sweep at each drain bias, then Ion and Ioff."""
    text = render("devices.sp.j2", title=f"device study {label}", label=label, corner=corner,
                  model_hash=kit.model_hash(corner), section=section_lines(kit, corner, mc), seed=seed,
                  vds_lin=chosen.vds_lin, step=chosen.step, devices=devices, draws=draws, readback=readback,
                  alters=[(device, f"{delvto:.9e}", f"{mulu0:.9e}") for device, delvto, mulu0 in alters])
    names = [f"threshold_{device.name}" for device in devices] if draws else []
    if readback:
        names += [f"applied_{device.name}_{parameter}" for device, _, _ in alters for parameter in ("delvto", "mulu0")]
    names += [measured(device, figure) for device in devices for figure in MEASURED]
    return Deck(label, text, names + ["transients"])


def measured(device, figure):
    """The name ngspice prints a measured figure under."""
    return f"{figure}_{device.name}"


def figures(devices, measurements, corner, chosen, label="device deck"):
    """The five figures of merit of every device, an array (devices, 5)."""
    rows = []
    for device in devices:
        values = {}
        for figure in MEASURED:
            value = measurements.get(measured(device, figure))
            if not isinstance(value, float) or not math.isfinite(value):
                raise RunError(f"{label}: {device.label} has no {figure} ({value!r})")
            values[figure] = value
        if values["ioff"] <= 0 or values["ion"] <= 0:
            raise RunError(f"{label}: {device.label} drain current has the wrong sign "
                           f"(Ion {values['ion']:.3e} A, Ioff {values['ioff']:.3e} A)")
        dibl = (values["vt_lin"] - values["vt_sat"]) / (corner.vdd - chosen.vds_lin) * 1000.0
        rows.append([values["vt_lin"], values["vt_sat"], values["ion"], math.log10(values["ioff"]), dibl])
    return np.array(rows)


def printed(devices, measurements, label="device deck"):
    values = []
    for device in devices:
        value = measurements.get(f"threshold_{device.name}")
        if not isinstance(value, float) or not math.isfinite(value):
            raise RunError(f"{label}: {device.label} threshold draw missing ({value!r})")
        values.append(value)
    return np.array(values)


def kit_sigma_deck(kit, corner, mismatches, geometries, label):
    """A deck that evaluates the kit's own mismatch expression of each (device, W, L) at no draw and at
    one unit draw, giving the nominal value and the kit's sigma."""
    entries = []
    for device, w, l in geometries:
        entry = mismatches[device]
        entries.append({"device": device, "parameter": entry.parameter, "w": f"{w:g}", "l": f"{l:g}",
                        "nominal": entry.text(w, l, 0), "drawn": entry.text(w, l, 1)})
    text = render("kit_sigma.sp.j2", title=f"kit mismatch {label}", corner=corner,
                  model_hash=kit.model_hash(corner), section=section_lines(kit, corner, 1), entries=entries)
    names = [f"kit_{index}_{what}" for index in range(1, len(entries) + 1) for what in ("nominal", "sigma")]
    return Deck(label, text, names + ["transients"])


def check_nominal(names, expected, printed_values, what):
    """Refuse a printed nominal threshold that the kit's expression at no draw does not give, so that the
    sigma read from the same expression belongs to it."""
    for name, value, draw in zip(names, expected, printed_values):
        if abs(value - draw) > NOMINAL_TOLERANCE:
            raise StudyError(f"{name}: the kit's expression gives {value:.6g} V with no draw, {what} printed "
                             f"{draw:.6g} V")


def kit_sigmas(geometries, measurements):
    """(nominal, sigma) of each geometry's threshold parameter, in V."""
    found = {}
    for index, geometry in enumerate(geometries, start=1):
        nominal = measurements[f"kit_{index}_nominal"]
        sigma = measurements[f"kit_{index}_sigma"]
        if not sigma > 0:
            raise StudyError(f"the kit's threshold sigma of {geometry[0]} {geometry[1]:g}x{geometry[2]:g} is "
                             f"{sigma!r}, not positive")
        found[geometry] = (nominal, sigma)
    return found


@dataclass
class DevicePlan:
    corner: object
    setup: Setup
    devices: list
    samples: int
    sigma_deck: Deck = None
    nominal: Deck = None
    jacobian: dict = field(default_factory=dict)   # (parameter, sign) -> Deck
    kit: list = field(default_factory=list)         # Deck of kit samples 1..N

    @property
    def decks(self):
        return [self.sigma_deck, self.nominal, *self.jacobian.values(), *self.kit]


def plan(study, kit, corner):
    chosen = setup(study.devices)
    mismatches = {device: mismatch(kit, corner, device) for device in MISMATCH_PARAMETER}
    devices = device_list(chosen, mismatches)
    prefix = f"devices/{corner.name}"
    result = DevicePlan(corner, chosen, devices, study.profile.device_samples)
    result.sigma_deck = kit_sigma_deck(kit, corner, mismatches, [(d.device, d.w, d.l) for d in devices],
                                       f"{prefix}/kit_sigma")
    result.nominal = make_deck(kit, corner, chosen, f"{prefix}/nominal", 1, 0, devices, draws=True)

    # perturb every device at once, each in its own instance
    for parameter, step in (("delvto", chosen.delvto_step), ("mulu0", chosen.mulu0_step)):
        for sign, name in ((1, "plus"), (-1, "minus")):
            shift = sign * step
            alters = [(device, shift if parameter == "delvto" else 0.0, shift if parameter == "mulu0" else 0.0)
                      for device in devices]
            result.jacobian[(parameter, name)] = make_deck(kit, corner, chosen, f"{prefix}/jacobian/{parameter}_{name}",
                                                           1, 0, devices, alters=alters)
    result.kit = [make_deck(kit, corner, chosen, f"{prefix}/kit_mc/{sample:04d}", sample, 1, devices, draws=True)
                  for sample in range(1, result.samples + 1)]
    return result


@dataclass
class DeviceResults:
    plan: DevicePlan
    nominal: np.ndarray        # (G, 5)
    kit: np.ndarray            # (N, G, 5)
    drawn: np.ndarray          # (N, G) printed delvto or vth0
    nominal_draw: np.ndarray   # (G,)
    sigma: np.ndarray          # (G,) the kit's sigma of the threshold parameter
    normals: np.ndarray        # (N, G)
    jacobians: dict            # device index -> (5, 2)
    spreads: dict              # device index -> (5,)
    reextracted: dict          # device index -> (N, 2) of (delvto, mulu0) shifts
    stolk: dict                # device type -> fit


def gather(device_plan, measurements):
    """Figures of merit, pairing normals, re-extracted pairs and Stolk fits of one device study run."""
    devices = device_plan.devices
    corner, chosen = device_plan.corner, device_plan.setup
    sigmas = kit_sigmas([(d.device, d.w, d.l) for d in devices], measurements[device_plan.sigma_deck.label])
    nominal_draw = printed(devices, measurements[device_plan.nominal.label], device_plan.nominal.label)

    check_nominal([device.label for device in devices], [sigmas[(d.device, d.w, d.l)][0] for d in devices],
                  nominal_draw, "the nominal deck")
    sigma = np.array([sigmas[(d.device, d.w, d.l)][1] for d in devices])

    nominal = figures(devices, measurements[device_plan.nominal.label], corner, chosen, device_plan.nominal.label)
    kit_rows = []
    drawn = []
    for deck in device_plan.kit:
        kit_rows.append(figures(devices, measurements[deck.label], corner, chosen, deck.label))
        drawn.append(printed(devices, measurements[deck.label], deck.label))
    kit_rows, drawn = np.array(kit_rows), np.array(drawn)
    normals = methods.normals(drawn, nominal_draw, sigma, [device.device for device in devices])

    # re-extract (delvto, mulu0) of every kit sample at the cells' geometries
    perturbed = {key: figures(devices, measurements[deck.label], corner, chosen, deck.label)
                 for key, deck in device_plan.jacobian.items()}
    steps = (chosen.delvto_step, chosen.mulu0_step)
    jacobians, spreads, pairs = {}, {}, {}
    for index, device in enumerate(devices):
        if not device.cell:
            continue
        plus = np.array([perturbed[(parameter, "plus")][index] for parameter in reextract.PARAMETERS])
        minus = np.array([perturbed[(parameter, "minus")][index] for parameter in reextract.PARAMETERS])
        try:
            jacobians[index] = reextract.jacobian(plus, minus, steps)
            spreads[index] = reextract.spreads(kit_rows[:, index, :])
            pairs[index] = reextract.solve(kit_rows[:, index, :], nominal[index], jacobians[index], spreads[index],
                                           reextract.varied(device.device))
        except StudyError as error:
            raise StudyError(f"{device.label}: {error}") from None

    # Stolk's relation over every geometry of each device type
    fits = {}
    for device_type in MISMATCH_PARAMETER:
        chosen_indices = [index for index, device in enumerate(devices) if device.device == device_type]
        geometries = [(devices[index].w, devices[index].l) for index in chosen_indices]
        try:
            fits[device_type] = stolk.fit(geometries, kit_rows[:, chosen_indices, 0])
        except StudyError as error:
            raise StudyError(f"Stolk fit of {device_type}: {error}") from None
    return DeviceResults(device_plan, nominal, kit_rows, drawn, nominal_draw, sigma, normals, jacobians, spreads,
                         pairs, fits)


def write(area, results):
    """fom.csv, draws.csv, reextracted.csv, jacobian.json and stolk.json of one device study run."""
    area.mkdir(parents=True, exist_ok=True)
    devices = results.plan.devices
    with open(area / "fom.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["set", "sample", "device", "w", "l", *FIGURES])
        writer.writerows([["nominal", 0, d.device, f"{d.w:g}", f"{d.l:g}", *(f"{v:.9g}" for v in results.nominal[i])]
                          for i, d in enumerate(devices)])
        for sample, rows in enumerate(results.kit, start=1):
            writer.writerows([["kit_mc", sample, d.device, f"{d.w:g}", f"{d.l:g}", *(f"{v:.9g}" for v in rows[i])]
                              for i, d in enumerate(devices)])
    with open(area / "draws.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "device", "w", "l", "parameter", "drawn", "nominal", "sigma", "normal"])
        for sample in range(results.drawn.shape[0]):
            writer.writerows([[sample + 1, d.device, f"{d.w:g}", f"{d.l:g}", MISMATCH_PARAMETER[d.device],
                               f"{results.drawn[sample, i]:.9g}", f"{results.nominal_draw[i]:.9g}",
                               f"{results.sigma[i]:.9g}", f"{results.normals[sample, i]:.6f}"]
                              for i, d in enumerate(devices)])
    with open(area / "reextracted.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "device", "w", "l", *reextract.PARAMETERS])
        for index, pairs in results.reextracted.items():
            d = devices[index]
            writer.writerows([[sample + 1, d.device, f"{d.w:g}", f"{d.l:g}", f"{pair[0]:.9g}", f"{pair[1]:.9g}"]
                              for sample, pair in enumerate(pairs)])
    jacobian = {devices[index].label: {"jacobian": results.jacobians[index].tolist(),
                                       "spreads": results.spreads[index].tolist(),
                                       "nominal": results.nominal[index].tolist()}
                for index in results.jacobians}
    (area / "jacobian.json").write_text(json.dumps({"figures": FIGURES, "parameters": reextract.PARAMETERS,
                                                    "devices": jacobian}, indent=1) + "\n")
    (area / "stolk.json").write_text(json.dumps(results.stolk, indent=1) + "\n")


def run_study(study, jobs=None, tally=None, kit=None):
    """Run the device study of every corner of the profile, write its files, and return its results."""
    kit = kit or Kit(study.kit)
    found = []
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        device_plan = plan(study, kit, corner)
        measurements = run(device_plan.decks, study.build, jobs=jobs, tally=tally, part="device study")
        results = gather(device_plan, measurements)
        write(study.area("devices") / corner.name, results)
        found.append(results)
    return found


def cached_study(study, kit=None):
    """The device study's results from the cache; a deck not yet run is an error."""

    kit = kit or Kit(study.kit)
    found = []
    for corner_name in study.profile.corners:
        device_plan = plan(study, kit, study.corners[corner_name])
        found.append(gather(device_plan, cached(study, device_plan.decks, step="devices")))
    return found
