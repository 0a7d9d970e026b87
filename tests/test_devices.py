"""Device study decks, figures of merit, the kit's sigma and pairing, in ngspice"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from anvil_spread import config, devices, methods, netlist, runner
from anvil_spread.frame import section_lines
from anvil_spread.errors import KitError, RunError, StudyError
from anvil_spread.kit import MISMATCH_PARAMETER, Kit, mismatch
from anvil_spread.runner import Deck

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
JOBS = 4
COUNT = 200   # instances of one geometry in the spread deck
# the kit's nfet_01v8 mismatch coefficient (sw_mm_vth0 in models_global.spice) and its geometry factors
NFET_MM_VTH0 = 3.356e-3


@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci")


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


@pytest.fixture(scope="module")
def corner(study):
    return study.corners["tt"]


@pytest.fixture(scope="module")
def mismatches(kit, corner):
    return {device: mismatch(kit, corner, device) for device in MISMATCH_PARAMETER}


@pytest.fixture(scope="module")
def chosen(study):
    return devices.setup(study.devices)


def device(name, device_type, w, l, chosen, mismatches, cell=True):
    card = f"x{name}:{mismatches[device_type].card(w, l).name}" if mismatches[device_type].bins else ""
    return devices.Device(name, device_type, w, l, cell, chosen.current * w / l, card)


# the kit's mismatch expressions

def test_kit_sigma_of_nfet_matches_hand_calculation(kit, corner, mismatches, tmp_path):
    geometries = [("nfet_01v8", 0.42, 0.15), ("pfet_01v8_hvt", 0.42, 0.15), ("special_nfet_01v8", 0.36, 0.15)]
    deck = devices.kit_sigma_deck(kit, corner, mismatches, geometries, "test/kit_sigma")
    found = devices.kit_sigmas(geometries, runner.run([deck], tmp_path, jobs=1)[deck.label])

    # nfet_01v8 scales its delvto draw by extra 1/L, 1/W and 1/(WL) factors
    w, l = 0.42, 0.15
    factors = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    expected = NFET_MM_VTH0 / math.sqrt(w * l) * factors
    sigma = found[geometries[0]][1]
    print(f"nfet_01v8 0.42x0.15 delvto sigma {sigma * 1000:.3f} mV, from the kit's formula {expected * 1000:.3f} mV")
    assert sigma == pytest.approx(expected, rel=1e-6)

    # special_nfet_01v8 draws vth0 with sigma vth0_slope / sqrt(WL), and its nominal is the bin's vth0
    special_sigma, special_nominal = found[geometries[2]][1], found[geometries[2]][0]
    print(f"special_nfet_01v8 0.36x0.15 vth0 sigma {special_sigma * 1000:.3f} mV, nominal {special_nominal:.6f} V")
    assert special_sigma == pytest.approx(3.356e-3 / math.sqrt(0.36 * 0.15), rel=1e-6)
    assert special_nominal == pytest.approx(-2.993931675e-01, abs=1e-9)
    assert 0 < found[geometries[1]][1] < sigma


def test_special_nfet_bins(mismatches):
    special = mismatches["special_nfet_01v8"]
    assert special.card(0.36, 0.15).name.endswith("model.1")
    assert special.card(0.42, 0.15).name.endswith("model.0")
    with pytest.raises(KitError, match="0 model bins hold W 1 by L 0.15"):
        special.card(1.0, 0.15)
    assert not mismatches["nfet_01v8"].bins
    print("special_nfet_01v8 bins picked by W and L; a W outside them raises")


def test_unstudied_device_raises(kit, corner):
    with pytest.raises(KitError, match="varies no device type nokit_nfet"):
        mismatch(kit, corner, "nokit_nfet")
    print("an unknown device type raises")


def test_kit_sigma_not_positive_raises():
    with pytest.raises(StudyError, match="not positive"):
        devices.kit_sigmas([("nfet_01v8", 0.42, 0.15)], {"kit_1_nominal": 0.01, "kit_1_sigma": 0.0})
    print("a zero sigma raises")


# spread of the kit's normals

def spread_deck(kit, corner, mismatches):
    """COUNT instances each of nfet_01v8 0.42x0.15 and special_nfet_01v8 0.36x0.15, mismatch on, printing
    every threshold draw after one operating point."""
    section = section_lines(kit, corner, 1)
    lines = ["kit threshold spread", *section, ".option seed=3", ".temp 25", "vd d 0 0.05", "vg g 0 0.9"]
    prints = []
    card = mismatches["special_nfet_01v8"].card(0.36, 0.15).name
    for index in range(COUNT):
        lines.append(f"xn{index} d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        lines.append(f"xs{index} d g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15")
        prints.append(f'echo "n{index} = $&@m.xn{index}.msky130_fd_pr__nfet_01v8[delvto]"')
        prints.append(f"let s{index} = @xs{index}:{card}[vth0]")
        prints.append(f'echo "s{index} = $&s{index}"')
    lines += [".control", "op", *prints, 'echo "transients = 0"', ".endc", ".end"]
    names = [f"{kind}{index}" for index in range(COUNT) for kind in ("n", "s")] + ["transients"]
    return Deck("test/spread", "\n".join(lines) + "\n", names)


def test_normals_have_mean_zero_and_spread_one(kit, corner, mismatches, tmp_path):
    geometries = [("nfet_01v8", 0.42, 0.15), ("special_nfet_01v8", 0.36, 0.15)]
    sigma_deck = devices.kit_sigma_deck(kit, corner, mismatches, geometries, "test/spread_sigma")
    deck = spread_deck(kit, corner, mismatches)
    results = runner.run([sigma_deck, deck], tmp_path, jobs=2)
    sigmas = devices.kit_sigmas(geometries, results[sigma_deck.label])
    for kind, geometry in (("n", geometries[0]), ("s", geometries[1])):
        nominal, sigma = sigmas[geometry]
        drawn = np.array([results[deck.label][f"{kind}{index}"] for index in range(COUNT)])
        normals = methods.normals(drawn[:, None], [nominal], [sigma], [geometry[0]]).ravel()
        print(f"{geometry[0]}: {COUNT} normals, mean {normals.mean():+.3f}, spread {normals.std(ddof=1):.3f}")
        assert abs(normals.mean()) < 0.25
        assert 0.85 < normals.std(ddof=1) < 1.15


# figures of merit against a second simulation

def plain_deck(kit, corner, entry, gate, drain):
    """One device alone, its source and bulk at the rail, the gate and drain at the given magnitudes."""
    if entry.pmos:
        bias = [f"vs s 0 {corner.vdd}", f"vg g 0 {corner.vdd - gate}", f"vd d 0 {corner.vdd - drain}",
                f"x1 d g s s sky130_fd_pr__{entry.device} w={entry.w} l={entry.l}"]
    else:
        bias = ["vs s 0 0", f"vg g 0 {gate}", f"vd d 0 {drain}",
                f"x1 d g s s sky130_fd_pr__{entry.device} w={entry.w} l={entry.l}"]
    lines = [f"plain {entry.label}", *section_lines(kit, corner, 0), f".temp {corner.temp}", *bias,
             ".control", "op", "let current = abs(i(vd))", "print current", 'echo "transients = 0"',
             ".endc", ".end"]
    return Deck(f"test/plain/{entry.name}/{gate:.6f}/{drain:.4f}", "\n".join(lines) + "\n",
                ["current", "transients"])


@pytest.fixture(scope="module")
def measured(kit, corner, chosen, mismatches, tmp_path_factory):
    chosen_devices = [device("d1", "nfet_01v8", 0.42, 0.15, chosen, mismatches),
                      device("d2", "pfet_01v8_hvt", 0.84, 0.15, chosen, mismatches),
                      device("d3", "special_nfet_01v8", 0.36, 0.15, chosen, mismatches)]
    deck = devices.make_deck(kit, corner, chosen, "test/nominal", 1, 0, chosen_devices, draws=True)
    folder = tmp_path_factory.mktemp("devices")
    values = runner.run([deck], folder, jobs=1)[deck.label]
    found = devices.figures(chosen_devices, values, corner, chosen)

    # the same device alone at each figure's bias
    plain = []
    for index, entry in enumerate(chosen_devices):
        vt_lin, vt_sat = found[index, 0], found[index, 1]
        plain += [(index, "vt_lin", plain_deck(kit, corner, entry, vt_lin, chosen.vds_lin)),
                  (index, "vt_sat", plain_deck(kit, corner, entry, vt_sat, corner.vdd)),
                  (index, "ion", plain_deck(kit, corner, entry, corner.vdd, corner.vdd)),
                  (index, "ioff", plain_deck(kit, corner, entry, 0.0, corner.vdd))]
    results = runner.run([entry[2] for entry in plain], folder, jobs=JOBS)
    currents = {(index, figure): results[deck.label]["current"] for index, figure, deck in plain}
    return chosen_devices, found, currents


def test_threshold_current_is_the_criterion(measured):
    chosen_devices, found, currents = measured
    for index, entry in enumerate(chosen_devices):
        for figure in ("vt_lin", "vt_sat"):
            ratio = currents[(index, figure)] / entry.current
            print(f"{entry.label} {figure} {found[index, 0 if figure == 'vt_lin' else 1]:.4f} V: "
                  f"alone it draws {ratio:.4f} of the criterion")
            assert ratio == pytest.approx(1.0, abs=0.01)
        # the threshold falls as the drain rises, for NMOS and mirrored PMOS alike
        assert found[index, 4] > 0


def test_on_and_off_currents_match_the_device_alone(measured):
    chosen_devices, found, currents = measured
    for index, entry in enumerate(chosen_devices):
        ion, log_ioff = found[index, 2], found[index, 3]
        print(f"{entry.label}: Ion {ion * 1e6:.2f} uA against {currents[(index, 'ion')] * 1e6:.2f} uA alone, "
              f"log10 Ioff {log_ioff:.4f} against {math.log10(currents[(index, 'ioff')]):.4f}")
        assert ion == pytest.approx(currents[(index, "ion")], rel=1e-6)
        assert log_ioff == pytest.approx(math.log10(currents[(index, "ioff")]), abs=1e-6)


def test_figures_by_hand(corner, chosen):
    entry = devices.Device("d1", "nfet_01v8", 0.42, 0.15, True, 2.8e-7)
    values = {"vt_lin_d1": 0.70, "vt_sat_d1": 0.6125, "ion_d1": 1.8e-4, "ioff_d1": 2.0e-12}
    found = devices.figures([entry], values, corner, chosen)[0]
    assert found[3] == pytest.approx(math.log10(2.0e-12))
    assert found[4] == pytest.approx((0.70 - 0.6125) / 1.75 * 1000)
    print(f"DIBL {found[4]:.3f} mV/V and log10 Ioff {found[3]:.4f} from their definitions")


@pytest.mark.parametrize("broken", [
    {"vt_lin_d1": None}, {"ion_d1": float("nan")}, {"ioff_d1": -1e-12}, {"ion_d1": -1e-4}])
def test_garbled_figures_raise(corner, chosen, broken):
    entry = devices.Device("d1", "nfet_01v8", 0.42, 0.15, True, 2.8e-7)
    values = {"vt_lin_d1": 0.70, "vt_sat_d1": 0.6125, "ion_d1": 1.8e-4, "ioff_d1": 2.0e-12}
    values.update({key: value for key, value in broken.items() if value is not None})
    for key in [key for key, value in broken.items() if value is None]:
        del values[key]
    with pytest.raises(RunError, match="nfet_01v8 0.42x0.15"):
        devices.figures([entry], values, corner, chosen)
    print(f"{broken} raises")


# pairing reproduces the kit

def test_method_with_the_kit_sigma_reproduces_kit_devices(kit, corner, chosen, mismatches, tmp_path):
    chosen_devices = [device("d1", "nfet_01v8", 0.42, 0.15, chosen, mismatches),
                      device("d2", "nfet_01v8", 0.64, 0.15, chosen, mismatches)]
    geometries = [(entry.device, entry.w, entry.l) for entry in chosen_devices]
    sigma_deck = devices.kit_sigma_deck(kit, corner, mismatches, geometries, "test/pairing/sigma")
    kit_decks = [devices.make_deck(kit, corner, chosen, f"test/pairing/kit/{seed}", seed, 1, chosen_devices,
                                   draws=True) for seed in (1, 2, 3)]
    nominal = devices.make_deck(kit, corner, chosen, "test/pairing/nominal", 1, 0, chosen_devices, draws=True)
    results = runner.run([sigma_deck, nominal, *kit_decks], tmp_path, jobs=JOBS)
    sigmas = devices.kit_sigmas(geometries, results[sigma_deck.label])
    drawn = np.array([devices.printed(chosen_devices, results[deck.label]) for deck in kit_decks])
    nominal_draw = devices.printed(chosen_devices, results[nominal.label])
    normals = methods.normals(drawn, nominal_draw, [sigmas[geometry][1] for geometry in geometries],
                              [entry.device for entry in chosen_devices])

    # Gaussian VT given the kit's own sigma of each geometry
    model = {"nfet_01v8": {entry.key: {"sigma_delvto": sigmas[geometry][1]}
                           for entry, geometry in zip(chosen_devices, geometries)}}
    method_decks = []
    for sample in range(len(kit_decks)):
        shifts = methods.shifts("gauss_vt", model, geometries, normals[sample], np.zeros(len(geometries)))
        alters = [(entry, delvto, mulu0) for entry, (delvto, mulu0) in zip(chosen_devices, shifts)]
        method_decks.append(devices.make_deck(kit, corner, chosen, f"test/pairing/gauss_vt/{sample + 1}", 1, 0,
                                              chosen_devices, alters=alters, readback=True))
    played = runner.run(method_decks, tmp_path, jobs=JOBS)
    for kit_deck, method_deck in zip(kit_decks, method_decks):
        expected = devices.figures(chosen_devices, results[kit_deck.label], corner, chosen)
        found = devices.figures(chosen_devices, played[method_deck.label], corner, chosen)
        print(f"{kit_deck.label}: VT_lin {expected[:, 0]} V, Gaussian VT {found[:, 0]} V")
        assert np.allclose(found[:, :2], expected[:, :2], atol=1e-6, rtol=0)
        assert np.allclose(found[:, 2], expected[:, 2], rtol=1e-6, atol=0)
        assert np.allclose(found[:, 3:], expected[:, 3:], atol=1e-5, rtol=0)
    assert np.ptp(normals) > 0.5


# configuration

def test_setup_refusals(study):
    record = dict(study.devices)
    for key, value, message in (("step", 0, "devices.step"), ("current", True, "devices.current"),
                                ("nokit", 1, "unknown entries nokit")):
        broken = {**record, key: value}
        with pytest.raises(StudyError, match=message):
            devices.setup(broken)
    broken = {key: value for key, value in record.items() if key != "vds_lin"}
    with pytest.raises(StudyError, match="lacks vds_lin"):
        devices.setup(broken)
    broken = {**record, "nfet_01v8": {"cells": [0.42], "stolk_w": [1.0], "stolk_l": []}}
    with pytest.raises(StudyError, match="needs both widths and lengths"):
        devices.setup(broken)
    with pytest.raises(StudyError, match="no \\[devices\\] table"):
        devices.setup({})
    print("device setup refuses a zero step, a bool, an unknown entry, a missing bias and a half sweep")


def test_every_cell_geometry_is_studied(study):
    chosen = devices.setup(study.devices)
    parsed = [netlist.read(path) for path in sorted(FIXTURES.glob("*.spice"))]
    devices.check_geometries(chosen, parsed)
    narrowed = {**study.devices, "nfet_01v8": {**study.devices["nfet_01v8"], "cells": [0.42, 0.64]}}
    with pytest.raises(StudyError, match="nfet_01v8 W 0.65 by L 0.15 um is not"):
        devices.check_geometries(devices.setup(narrowed), parsed)
    print(f"every transistor of {len(parsed)} cells has a studied geometry; a missing one raises")


def test_device_list_has_every_geometry_once(chosen, mismatches):
    listed = devices.device_list(chosen, mismatches)
    keys = [(entry.device, entry.key) for entry in listed]
    assert len(keys) == len(set(keys))
    nfet = [entry for entry in listed if entry.device == "nfet_01v8"]
    assert len(nfet) == 3 + 16 - 1
    assert [entry.w for entry in nfet if entry.cell] == [0.42, 0.64, 0.65]
    special = [entry for entry in listed if entry.device == "special_nfet_01v8"]
    assert len(special) == 1 and re.search(r"model\.1$", special[0].card)
    print(f"{len(listed)} devices, the Stolk sweep's 0.42x0.15 shared with the cells")


def test_missing_threshold_draw_raises():
    entry = devices.Device("d1", "nfet_01v8", 0.42, 0.15, True, 2.8e-7)
    assert devices.printed([entry], {"threshold_d1": -0.01})[0] == -0.01
    for values in ({}, {"threshold_d1": float("inf")}):
        with pytest.raises(RunError, match="nfet_01v8 0.42x0.15 threshold draw missing"):
            devices.printed([entry], values)
    print("a missing or infinite threshold draw raises")


# re-extraction against known shifts

def test_reextraction_recovers_known_shifts(kit, corner, chosen, mismatches, tmp_path):
    from anvil_spread import reextract

    chosen_devices = [device("d1", "nfet_01v8", 0.42, 0.15, chosen, mismatches),
                      device("d2", "pfet_01v8_hvt", 0.84, 0.15, chosen, mismatches)]
    nominal = devices.make_deck(kit, corner, chosen, "test/reextract/nominal", 1, 0, chosen_devices)
    decks = {}
    for parameter, step in (("delvto", chosen.delvto_step), ("mulu0", chosen.mulu0_step)):
        for sign, name in ((1, "plus"), (-1, "minus")):
            shift = (sign * step, 0.0) if parameter == "delvto" else (0.0, sign * step)
            decks[(parameter, name)] = devices.make_deck(
                kit, corner, chosen, f"test/reextract/{parameter}_{name}", 1, 0, chosen_devices,
                alters=[(entry, *shift) for entry in chosen_devices])

    # a device at a known shift of each parameter, threshold up and mobility down
    known = np.array([0.02, -0.04])
    shifted = devices.make_deck(kit, corner, chosen, "test/reextract/known", 1, 0, chosen_devices,
                                alters=[(entry, *known) for entry in chosen_devices])
    results = runner.run([nominal, shifted, *decks.values()], tmp_path, jobs=JOBS)
    found = {label: devices.figures(chosen_devices, values, corner, chosen) for label, values in results.items()}
    # weight each figure by a spread of the size the kit gives it
    spread = np.array([0.02, 0.02, 5e-6, 0.02, 0.5])
    for index, entry in enumerate(chosen_devices):
        plus = np.array([found[decks[(parameter, "plus")].label][index] for parameter in reextract.PARAMETERS])
        minus = np.array([found[decks[(parameter, "minus")].label][index] for parameter in reextract.PARAMETERS])
        jacobian = reextract.jacobian(plus, minus, (chosen.delvto_step, chosen.mulu0_step))
        pair = reextract.solve(found[shifted.label][index][None, :], found[nominal.label][index], jacobian, spread)[0]
        print(f"{entry.label}: dVT_lin/d(delvto) {jacobian[0, 0]:+.3f}, re-extracted delvto "
              f"{pair[0] * 1000:+.2f} mV and mulu0 {pair[1]:+.4f} against {known[0] * 1000:+.0f} mV and {known[1]:+.2f}")
        assert pair[0] == pytest.approx(known[0], rel=0.1)
        assert pair[1] == pytest.approx(known[1], rel=0.1)
