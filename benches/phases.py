"""Switch phases at the MDAC and sampler pins, each switch judged at its own turn-on voltage in a whole conversion."""

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy

from benches import converter, waves

LEVEL = 0.5219              # keeps the residue near the thresholds, so the decisions toggle
# The MDAC is listed too, because a drawn MDAC comes as one flat extraction with its stage inside, where the stage's
# own nets are named with the instance in front (xstage_t12xe).
CELLS = ("imacyc_stage", "imacyc_sampler", "imacyc_mdac")
SWITCH_LINES = {"t12v", "t12xe", "t3v", "t3xe", "rst", "rstb", "b1o", "b1ob", "b2o", "b2ob", "dup", "dupb", "dmid",
                "dmidb", "ddn", "ddnb", "s", "sb", "cals", "calsb"}
EARLY_LINES = {"t12v", "t3v", "t12xe", "t3xe"}
SUPPLIES = {"0", "vdda", "vddd"}
SHORTEST = 50e-12           # shorter overlaps are edge noise
# The gaps are judged to tens of picoseconds, which the whole-converter options (converter.FAST) do not keep: with
# XSPICE's truncation tolerance at 10 and reltol at 1e-3 together, the clock generator's edges at ss_cold came out up
# to 0.6 ns late, and the largest gap read 2.566 ns against 1.961 ns at reltol = 1e-4, and moved by up to 0.3 ns
# from one phase boundary to the next. Either tolerance at its tighter value alone gives the gaps within 15 ps of
# reltol = 1e-4; this one took 5.3 CPU minutes at ss_cold against 1.7 with converter.FAST.
TIMING = ".options klu reltol=1e-3\n"


class PhaseError(converter.SimulationError):
    """Switch waveforms that can't be judged."""


@dataclasses.dataclass(frozen=True)
class Switch:
    path: str               # instance path, as ngspice names it
    model: str
    drain: str
    gate: str
    source: str

    @property
    def vector(self):
        return f"@m.{self.path}.m{self.model}"

    @property
    def name(self):
        return self.path.removeprefix("xdut.")


def lines_of(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.sub(r"'[^']*'|\{[^}]*\}", "x", line.split("$")[0]).rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in lines_of(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def instance(words):
    """(nodes, subcircuit) of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def logic_nets(body):
    """Nets in a cell that drive a gate there and are pulled to a supply there: local logic, not signal."""
    gates, pulled = set(), set()
    for words in body:
        if words[0].startswith("x"):
            nodes, model = instance(words)
            if re.match(r"sky130_fd_pr__[np]fet", model) and len(nodes) == 4:
                drain, gate, source, _ = nodes
                gates.add(gate)
                pulled |= {drain} if source in SUPPLIES | {"vss", "vdda"} else set()
                pulled |= {source} if drain in SUPPLIES | {"vss", "vdda"} else set()
    return gates & pulled


def switches(text, top_nodes, top="imacyc"):
    """Every switch in the stage and sampler cells under the converter instance xdut, with global net names."""
    definitions = subcircuits(text)
    found = []

    def walk(name, path, mapping, inside):
        ports, body = definitions[name]
        local = dict(zip(ports, mapping))
        logic = logic_nets(body) if inside else set()

        def net(node):
            return local.get(node, f"{path}.{node}")

        for words in body:
            if not words[0].startswith("x"):
                continue
            nodes, model = instance(words)
            if model in definitions:
                walk(model, f"{path}.{words[0]}", [net(node) for node in nodes], inside or model in CELLS)
            elif inside and re.match(r"sky130_fd_pr__[np]fet", model) and len(nodes) == 4:
                drain, gate, source, _ = nodes
                channel = {net(drain), net(source)}
                if local_name(gate) in SWITCH_LINES and not channel & SUPPLIES and not {drain, source} & logic:
                    found.append(Switch(f"{path}.{words[0]}", model, net(drain), net(gate), net(source)))

    if top not in definitions:
        raise PhaseError(f"no {top} in the deck")
    walk(top, "xdut", top_nodes, False)
    if not found:
        raise PhaseError("no switches found in the stage or the sampler")
    return found


def local_name(node):
    """A net's name inside its leaf, with the instance names of a flat extraction taken off."""
    return re.sub(r"^(x[a-z0-9]+_)+", "", node)


def overdrive(gate_source, drain_source, threshold):
    """Gate voltage past the threshold, against the lower channel terminal (upper for PMOS).

    ngspice gives vgs and vds of a PMOS with the sign turned, and its vth positive, so one rule serves both.
    """
    return numpy.asarray(gate_source) - numpy.minimum(numpy.asarray(drain_source), 0) - numpy.asarray(threshold)


def line(switch):
    """The switch line driving a device, its complement (the same name ending in b) counted as the line."""
    name = switch.gate.rsplit(".", 1)[-1]
    return name[:-1] if name.endswith("b") and name[:-1] in SWITCH_LINES else name


def gates(found, drives):
    """Devices on the same two nets and one line act as one switch (a transmission gate): on when either half is.

    Returns ({switch: overdrive}, {switch: its two nets}, {switch: its line}).
    """
    groups = {}
    for switch in found:
        groups.setdefault((frozenset((switch.drain, switch.source)), line(switch)), []).append(switch.name)
    names = {key: "/".join(sorted(members)) for key, members in groups.items()}
    combined = {names[key]: numpy.max([drives[member] for member in members], axis=0) for key, members in groups.items()}
    return combined, {names[key]: set(key[0]) for key in groups}, {names[key]: key[1] for key in groups}


def boundary_gap(time, drives, edge, reach, leaving=None):
    """Time from the last switch turning off to the first turning on across one phase boundary.

    Switches off `reach` before the edge and on `reach` after it turn on there, and the reverse turn off; only
    those named in `leaving` count as turning off, where it is given.
    Returns (gap, last off, first on), or None where nothing turns on or nothing turns off.
    """
    before, after = edge - reach, edge + reach
    offs, ons = {}, {}
    for name, values in drives.items():
        was, now = waves.value_at(time, values, before) > 0, waves.value_at(time, values, after) > 0
        if was == now:
            continue
        crossings = [at for at in waves.crossings(time, values, 0.0, rising=now) if before < at < after]
        if not crossings:
            raise PhaseError(f"{name} changes state near {edge * 1e9:.1f} ns with no crossing")
        if now:
            ons[name] = crossings[0]
        elif leaving is None or name in leaving:
            offs[name] = crossings[-1]
    if not ons or not offs:
        return None
    last = max(offs, key=offs.get)
    first = min(ons, key=ons.get)
    return ons[first] - offs[last], last, first


def overlaps(time, drives, nets, middles, start=None, stop=None):
    """Pairs of switches on one net, never on together in the middle of a phase, that conduct together from start to stop."""
    state = {name: [waves.value_at(time, values, at) > 0 for at in middles] for name, values in drives.items()}
    inside = (numpy.asarray(time) >= (start if start is not None else -numpy.inf)) & (numpy.asarray(time) <= (stop if stop is not None else numpy.inf))
    if inside.sum() < 2:
        raise PhaseError("the overlap window holds no samples")
    found = []
    names = sorted(drives)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if not nets[first] & nets[second] or any(a and b for a, b in zip(state[first], state[second])):
                continue
            count = waves.overlaps(numpy.asarray(time)[inside], drives[first][inside], drives[second][inside], 0.0, SHORTEST)
            found += [(first, second)] * count
    return found


def main():
    values = converter.corner()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/phases"))
    folder.mkdir(parents=True, exist_ok=True)
    run = converter.Run("phases", [converter.Conversion(LEVEL)])
    text = converter.deck(run, values, folder, TIMING)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = re.search(r"(?im)^xdut\s+(.*?)\s+imacyc\s*$", text.replace("\n+", " "))
    if not top:
        raise PhaseError("the deck has no converter instance xdut")
    found = switches(text + "\n" + netlist, top[1].lower().split())

    vectors = [f"{switch.vector}[{quantity}]" for switch in found for quantity in ("vgs", "vds", "vth")]
    control = text.index(".control")
    text = text[:control] + "\n".join([".control", "set num_threads=1", "save clk " + " ".join(vectors), "run",
                                       "wrdata switches.txt clk " + " ".join(vectors), ".endc", ".end", ""])
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", log):
        raise PhaseError(f"the run failed (exit {done.returncode}); see {folder / 'run.log'}")
    judge(converter.read_waves(folder / "switches.txt", ["clk", *vectors], "phases"), found, values)


def judge(record, found, values):
    time = record["time"]
    drives, nets, lines = gates(found, {switch.name: overdrive(*(record[f"{switch.vector}[{quantity}]"] for quantity in ("vgs", "vds", "vth")))
                                        for switch in found})

    # Phase boundaries of the conversion, clock 0 to clock 11. The smallest gap counts every switch, and the
    # largest only those on the phases themselves: the early lines open ahead of the phase by design.
    period = 1 / values["fclk"]
    first = converter.edge(converter.FIRST_CLOCK0, values)
    late = {name for name, driver in lines.items() if driver not in EARLY_LINES}
    smallest, largest = [], []
    for edge in [first + step * period / 2 for step in range(2 * converter.CLOCKS + 1)]:
        every = boundary_gap(time, drives, edge, period / 4)
        if every:
            smallest.append(every[0])
            print(f"{edge * 1e9:8.2f} ns: {every[0] * 1e9:6.3f} ns from {every[1]} off to {every[2]} on")
        phase = boundary_gap(time, drives, edge, period / 4, late)
        if phase:
            largest.append(phase[0])
            print(f"{'':8s}    {phase[0] * 1e9:6.3f} ns from {phase[1]} off, on the phase")
    if not smallest or not largest:
        raise PhaseError("no phase boundary has switches turning both on and off")

    # The lines settle from the operating point before the first clock, so only the conversion counts.
    middles = [first + (step + 0.5) * period / 2 for step in range(2 * converter.CLOCKS)]
    pairs = overlaps(time, drives, nets, middles, first - period / 4, first + (converter.CLOCKS + 0.25) * period)
    for pair in pairs:
        print(f"overlap: {pair[0]} and {pair[1]}")

    converter.log_figure("gap_min_ns", min(smallest) * 1e9, 4)
    converter.log_figure("gap_max_ns", max(largest) * 1e9, 4)
    converter.log_figure("overlaps", len(pairs))
    converter.log_figure("switches", len(found))


if __name__ == "__main__":
    main()
