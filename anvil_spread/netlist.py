"""Extracted cell netlists"""

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import NetlistError

MOS_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
DEVICE_TYPES = {
    "sky130_fd_pr__nfet_01v8": "nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8": "special_nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "pfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt": "special_pfet_01v8_hvt",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt",
}


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: tuple  # (key, text) pairs in the extraction's order

    @property
    def device(self):
        return DEVICE_TYPES[self.model]

    def parameter(self, key):
        for name, value in self.parameters:
            if name == key:
                return float(value)
        raise KeyError(key)

    @property
    def inner(self):
        """ngspice's name of the model card instance inside the kit's device subcircuit."""
        return f"m.xdut.{self.name.lower()}.m{self.model}"

    def line(self):
        text = " ".join(f"{key}={value}" for key, value in self.parameters)
        return f"{self.name} {' '.join(self.nodes)} {self.model} {text}"


@dataclass
class Capacitor:
    name: str
    nodes: tuple
    value: str

    def line(self):
        return f"{self.name} {' '.join(self.nodes)} {self.value}"


@dataclass
class CellNetlist:
    name: str
    ports: tuple
    elements: list
    source: str = ""

    @property
    def instances(self):
        return [element for element in self.elements if isinstance(element, Instance)]

    @property
    def capacitors(self):
        return [element for element in self.elements if isinstance(element, Capacitor)]

    def text(self):
        lines = [f"* {self.name}, written from the parsed extraction {Path(self.source).name}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.line() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _logical_lines(text):
    number = 0
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            current = (current[0], current[1] + " " + line[1:].strip())
            continue
        if current is not None:
            yield current
        current = (number, line)
    if current is not None:
        yield current


_VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse(text, source="netlist"):
    """Parse one flat extracted subcircuit; every unreadable line is an error."""
    name = None
    ports = None
    elements = []
    ended = False
    for number, line in _logical_lines(text):
        where = f"{source} line {number}"
        if ended:
            raise NetlistError(f"{where}: text after .ends: {line!r}")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            name, ports = words[1], tuple(words[2:])
            continue
        if name is None:
            raise NetlistError(f"{where}: {line!r} before .subckt")
        if head == ".ends":
            ended = True
            continue
        if head.startswith("x"):
            if len(words) < 6:
                raise NetlistError(f"{where}: device line too short: {line!r}")
            model = words[5]
            if model not in DEVICE_TYPES:
                raise NetlistError(f"{where}: unknown device model {model}")
            parameters = []
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals or not _VALUE.match(value):
                    raise NetlistError(f"{where}: unreadable parameter {word!r}")
                parameters.append((key.lower(), value))
            keys = [key for key, _ in parameters]
            missing = [key for key in MOS_PARAMETERS if key not in keys]
            if missing:
                raise NetlistError(f"{where}: {words[0]} lacks {', '.join(missing)}")
            elements.append(Instance(words[0], tuple(words[1:5]), model, tuple(parameters)))
            continue
        if head.startswith("c"):
            if len(words) != 4 or not _VALUE.match(words[3]):
                raise NetlistError(f"{where}: unreadable capacitor {line!r}")
            elements.append(Capacitor(words[0], tuple(words[1:3]), words[3]))
            continue
        raise NetlistError(f"{where}: unexpected line {line!r}")
    if name is None:
        raise NetlistError(f"{source}: no .subckt")
    if not ended:
        raise NetlistError(f"{source}: no .ends")
    if not any(isinstance(element, Instance) for element in elements):
        raise NetlistError(f"{source}: no transistor")
    return CellNetlist(name, ports, elements, source)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"extraction missing: {path}")
    return parse(path.read_text(), str(path))
