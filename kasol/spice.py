"""SPICE subcircuit reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)


class SpiceError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    def value(self, key):
        """A parameter as a number in SI units; a missing or garbled one is an error naming the device."""
        if key not in self.params:
            raise SpiceError(f"{self.name}: no parameter {key}")
        return number(self.params[key], f"{self.name}: {key}")


def number(text, where="value"):
    """A SPICE number with its scale suffix, such as 0.35u or 20k. Trailing units are refused."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SpiceError(f"{where}={text} is not a number")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped.

    A '$' starts a comment only after white space, since extracted netlists can carry '$' in names.
    """
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = re.split(r"\s\$(?:\s|$)", raw)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_subckt(path, name):
    """The instances of one subcircuit: (ports, [Instance])."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")

    ports, instances, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 2:
                raise SpiceError(f"{path}: {words[0]} has no model")
            instances.append(Instance(words[0][1:], nodes[:-1], nodes[-1], {key.lower(): value for key, value in params.items()}))
        elif inside:
            raise SpiceError(f"{path}: {words[0]} is not a subcircuit call, and the cell holds kit devices only")
    if ports is None:
        raise SpiceError(f"{path}: no subcircuit {name}")
    return ports, instances
