"""Plain bench decks outside sign-off"""

import re
from pathlib import Path

from . import device
from .batch import header
from .config import ROOT

INCLUDES = (ROOT / "models" / "inductor2.lib",)


class BenchError(RuntimeError):
    pass


def deck_text(bench, cells, corner, includes=INCLUDES, params=None, metal=()):
    """A bench deck made whole as sign-off makes it: the corner's models, temperature and supply, the includes
    and the cells, then the deck without its title line. A parameter given replaces the deck's own .param line
    of that name, and must have one. Metal, (name, value) pairs, is set after the includes, so that it
    replaces the spiral model's values at target."""
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"{bench}: no bench")
    title, _, body = bench.read_text().partition("\n")
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {re.escape(name)} = .*$", f".param {name} = {value}", body, flags=re.M)
        if count != 1:
            raise BenchError(f"{bench}: {count} .param lines of {name}, expected one")
    lines = [f"{title} ({corner.name})", header(corner, signoff=True), f".param vdd = {corner.vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [f".param {name} = {value:g}" for name, value in metal]
    lines += [f".include {Path(path).resolve()}" for path in cells]
    return "\n".join(lines) + "\n" + body


def run(bench, cells, corner, folder, names, includes=INCLUDES, params=None, metal=()):
    """The figures that a bench prints once each, run on the cells at a corner in its own folder."""
    text = deck_text(bench, cells, corner, includes, params, metal)
    try:
        output = device.run_deck(text, folder, Path(bench).stem)
        return {name: values[0] for name, values in device.printed_figures(output, names, bench, 1).items()}
    except device.DeviceError as error:
        raise BenchError(str(error)) from None
