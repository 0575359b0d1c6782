import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import kit, logic

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# thresholds of the kit's Liberty, as shares of the supply
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# a linear ramp whose 20 to 80 % time is the table's slew
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
SETTLED = 0.02
# a disabled output is released when its stage drives a tenth of the current it drove before
RELEASED = 0.1

# the table point of the pin capacitances, the last of the probe points
CAPACITANCE_POINT = (1, 1)
CAPACITANCE_PROBE = 4
PROBE_WINDOW_NS = 7.0
# at the smallest load every probe of the four cells settled within 0.26 ns past its ramp, at
# both corners (the build of 638adef); a probe that has not settled runs again with three times
# its windows
PROBE_LIGHT_WINDOW_NS = 1.0
CAPACITANCE_WINDOW_NS = 2.0
PROBE_STEP_NS = 0.01
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi/psp103.osdi"
LIMITS = Path("signoff/vimux.limits.toml")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file, so no corners")
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}")
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{path}: corner {entry!r} lacks {error}")
    if not found:
        raise CharacteriseError(f"{path}: no [[corner]] entries")
    return found


def drive(cell):
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise CharacteriseError(f"{cell}: the name does not end in its drive")
    return int(match.group(1))


def loads(strength):
    # the kit scales every load but the first with drive
    return (LOADS[0],) + tuple(round(load * strength, 6) for load in LOADS[1:])


# arcs

@dataclass(frozen=True)
class Event:
    """one output edge of a run: the arc kind it times and the edge of the output"""
    kind: str           # combinational, enable, disable
    edge: str           # rise or fall, of the output (for disable: rise is 0 to Z)


@dataclass(frozen=True)
class Run:
    """a transient with one pulse on pin, the other inputs held at state"""
    output: str
    pin: str
    state: tuple        # ((pin, value), ...) of the other inputs
    start: int          # the pin's level before the pulse
    events: tuple       # the events at the pulse's first and second edge
    held: bool = False  # the output is held at mid-supply by a source, for disable arcs

    @property
    def name(self):
        state = "_".join(f"{p}{v}" for p, v in self.state)
        return f"{self.pin}_{self.output}" + (f"_{state}" if state else "") + ("_held" if self.held else "")


@dataclass
class Arc:
    output: str
    pin: str
    kind: str                # combinational, three_state_enable, three_state_disable
    sense: str
    when: str | None
    runs: dict = field(default_factory=dict)    # output edge -> runs whose event gives it


def output_value(topology, output):
    """the output's value, 0, 1 or 'z', as a function of an input state"""
    function = logic.Expression(topology.functions[output])
    three_state = topology.three_state.get(output)
    three_state = logic.Expression(three_state) if three_state else None

    def value(state):
        if three_state is not None and three_state(state):
            return "z"
        return int(function(state))
    return value


def arcs(topology):
    """timing arcs of every output and the runs that measure them"""
    found = []
    inputs = list(topology.inputs)
    for output in topology.outputs:
        value = output_value(topology, output)
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            by_sense = {}
            enable_runs = []
            for state in logic.states(others):
                low = value({**state, pin: 0})
                high = value({**state, pin: 1})
                if low == high:
                    continue
                held = tuple(state.items())
                if "z" in (low, high):
                    # the pulse starts disabled: enable on its first edge, disable on its second
                    start = 0 if low == "z" else 1
                    driven = high if low == "z" else low
                    edge = "rise" if driven else "fall"
                    events = (Event("enable", edge), Event("disable", edge))
                    enable_runs.append(Run(output, pin, held, start, events))
                    continue
                sense = "positive_unate" if high else "negative_unate"
                first = "rise" if high else "fall"
                second = "fall" if high else "rise"
                run = Run(output, pin, held, 0, (Event("combinational", first), Event("combinational", second)))
                by_sense.setdefault(sense, []).append(run)
            several = len(by_sense) > 1
            for sense, runs in sorted(by_sense.items()):
                when = None
                if several:
                    when = "|".join(f"({logic.condition(dict(r.state))})" for r in runs) if len(runs) > 1 \
                        else logic.condition(dict(runs[0].state))
                arc = Arc(output, pin, "combinational", sense, when)
                arc.runs = {"rise": list(runs), "fall": list(runs)}
                found.append(arc)
            if enable_runs:
                enabling = "positive_unate" if enable_runs[0].start == 0 else "negative_unate"
                disabling = "negative_unate" if enabling == "positive_unate" else "positive_unate"
                enable = Arc(output, pin, "three_state_enable", enabling, None)
                disable = Arc(output, pin, "three_state_disable", disabling, None)
                for run in enable_runs:
                    enable.runs.setdefault(run.events[0].edge, []).append(run)
                    # a driven 1 leaves as 1 to Z, which Liberty's disable tables call fall
                    held = Run(run.output, run.pin, run.state, run.start, run.events, held=True)
                    disable.runs.setdefault("fall" if run.events[0].edge == "rise" else "rise", []).append(held)
                found += [enable, disable]
    return found


def slowest(candidates, delays):
    """the run with the greatest delay summed over the probe points; the first of equals"""
    if not candidates:
        raise CharacteriseError("no side state to choose from")
    best = None
    for run in candidates:
        total = sum(delays[run])
        if best is None or total > best[1]:
            best = (run, total)
    return best[0]


# decks

def model_folder():
    try:
        folder = kit.kit_dir("ihp-sg13g2")
    except kit.KitError as error:
        raise CharacteriseError(str(error))
    if not (folder / MODELS / "cornerMOSlv.lib").is_file():
        raise CharacteriseError(f"{folder / MODELS}/cornerMOSlv.lib is missing")
    return folder


def spiceinit():
    kit = model_folder()
    return (f"set num_threads=1\n"
            f"set ngbehavior=hsa\n"
            f"set filetype=binary\n"
            f"setcs sourcepath = ( $sourcepath {kit / MODELS} )\n"
            f"osdi '{kit / OSDI}'\n")


def subcircuit(netlist, cell, ports):
    """the port order of the cell's subcircuit in an extracted netlist"""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist (make extract writes it)")
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if header is None:
        raise CharacteriseError(f"{path}: no .subckt {cell}")
    found = header.group(1).split()
    if sorted(found) != sorted(ports):
        raise CharacteriseError(f"{path}: .subckt {cell} has ports {found}, the cell has {sorted(ports)}")
    if not re.search(r"^\.ends\b", text[header.end():], re.M | re.I):
        raise CharacteriseError(f"{path}: .subckt {cell} is not closed by .ends")
    devices = [line for line in text[header.end():].splitlines() if line[:1] in ("X", "x", "M", "m")]
    if not devices:
        raise CharacteriseError(f"{path}: .subckt {cell} holds no device")
    return found


@dataclass(frozen=True)
class Point:
    slew: float          # ns
    load: float          # pF
    first: float         # ns from the end of the first ramp to the start of the second
    second: float        # ns after the end of the second ramp
    step: float = 0.0    # ns, the largest time step; 0 takes a twentieth of the ramp


DELAY_START = 0.02       # ns before the first ramp


def ramp(slew):
    return slew * RAMP_PER_SLEW


def _head(title, netlist, corner):
    return [title,
            f".lib cornerMOSlv.lib mos_{corner.process}",
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f"vdd vdd 0 {corner.vdd:g}",
            "vss vss 0 0"]


def _instance(cell, ports):
    nodes = {"VDD": "vdd", "VSS": "vss"}
    return "x1 " + " ".join(nodes.get(p, p.lower()) for p in ports) + f" {cell}"


def _write(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text("\n".join(lines + [".endc", ".end", ""]))
    return folder / "deck.sp"


def deck(cell, ports, netlist, corner, run, points, folder):
    """one ngspice process for every point of one run"""
    v = corner.vdd
    lines = _head(f"{cell} {run.name} {corner.name}", netlist, corner)
    for pin, level in run.state:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {v * level:g}")
    low, high = (0, v) if run.start == 0 else (v, 0)
    lines.append(f"vin {run.pin.lower()} 0 pulse({low:g} {high:g} 20p 31p 31p 1n 100n)")
    lines.append(_instance(cell, ports))
    out = run.output.lower()
    if run.held:
        lines.append(f"vhold {out} 0 {v / 2:g}")
    else:
        lines.append(f"cload {out} 0 1f")
    if run.events[0].kind == "enable" and not run.held:
        # the output starts at the other rail from the one it is driven to
        lines.append(f".ic v({out})={0 if run.events[0].edge == 'rise' else v:g}")
    lines.append(".option method=gear")
    lines.append(".control")
    for index, point in enumerate(points):
        r = ramp(point.slew)
        width = point.first
        stop = DELAY_START + 2 * r + point.first + point.second
        step = max(min(r / 20, point.step or r), 0.0005)
        stop = clear_stop(stop, step)
        lines.append(f"alter @vin[pulse] = [ {low:g} {high:g} {DELAY_START:g}n {r:.6g}n {r:.6g}n {width:.6g}n 1000n ]")
        if not run.held:
            lines.append(f"alter @cload[capacitance] = {point.load:.6g}p")
        probes = f"v({run.pin.lower()}) v({out}) i(vdd) i(vin)" + (" i(vhold)" if run.held else "")
        lines += [f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"write p{index}.raw {probes}",
                  "destroy all"]
    return _write(folder, lines)


def clear_stop(stop, step):
    # a stop time on a whole number of steps can end ngspice on 'timestep too small' at its last point
    return step * (math.ceil(stop / step) + 0.5)


def ngspice(folder, deck_name="deck.sp"):
    """the printed output of a batch run; its notes and errors go to a log of their own, since
    merged into one stream they split printed lines (a gmin stepping note cut a branch current
    of vimux_mux4_2's leakage run in two)"""
    log = folder / "ngspice.log"
    notes = folder / "ngspice.err"
    with open(log, "w") as stream, open(notes, "w") as errors_stream:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=errors_stream,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    both = text + "\n" + notes.read_text(errors="replace")
    errors = [line for line in both.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "failed!" in line]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise CharacteriseError(f"ngspice failed in {folder}: {shown} (see {log} and {notes})")
    return text


def read_raw(path):
    """a binary ngspice rawfile as {vector: array}"""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: ngspice wrote no waveform")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CharacteriseError(f"{path}: not a binary rawfile")
    header = data[:marker].decode(errors="replace").splitlines()
    names = []
    count = points = None
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise CharacteriseError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise CharacteriseError(f"{path}: garbled rawfile header")
    values = numpy.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise CharacteriseError(f"{path}: rawfile cut short")
    values = values[:count * points].reshape(points, count)
    return {name: values[:, i].copy() for i, name in enumerate(names)}


# measurement

def crossing(time, wave, level, after, rising):
    """first time after 'after' that wave crosses level in the given sense, linearly interpolated"""
    start = int(numpy.searchsorted(time, after, side="left"))
    start = max(start, 1)
    a = wave[start - 1:-1]
    b = wave[start:]
    hits = numpy.nonzero((a < level) & (b >= level))[0] if rising else numpy.nonzero((a > level) & (b <= level))[0]
    if hits.size == 0:
        return None
    k = start - 1 + int(hits[0])
    t0, t1, v0, v1 = time[k], time[k + 1], wave[k], wave[k + 1]
    if v1 == v0:
        return t0
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, wave, start, stop):
    """trapezoidal integral of wave from start to stop"""
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, wave), grid))


@dataclass
class Edge:
    delay: float | None       # s
    slew: float | None        # s
    energy: float             # J from VDD over the edge's window
    charge: float             # C into the switching pin over the window
    settled: bool
    duration: float = 0.0     # s, the window


def measure_edge(waves, pin, output, vdd, start, stop, input_rising, output_rising, timed):
    time = waves["time"]
    vin = waves[f"v({pin})"]
    vout = waves[f"v({output})"]
    middle = crossing(time, vin, DELAY_LEVEL * vdd, start, input_rising)
    if middle is None:
        raise CharacteriseError(f"the input {pin} does not cross {DELAY_LEVEL * vdd:g} V after {start:g} s")
    delay = slew = None
    target = vdd if output_rising else 0.0
    if timed:
        out_middle = crossing(time, vout, DELAY_LEVEL * vdd, start, output_rising)
        first = crossing(time, vout, (SLEW_LOW if output_rising else SLEW_HIGH) * vdd, start, output_rising)
        if out_middle is not None:
            delay = out_middle - middle
        if first is not None:
            last = crossing(time, vout, (SLEW_HIGH if output_rising else SLEW_LOW) * vdd, first, output_rising)
            if last is not None:
                slew = last - first
    end_value = float(numpy.interp(stop, time, vout))
    settled = abs(end_value - target) <= SETTLED * vdd if timed else True
    # ngspice gives the current into a source's positive node, so a supply's delivered current is its negative
    energy = -vdd * integral(time, waves["i(vdd)"], start, stop)
    charge = -integral(time, waves["i(vin)"], start, stop)
    return Edge(delay, slew, energy, charge, settled, stop - start)


@dataclass
class RunResult:
    run: Run
    points: list                 # Point per entry
    edges: list                  # (first Edge, second Edge) per point


def _pulse_senses(run):
    first_rising = run.start == 0
    outputs = []
    for event in run.events:
        if event.kind == "disable":
            outputs.append(event.edge == "fall")
        else:
            outputs.append(event.edge == "rise")
    return first_rising, outputs


def measure_release(waves, pin, vdd, on_until, start, stop, input_rising):
    """a disable edge: from the pin's mid-supply crossing until the current that the output stage drives into
    the held output has fallen to RELEASED of its value before the edge; the transition is its 80 to 20 % fall"""
    time = waves["time"]
    current = waves["i(vhold)"]
    middle = crossing(time, waves[f"v({pin})"], DELAY_LEVEL * vdd, start, input_rising)
    if middle is None:
        raise CharacteriseError(f"the input {pin} does not cross {DELAY_LEVEL * vdd:g} V after {start:g} s")
    before = (time >= on_until - 0.1e-9) & (time <= on_until)
    if not before.any():
        raise CharacteriseError("no time point before the disabling edge")
    on = float(numpy.mean(current[before]))
    if abs(on) < 1e-7:
        raise CharacteriseError(f"the output stage drives {on:.3g} A into the held output, too little to time its release")
    share = current / on
    half = crossing(time, share, RELEASED, start, False)
    high = crossing(time, share, SLEW_HIGH, start, False)
    low = crossing(time, share, SLEW_LOW, high if high is not None else start, False)
    end_share = float(numpy.interp(stop, time, share))
    settled = abs(end_share) <= SETTLED
    delay = half - middle if half is not None else None
    slew = low - high if high is not None and low is not None else None
    energy = -vdd * integral(time, waves["i(vdd)"], start, stop)
    charge = -integral(time, waves["i(vin)"], start, stop)
    return Edge(delay, slew, energy, charge, settled, stop - start)


def measure_run(run, points, folder, vdd):
    edges = []
    first_rising, output_rising = _pulse_senses(run)
    for index, point in enumerate(points):
        waves = read_raw(folder / f"p{index}.raw")
        r = ramp(point.slew) * 1e-9
        second_start = (DELAY_START + point.first) * 1e-9 + r
        stop = float(waves["time"][-1])
        pair = []
        for number, (start, end) in enumerate(((DELAY_START * 1e-9, second_start), (second_start, stop))):
            event = run.events[number]
            rising_in = first_rising if number == 0 else not first_rising
            if run.held:
                if event.kind == "disable":
                    pair.append(measure_release(waves, run.pin.lower(), vdd, start, start, end, rising_in))
                else:
                    pair.append(Edge(None, None, 0.0, 0.0, True, end - start))
                continue
            pair.append(measure_edge(waves, run.pin.lower(), run.output.lower(), vdd, start, end, rising_in,
                                     output_rising[number], event.kind in ("combinational", "enable")))
        edges.append(tuple(pair))
    return RunResult(run, list(points), edges)


def simulate(cell, ports, netlist, corner, run, points, folder):
    if folder.exists():
        shutil.rmtree(folder)
    deck(cell, ports, netlist, corner, run, points, folder)
    ngspice(folder)
    return measure_run(run, points, folder, corner.vdd)


# the plan of one cell at one corner

def probe_points(slews, loads_):
    # the four corners of the table, then the capacitance point
    corners_ = [(slews[0], loads_[0]), (slews[0], loads_[-1]), (slews[-1], loads_[0]), (slews[-1], loads_[-1])]
    i, j = CAPACITANCE_POINT
    window = {loads_[0]: PROBE_LIGHT_WINDOW_NS, loads_[-1]: PROBE_WINDOW_NS}
    return [Point(s, c, window[c], window[c], PROBE_STEP_NS) for s, c in corners_] + \
        [Point(slews[i], loads_[j], CAPACITANCE_WINDOW_NS, CAPACITANCE_WINDOW_NS, PROBE_STEP_NS)]


def settle_time(edge, point):
    """ns from the start of an edge's ramp until the output is within SETTLED of its rail"""
    r = ramp(point.slew)
    if edge.delay is None or edge.slew is None:
        return r
    tail = edge.slew * 1e9 * 1.7
    return r / 2 + edge.delay * 1e9 + edge.slew * 1e9 / 2 + tail


def _bilinear(t, u, w):
    # corners in the order of probe_points: (slew, load) low-low, low-high, high-low, high-high
    return t[0] * (1 - u) * (1 - w) + t[1] * (1 - u) * w + t[2] * u * (1 - w) + t[3] * u * w


def windows(probe, slews, loads_):
    """each table point's two windows and its largest step, from the probe's four corners"""
    corners_ = probe.edges[:4]
    measured = [e.slew for edges in corners_ for e in edges if e.slew is not None]
    fastest = min(measured) if measured else None
    out = {}
    for slew in slews:
        for load in loads_:
            u = (slew - slews[0]) / (slews[-1] - slews[0])
            w = (load - loads_[0]) / (loads_[-1] - loads_[0])
            halves = []
            for number in (0, 1):
                t = [settle_time(edges[number], p) for edges, p in zip(corners_, probe.points[:4])]
                halves.append(max(1.5 * _bilinear(t, u, w) + 0.05, ramp(slew) + 0.1))
            # the step follows the output's own edges, and never drops below a twentieth of the fastest
            step = 0.0
            if fastest is not None:
                slews_out = [_bilinear([edges[number].slew for edges in corners_], u, w) for number in (0, 1)
                             if all(edges[number].slew is not None for edges in corners_)]
                step = max(min(slews_out), fastest) * 1e9 / 20 if slews_out else fastest * 1e9 / 20
            out[(slew, load)] = Point(slew, load, halves[0], halves[1], step)
    return out


def passive_runs(topology):
    """runs in which a pin moves and no output does, for the input pins' own energy"""
    runs = []
    inputs = list(topology.inputs)
    values = [output_value(topology, output) for output in topology.outputs]
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for state in logic.states(others):
            if all(value({**state, pin: 0}) == value({**state, pin: 1}) for value in values):
                runs.append(Run(topology.outputs[0], pin, tuple(state.items()), 0,
                                (Event("passive", "rise"), Event("passive", "fall"))))
    return runs


def static_deck(cell, ports, netlist, corner, topology, folder):
    """leakage of every input state, one operating point each"""
    v = corner.vdd
    inputs = list(topology.inputs)
    lines = _head(f"{cell} leakage {corner.name}", netlist, corner)
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
    lines += [_instance(cell, ports), ".option method=gear", ".control"]
    sources = ["vdd"] + [f"v{pin.lower()}" for pin in inputs]
    for index, state in enumerate(logic.states(inputs)):
        lines += [f"alter v{pin.lower()} = {v * value:g}" for pin, value in state.items()]
        lines += ["op", f"echo state {index}"]
        lines += [f"print {source}#branch" for source in sources]
        lines.append("destroy all")
    _write(folder, lines)
    return sources


def read_leakage(text, topology, sources, vdd):
    """pW per input state, from the printed source currents"""
    inputs = list(topology.inputs)
    expected = list(logic.states(inputs))
    found = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"\s*state (\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            found[current] = {}
            continue
        match = re.match(r"\s*([\w.]+)#branch\s*=\s*(\S+)\s*$", line)
        if match and current is not None:
            try:
                found[current][match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"leakage: cannot read {line.strip()!r}")
    leakage = []
    for index, state in enumerate(expected):
        currents = found.get(index, {})
        missing = [s for s in sources if s not in currents]
        if missing:
            raise CharacteriseError(f"leakage: state {index} lacks the current of {', '.join(missing)}")
        levels = {"vdd": vdd, **{f"v{pin.lower()}": vdd * value for pin, value in state.items()}}
        # every source counts, the input drivers too
        watts = sum(-levels[s] * currents[s] for s in sources)
        leakage.append((state, watts * 1e12))
    return leakage


def off_capacitance_deck(cell, ports, netlist, corner, topology, output, folder, slew):
    """the output driven from outside while every enable holds it off: one run per state of the data pins"""
    v = corner.vdd
    three = logic.Expression(topology.three_state[output])
    inputs = list(topology.inputs)
    states_ = [s for s in logic.states(inputs) if three(s)]
    if not states_:
        raise CharacteriseError(f"{cell}: {output} is never off")
    r = ramp(slew)
    half = r + 1.0
    lines = _head(f"{cell} {output} off {corner.name}", netlist, corner)
    lines += [f"v{pin.lower()} {pin.lower()} 0 0" for pin in inputs]
    lines.append(f"vin {output.lower()} 0 pulse(0 {v:g} {DELAY_START:g}n {r:.6g}n {r:.6g}n {half:.6g}n 1000n)")
    lines += [_instance(cell, ports), ".option method=gear", ".control"]
    step = max(r / 20, 0.001)
    stop = clear_stop(DELAY_START + 2 * r + 2 * half, step)
    for index, state in enumerate(states_):
        lines += [f"alter v{pin.lower()} = {v * value:g}" for pin, value in state.items()]
        lines += [f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"write p{index}.raw v({output.lower()}) i(vin)", "destroy all"]
    _write(folder, lines)
    return states_, r, half


def read_off_capacitance(folder, states_, r, half, vdd):
    """pF, the charge over the swing on each edge, averaged over the states"""
    rises, falls = [], []
    for index, _ in enumerate(states_):
        waves = read_raw(folder / f"p{index}.raw")
        time = waves["time"]
        middle = (DELAY_START + r + half) * 1e-9
        rise = -integral(time, waves["i(vin)"], 0.0, middle)
        fall = -integral(time, waves["i(vin)"], middle, float(time[-1]))
        rises.append(rise / vdd * 1e12)
        falls.append(-fall / vdd * 1e12)
    return rises, falls


@dataclass
class Tables:
    arcs: list                     # (Arc, {edge: (Run, event index)})
    results: dict                  # Run -> RunResult of the full table
    probes: dict                   # Run -> RunResult of the probe points
    passive: dict                  # Run -> RunResult over the slews
    leakage: list                  # (state, pW)
    off_capacitance: dict          # output -> (rises, falls) in pF
    slews: tuple
    loads: tuple
    ngspice_runs: int = 0


def _event_index(run, kind, edge):
    for number, event in enumerate(run.events):
        if event.kind == kind and event.edge == edge:
            return number
    raise CharacteriseError(f"{run.name} has no {kind} {edge} event")


ARC_EVENT = {"combinational": "combinational", "three_state_enable": "enable", "three_state_disable": "disable"}


def characterise(topology, corner, netlist, work, jobs=1, log=print):
    cell = topology.name
    ports = subcircuit(netlist, cell, topology.ports)
    strength = drive(cell)
    slews, loads_ = SLEWS, loads(strength)
    found = arcs(topology)
    runs = []
    for arc in found:
        for group in arc.runs.values():
            for run in group:
                if run not in runs:
                    runs.append(run)
    holds = [run for run in runs if run.held]
    runs = [run for run in runs if not run.held]
    passive = passive_runs(topology)
    work = Path(work)
    count = 0

    def job(kind, run, points, folder):
        return kind, run, simulate(cell, ports, netlist, corner, run, points, folder)

    # probes, passive pins, leakage and off capacitance at once
    probes, passives, released = {}, {}, {}
    short = [Point(s, loads_[0], ramp(s) + 0.5, ramp(s) + 0.5) for s in slews]
    # a held output makes the disable tables independent of load, so they need one column
    column = [Point(s, loads_[0], ramp(s) + 1.0, ramp(s) + 1.0, min(ramp(s) / 20, 0.002)) for s in slews]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(job, "probe", run, probe_points(slews, loads_), work / "probe" / run.name)
                   for run in runs]
        futures += [pool.submit(job, "passive", run, short, work / "passive" / run.name) for run in passive]
        futures += [pool.submit(job, "held", run, column, work / "held" / run.name) for run in holds]
        static = work / "leakage"
        if static.exists():
            shutil.rmtree(static)
        sources = static_deck(cell, ports, netlist, corner, topology, static)
        futures.append(pool.submit(lambda: ("leakage", None, ngspice(static))))
        off = {}
        for output in topology.outputs:
            if output in topology.three_state:
                folder = work / f"off_{output}"
                if folder.exists():
                    shutil.rmtree(folder)
                off[output] = (folder, off_capacitance_deck(cell, ports, netlist, corner, topology, output, folder,
                                                            slews[CAPACITANCE_POINT[0]]))
                futures.append(pool.submit(lambda f=folder: ("off", None, ngspice(f))))
        leakage_text = None
        for future in futures:
            kind, run, result = future.result()
            count += 1
            if kind == "probe":
                probes[run] = result
            elif kind == "passive":
                passives[run] = result
            elif kind == "held":
                released[run] = result
            elif kind == "leakage":
                leakage_text = result
    leakage = read_leakage(leakage_text, topology, sources, corner.vdd)
    off_capacitance = {output: read_off_capacitance(folder, *spec, corner.vdd) for output, (folder, spec) in off.items()}

    # a probe whose output has not settled runs again with three times its windows, once
    late = [run for run, result in probes.items() if not all(e.settled for edges in result.edges for e in edges)]
    if late:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(job, "probe", run, [Point(p.slew, p.load, 3 * p.first, 3 * p.second, p.step)
                                                       for p in probes[run].points], work / "probe_again" / run.name)
                       for run in late]
            for future in futures:
                _, run, result = future.result()
                count += 1
                probes[run] = result
        log(f"{cell} {corner.name}: {len(late)} probes ran again with longer windows")
    for run, result in list(probes.items()) + list(released.items()):
        for point, edges in zip(result.points, result.edges):
            if not all(edge.settled for edge in edges):
                raise CharacteriseError(f"{cell} {corner.name} {run.name}: the output does not settle within "
                                        f"{point.first} ns at slew {point.slew} ns and load {point.load} pF")

    # the slowest side state of each table, at the four corners
    chosen = []
    for arc in found:
        kind = ARC_EVENT[arc.kind]
        picks = {}
        for edge, candidates in arc.runs.items():
            delays = {}
            for run in candidates:
                if run.held:
                    delays[run] = [e[1].delay for e in released[run].edges]
                    continue
                number = _event_index(run, kind, edge)
                delays[run] = [e[number].delay for e in probes[run].edges[:4]]
                if None in delays[run]:
                    raise CharacteriseError(f"{cell} {corner.name} {run.name}: no {edge} delay at a probe point")
            run = slowest(candidates, delays)
            picks[edge] = (run, 1 if kind == "disable" else _event_index(run, kind, edge))
            if len(candidates) > 1:
                log(f"{cell} {corner.name}: {arc.pin}->{arc.output} {arc.kind} {edge} from "
                    f"{run.name}, the slowest of {len(candidates)} side states")
        chosen.append((arc, picks))
    needed = []
    for _, picks in chosen:
        for run, _ in picks.values():
            if run not in needed and not run.held:
                needed.append(run)

    # full tables
    results = dict(released)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for run in needed:
            grid = windows(probes[run], slews, loads_)
            points = [grid[(s, c)] for s in slews for c in loads_]
            futures.append(pool.submit(job, "table", run, points, work / "table" / run.name))
        for future in futures:
            _, run, result = future.result()
            count += 1
            results[run] = result

    # points whose output had not settled run again with three times the windows
    retries = {}
    for run, result in results.items():
        if run.held:
            continue
        late = [i for i, edges in enumerate(result.edges) if not all(e.settled for e in edges)]
        if late:
            retries[run] = late
    if retries:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = []
            for run, late in retries.items():
                points = [results[run].points[i] for i in late]
                points = [Point(p.slew, p.load, 3 * p.first, 3 * p.second) for p in points]
                futures.append(pool.submit(job, "retry", run, points, work / "retry" / run.name))
            for future in futures:
                _, run, result = future.result()
                count += 1
                for i, edges in zip(retries[run], result.edges):
                    if not all(e.settled for e in edges):
                        point = results[run].points[i]
                        raise CharacteriseError(f"{cell} {corner.name} {run.name}: the output does not settle at "
                                                f"slew {point.slew} ns and load {point.load} pF")
                    results[run].edges[i] = edges
                    results[run].points[i] = result.points[retries[run].index(i)]
        log(f"{cell} {corner.name}: {sum(len(v) for v in retries.values())} points ran again with longer windows")

    for arc, picks in chosen:
        for edge, (run, number) in picks.items():
            for point, edges in zip(results[run].points, results[run].edges):
                if edges[number].delay is None or edges[number].slew is None:
                    raise CharacteriseError(f"{cell} {corner.name} {run.name}: no {edge} edge of {arc.output} at "
                                            f"slew {point.slew} ns and load {point.load} pF")
    return Tables(chosen, results, probes, passives, leakage, off_capacitance, slews, loads_, count)


# Liberty

def _f(value):
    return f"{value:.6g}"


def _values(rows):
    return "values ( \\\n" + ", \\\n".join(f'  "{", ".join(_f(v) for v in row)}"' for row in rows) + " );"


def _block(name, template, tables, rows, indent):
    pad = " " * indent
    slews, loads_ = tables.slews, tables.loads
    return [f"{pad}{name} ({template}) {{",
            f'{pad}  index_1 ("{", ".join(_f(s) for s in slews)}");',
            f'{pad}  index_2 ("{", ".join(_f(c) for c in loads_)}");',
            *[f"{pad}  {line}" for line in _values(rows).splitlines()],
            f"{pad}}}"]


def _grid(tables, run, number, pick):
    result = tables.results[run]
    width = len(tables.loads)
    if run.held:
        # one value a slew, the same at every load
        return [[pick(edges[number], point)] * width for point, edges in zip(result.points, result.edges)]
    flat = [pick(edges[number], point) for point, edges in zip(result.points, result.edges)]
    return [flat[i:i + width] for i in range(0, len(flat), width)]


def _leak_of(tables):
    return {tuple(sorted(state.items())): pw for state, pw in tables.leakage}


def _state_after(run, number):
    values = dict(run.state)
    first = 1 - run.start
    values[run.pin] = first if number == 0 else run.start
    return tuple(sorted(values.items()))


def internal_energy(edge, point, run, number, vdd, leak, charges_load):
    """pJ: the supply's energy over the window, less leakage and the load's CV2 where the edge charges it"""
    watts = leak[_state_after(run, number)] * 1e-12
    energy = edge.energy - watts * edge.duration
    if charges_load:
        energy -= point.load * 1e-12 * vdd * vdd
    return energy * 1e12


def _capacitance(rises, falls):
    rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
    return [f"      capacitance : {_f((rise + fall) / 2)};",
            f"      rise_capacitance : {_f(rise)};",
            f"      rise_capacitance_range ({_f(min(rises))}, {_f(max(rises))});",
            f"      fall_capacitance : {_f(fall)};",
            f"      fall_capacitance_range ({_f(min(falls))}, {_f(max(falls))});"]


def _passive(edge, slews, values):
    return [f"        {edge}_power (vimux_passive) {{",
            f'          index_1 ("{", ".join(_f(s) for s in slews)}");',
            f'          values ("{", ".join(_f(v) for v in values)}");',
            "        }"]


def fragment(topology, corner, tables, area, strength):
    cell = topology.name
    vdd = corner.vdd
    leak = _leak_of(tables)
    template = f"vimux_delay_ds{strength}"
    power = f"vimux_power_ds{strength}"
    lines = [f"  cell ({cell}) {{",
             f"    area : {_f(area)};",
             f'    cell_footprint : "{footprint(cell)}";',
             f"    cell_leakage_power : {_f(sum(pw for _, pw in tables.leakage) / len(tables.leakage))};"]
    for state, pw in tables.leakage:
        lines += ["    leakage_power () {",
                  f"      value : {_f(pw)};",
                  f'      when : "{logic.condition(state)}";',
                  "    }"]
    for output in topology.outputs:
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{topology.functions[output]}";']
        if output in topology.three_state:
            lines.append(f'      three_state : "{topology.three_state[output]}";')
            lines += _capacitance(*tables.off_capacitance[output])
        lines += [f"      max_capacitance : {_f(tables.loads[-1])};",
                  f"      min_capacitance : {_f(tables.loads[0])};"]
        powers = []
        for arc, picks in tables.arcs:
            if arc.output != output:
                continue
            lines += ["      timing () {",
                      f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.kind};"]
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge not in picks:
                    continue
                run, number = picks[edge]
                lines += _block(f"cell_{edge}", template, tables,
                                _grid(tables, run, number, lambda e, p: e.delay * 1e9), 8)
                lines += _block(f"{edge}_transition", template, tables,
                                _grid(tables, run, number, lambda e, p: e.slew * 1e9), 8)
            lines.append("      }")
            if arc.kind != "three_state_disable":
                powers.append((arc, picks))
        for arc, picks in powers:
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for edge in ("rise", "fall"):
                if edge not in picks:
                    continue
                run, number = picks[edge]
                charges = edge == "rise"
                lines += _block(f"{edge}_power", power, tables,
                                _grid(tables, run, number,
                                      lambda e, p, run=run, number=number, charges=charges:
                                      internal_energy(e, p, run, number, vdd, leak, charges)), 8)
            lines.append("      }")
        lines.append("    }")
    for pin in topology.inputs:
        rises, falls = [], []
        for run, result in list(tables.probes.items()) + list(tables.passive.items()):
            if run.pin != pin:
                continue
            index = CAPACITANCE_PROBE if run in tables.probes else CAPACITANCE_POINT[0]
            edges = result.edges[index]
            first_rising = run.start == 0
            for number, edge in enumerate(edges):
                rising = first_rising if number == 0 else not first_rising
                (rises if rising else falls).append(abs(edge.charge) / vdd * 1e12)
        lines += [f"    pin ({pin}) {{", "      direction : input;", *_capacitance(rises, falls),
                  f"      max_transition : {_f(tables.slews[-1])};"]
        disabling = [(run, result) for run, result in tables.results.items()
                     if run.pin == pin and not run.held and run.events[1].kind == "disable"]
        if disabling:
            # a disable moves no output, so its energy goes with the enable pin's own edge
            off_rising = disabling[0][0].start == 1
            width = len(tables.loads)
            values = []
            for index in range(len(tables.slews)):
                energies = [internal_energy(result.edges[index * width][1], result.points[index * width], run, 1,
                                            vdd, leak, False) for run, result in disabling]
                values.append(sum(energies) / len(energies))
            lines.append("      internal_power () {")
            for edge in ("rise", "fall"):
                lines += _passive(edge, tables.slews, values if (edge == "rise") == off_rising else [0.0] * len(values))
            lines.append("      }")
        for run, result in tables.passive.items():
            if run.pin != pin:
                continue
            lines += ["      internal_power () {", f'        when : "{logic.condition(dict(run.state))}";']
            for number, edge in enumerate(("rise", "fall")):
                lines += _passive(edge, tables.slews, [internal_energy(e[number], p, run, number, vdd, leak, False)
                                                       for p, e in zip(result.points, result.edges)])
            lines.append("      }")
        lines.append("    }")
    lines += ["  }", ""]
    return "\n".join(lines)


FOOTPRINTS = {"vimux_mux2_": "mux2", "vimux_mux4_": "mux4", "vimux_mux2i_": "mux2i", "vimux_mux4i_": "mux4i",
              "vimux_einv_": "einv", "vimux_ebuf_": "ebuf", "vimux_xor2_": "xor2", "vimux_xnor2_": "xnor2"}


def footprint(cell):
    for prefix, name in FOOTPRINTS.items():
        if cell.startswith(prefix):
            return name
    raise CharacteriseError(f"{cell}: no footprint")
