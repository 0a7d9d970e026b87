"""Piecewise-linear stimulus"""

from .errors import StudyError

END = 1.0  # seconds; the last breakpoint of every source


class Waveform:
    """A pin's PWL source: an initial level and ramps, times in seconds."""

    def __init__(self, level, vdd):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]
        self.level = level

    def ramp(self, start, duration, level):
        if level == self.level:
            return self
        last = self.points[-1][0]
        if start <= last:
            raise StudyError(f"ramp at {start:.4g} s starts before the previous one ends ({last:.4g} s)")
        self.points.append((start, self.level * self.vdd))
        self.points.append((start + duration, level * self.vdd))
        self.level = level
        return self

    def head(self):
        """The breakpoints so far, for a source whose later edges the deck computes."""
        return " ".join(f"{time:.6e} {volts:g}" for time, volts in self.points)

    def pwl(self):
        points = self.points + [(END, self.level * self.vdd)]
        return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def steady(level, vdd):
    return Waveform(level, vdd).pwl()
