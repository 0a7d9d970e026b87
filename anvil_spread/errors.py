"""Study errors"""


class StudyError(Exception):
    """A bad input or a failed run, named in the message."""


class KitError(StudyError):
    """A kit file or section that is missing or unreadable."""


class NetlistError(StudyError):
    """An extraction that cannot be parsed."""


class RunError(StudyError):
    """An ngspice run that failed, or a measurement missing or not a number."""
