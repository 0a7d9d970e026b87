"""Measurement conditions from the shipped header"""

from dataclasses import dataclass

from .errors import KitError


@dataclass(frozen=True)
class Thresholds:
    """Switching and slew thresholds in volts at one supply."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float
    thresholds: Thresholds
    ramp_factor: float  # full ramp duration over the 20 to 80% slew

    def ramp(self, slew_ns):
        return slew_ns * self.ramp_factor


def _number(value):
    if isinstance(value, list):
        value = value[0]
    return float(str(value).strip('"'))


def _row(text):
    return [float(item) for item in str(text).strip().strip('"').split(",")]


def driver_ramp_factor(header):
    """The driver waveform must be one straight ramp; return its length over the slew."""
    groups = [group for group in header.groups if group.group_name == "normalized_driver_waveform"]
    if not groups:
        raise KitError(f"{header.name}: no normalized_driver_waveform")
    waveform = groups[0]
    slews = _row(waveform["index_1"][0] if isinstance(waveform["index_1"], list) else waveform["index_1"])
    levels = _row(waveform["index_2"][0] if isinstance(waveform["index_2"], list) else waveform["index_2"])
    rows = [_row(row) for row in waveform["values"]]
    if len(rows) != len(slews) or levels[0] != 0.0 or levels[-1] != 1.0:
        raise KitError(f"{header.name}: driver waveform table has an unexpected shape")
    factors = set()
    for slew, row in zip(slews, rows):
        for level, time in zip(levels, row):
            if abs(time - level * row[-1]) > 1e-6 * max(row[-1], 1e-12):
                raise KitError(f"{header.name}: driver waveform at slew {slew} is not a straight ramp")
        factors.add(row[-1] / slew)
    if max(factors) - min(factors) > 1e-5 * max(factors):
        raise KitError(f"{header.name}: driver ramp is not proportional to slew ({sorted(factors)})")
    return sorted(factors)[len(factors) // 2]


def from_header(header, corner):
    """Check units and operating conditions against the corner record, and build thresholds."""
    if str(header.attribute("time_unit")).strip('"') != "1ns":
        raise KitError(f"{header.name}: time_unit is not 1ns")
    load_unit = header.attribute("capacitive_load_unit")
    if _number(load_unit[0]) != 1.0 or str(load_unit[1]).strip('"').lower() != "pf":
        raise KitError(f"{header.name}: capacitive_load_unit is not 1 pf")
    if str(header.attribute("leakage_power_unit")).strip('"') != "1nW":
        raise KitError(f"{header.name}: leakage_power_unit is not 1nW")
    voltage = _number(header.attribute("nom_voltage"))
    temperature = _number(header.attribute("nom_temperature"))
    if abs(voltage - corner.vdd) > 1e-9 or abs(temperature - corner.temp) > 1e-9:
        raise KitError(f"{header.name}: nominal {voltage} V {temperature} C differ from "
                       f"corner {corner.name} ({corner.vdd} V {corner.temp} C)")

    def level(name):
        return round(_number(header.attribute(name)) / 100.0 * corner.vdd, 9)

    thresholds = Thresholds(
        input_rise=level("input_threshold_pct_rise"),
        input_fall=level("input_threshold_pct_fall"),
        output_rise=level("output_threshold_pct_rise"),
        output_fall=level("output_threshold_pct_fall"),
        slew_lower_rise=level("slew_lower_threshold_pct_rise"),
        slew_upper_rise=level("slew_upper_threshold_pct_rise"),
        slew_lower_fall=level("slew_lower_threshold_pct_fall"),
        slew_upper_fall=level("slew_upper_threshold_pct_fall"),
    )
    if _number(header.attribute("slew_derate_from_library")) != 1.0:
        raise KitError(f"{header.name}: slew_derate_from_library is not 1")
    factor = driver_ramp_factor(header)
    span = _number(header.attribute("slew_upper_threshold_pct_rise")) - _number(
        header.attribute("slew_lower_threshold_pct_rise"))
    if abs(factor * span / 100.0 - 1.0) > 1e-5:
        raise KitError(f"{header.name}: driver ramp of {factor} slews does not span the slew thresholds")
    return Conditions(corner.vdd, corner.temp, thresholds, 100.0 / span)
