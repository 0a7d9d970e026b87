"""Statistical methods"""

import json
import math
import zlib
from importlib import import_module
from numbers import Real
from pathlib import Path

import numpy as np

from ..errors import StudyError
from ..stats import _count

METHODS = ("kit_mc", "gauss_vt", "corr_gauss", "gld", "sensitivity")  # fixed order, the index enters the seed
VARIED = {"nfet_01v8": "delvto", "pfet_01v8_hvt": "delvto", "special_nfet_01v8": "vth0"}


class PairingError(StudyError):
    """Kit samples whose threshold normals cannot carry the pairing of a device type."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise StudyError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise StudyError(f"{name} = {value!r} is not finite")
    return float(value)


def _array(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not an array of numbers: {error}") from None


def _keys(entry, keys):
    if not isinstance(entry, dict):
        raise StudyError(f"entry {entry!r} is not a mapping")
    lacking = [name for name in keys if name not in entry]
    if lacking:
        raise StudyError(f"entry lacks {', '.join(lacking)}")


def _module(method):
    if method not in METHODS:
        raise StudyError(f"unknown method {method!r}, expected one of {', '.join(METHODS)}")
    if method == "kit_mc":
        raise StudyError("method kit_mc is the kit's own Monte Carlo and has no model")
    name = f"{__name__}.{method}"
    try:
        return import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise StudyError(f"method {method} has no module") from None


# pairing with the kit

def normals(drawn, nominal, sigma, devices):
    """Standard normals (N, T) the kit drew for each transistor's threshold in samples 1 to N."""
    drawn = _array(drawn, "drawn")
    nominal = _array(nominal, "nominal")
    sigma = _array(sigma, "sigma")
    devices = list(devices)

    # check shapes
    if drawn.ndim != 2 or drawn.shape[0] == 0 or drawn.shape[1] == 0:
        raise StudyError(f"drawn must be a non-empty (samples, transistors) array, not of shape {drawn.shape}")
    transistors = drawn.shape[1]
    for name, array in (("nominal", nominal), ("sigma", sigma)):
        if array.shape != (transistors,):
            raise StudyError(f"{name} has shape {array.shape}, but drawn has {transistors} transistors")
    if len(devices) != transistors:
        raise StudyError(f"devices names {len(devices)} transistors, but drawn has {transistors}")

    # check each transistor
    for t, device in enumerate(devices):
        if device not in VARIED:
            raise StudyError(f"transistor {t}: device type {device!r} is not one the kit varies "
                             f"({', '.join(VARIED)})")
        parameter = VARIED[device]
        if not math.isfinite(nominal[t]):
            raise StudyError(f"transistor {t} ({device}): nominal {parameter} = {float(nominal[t])!r} is not finite")
        if not (math.isfinite(sigma[t]) and sigma[t] > 0.0):
            raise StudyError(f"transistor {t} ({device}): sigma of {parameter} = {float(sigma[t])!r} is not a finite "
                             "number above 0")

    with np.errstate(invalid="ignore", over="ignore"):
        z = (drawn - nominal) / sigma

    # refuse a device type that lost its normals
    for device, parameter in VARIED.items():
        columns = [t for t, name in enumerate(devices) if name == device]
        if not columns:
            continue
        values = z[:, columns]
        missing = int(np.count_nonzero(~np.isfinite(values)))
        if missing:
            raise PairingError(f"{device}: {missing} normals of {parameter} are missing (NaN or infinite)")
        if np.ptp(values) == 0.0:
            raise PairingError(f"{device}: the normals of {parameter} have no spread, all are "
                               f"{values.flat[0]:g} over {values.shape[0]} samples and {len(columns)} "
                               "transistors")
    return z


# seeds of the methods

def generator(seed, method, cell, sample):
    """PCG64 generator of one method, cell and sample."""
    seed = _count(seed, "seed", 0)
    sample = _count(sample, "sample", 0)
    if method not in METHODS:
        raise StudyError(f"unknown method {method!r}, expected one of {', '.join(METHODS)}")
    if not isinstance(cell, str) or not cell:
        raise StudyError(f"cell = {cell!r} is not a cell name")
    entropy = [seed, METHODS.index(method), zlib.crc32(cell.encode()), sample]
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence(entropy)))


def mobility_normals(seed, method, cell, sample, count):
    """Standard normals (count,) for the mobility of each transistor of one sample."""
    count = _count(count, "count", 1)
    return generator(seed, method, cell, sample).standard_normal(count)


# model entries

def geometry_key(w, l):
    """Key of a geometry, W and L in um, as in 0.42x0.15."""
    w = _number(w, "W")
    l = _number(l, "L")
    if w <= 0.0 or l <= 0.0:
        raise StudyError(f"geometry W = {w!r} um, L = {l!r} um is not above 0")
    return f"{w:g}x{l:g}"


def shifts(method, model, transistors, z_vt, z_mu):
    """(delvto shift, mulu0 shift) of each transistor from its threshold and mobility normals."""
    module = _module(method)
    transistors = list(transistors)
    z_vt = _array(z_vt, "z_vt")
    z_mu = _array(z_mu, "z_mu")

    # check the normals
    for name, array in (("z_vt", z_vt), ("z_mu", z_mu)):
        if array.shape != (len(transistors),):
            raise StudyError(f"{name} has shape {array.shape}, but there are {len(transistors)} transistors")
    if not transistors:
        raise StudyError("no transistors")
    if not isinstance(model, dict):
        raise StudyError(f"{method} model is not a mapping of device types")

    # draw each transistor
    result = []
    for t, transistor in enumerate(transistors):
        if not isinstance(transistor, (list, tuple)) or len(transistor) != 3:
            raise StudyError(f"transistor {t} = {transistor!r} is not (device, W, L)")
        device, w, l = transistor
        key = geometry_key(w, l)
        geometries = model.get(device)
        if geometries is None or key not in geometries:
            raise StudyError(f"{method} model has no entry for device {device} at geometry {key}")
        try:
            delvto, mulu0 = module.draw(geometries[key], float(z_vt[t]), float(z_mu[t]))
        except StudyError as error:
            raise StudyError(f"{method} {device} {key}: {error}") from None
        result.append((delvto, mulu0))
    return result


def _plain(value, name):
    # turn numpy values into plain floats and lists for JSON
    if isinstance(value, dict):
        return {str(key): _plain(item, f"{name}.{key}") for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item, f"{name}[{i}]") for i, item in enumerate(value)]
    return _number(value, name)


def per_geometry(mapping, what, function):
    """function(values, label) of every entry of a {device: {geometry key: values}} mapping, in its shape."""
    if not isinstance(mapping, dict) or not mapping:
        raise StudyError(f"{what} has no device types")
    found = {}
    for device, geometries in mapping.items():
        if not isinstance(geometries, dict) or not geometries:
            raise StudyError(f"{what}: device {device} has no geometries")
        found[device] = {key: function(values, f"{what}: {device} {key}") for key, values in geometries.items()}
    return found


def _devices(method, devices, where):
    module = _module(method)

    def checked(entry, label):
        if not isinstance(entry, dict):
            raise StudyError(f"{label} is not a mapping")
        lacking = [name for name in module.KEYS if name not in entry]
        if lacking:
            raise StudyError(f"{label} lacks {', '.join(lacking)}")
        plain = _plain(entry, label)

        # try one draw so that a malformed entry fails here, not in the middle of a run
        try:
            module.draw(plain, 0.0, 0.0)
        except StudyError as error:
            raise StudyError(f"{label}: {error}") from None
        return plain

    return per_geometry(devices, f"{where}: devices", checked)


def write_model(path, method, corner, devices):
    """Write a method's fitted model of one corner as JSON."""
    path = Path(path)
    if not isinstance(corner, str) or not corner:
        raise StudyError(f"corner = {corner!r} is not a corner name")
    model = {"method": method, "corner": corner, "devices": _devices(method, devices, f"model of {method}")}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(model, indent=2, sort_keys=True, allow_nan=False) + "\n")


def read_model(path, method):
    """The devices mapping of a method's model file."""
    path = Path(path)
    if method not in METHODS:
        raise StudyError(f"unknown method {method!r}, expected one of {', '.join(METHODS)}")

    # read the file
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"model file {path} cannot be read: {error.strerror}") from None
    try:
        model = json.loads(text)
    except json.JSONDecodeError as error:
        raise StudyError(f"model file {path} is not JSON: {error}") from None

    # check the header
    if not isinstance(model, dict):
        raise StudyError(f"model file {path} does not hold a mapping")
    lacking = [name for name in ("method", "corner", "devices") if name not in model]
    if lacking:
        raise StudyError(f"model file {path} lacks {', '.join(lacking)}")
    if model["method"] != method:
        raise StudyError(f"model file {path} is of method {model['method']!r}, not {method}")
    if not isinstance(model["corner"], str) or not model["corner"]:
        raise StudyError(f"model file {path} names corner {model['corner']!r}, not a corner name")
    return _devices(method, model["devices"], f"model file {path}")
