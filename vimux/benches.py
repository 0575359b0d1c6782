"""the project's own benches (benches/*.sp) run outside signoff: with the kit's models, a corner's
supply and temperature, and the extracted netlists of the cells they instantiate; for the tests
that hold a bench's figures against separate decks and keep recorded cases"""
import re
from pathlib import Path

from . import characterise

# "name = number", as ngspice's echo and meas print it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


class BenchError(Exception):
    pass


def figures(text):
    """every figure that a run printed, as {name: [values in the order printed]}"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(deck, corner, netlists, folder, changes=(), wanted=()):
    """run a deck at a corner; each (old, new) of changes replaces one line of the deck, and each
    name of wanted must be printed"""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    text = deck.read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise BenchError(f"{deck}: the line {old!r} to change is there {text.count(old)} times, not once")
        text = text.replace(old, new)
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise BenchError(f"{netlist}: no extracted netlist (make extract writes it)")
    title, _, body = text.partition("\n")
    lines = [title, f".lib cornerMOSlv.lib mos_{corner.process}"]
    lines += [f".include {Path(n).resolve()}" for n in netlists]
    lines += [f".temp {corner.temp:g}", body.replace("{vdd}", f"{corner.vdd:g}")]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "deck.sp").write_text("\n".join(lines))
    try:
        printed = characterise.ngspice(folder)
    except characterise.CharacteriseError as error:
        raise BenchError(str(error))
    found = figures(printed)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{deck}: the run printed no {', '.join(missing)} (see {folder / 'ngspice.log'})")
    return found
