"""Residue settling of the MDAC, each worst step against the same step with its phase ten times longer."""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess

import numpy

from benches import converter, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENT = ROOT / "build" / "xschem" / "imacyc_mdac.spice"
CELLS = ("imacyc_mdac", "imacyc_stage", "imacyc_ota", "imacyc_cmfb", "imacyc_bias", "imacyc_comp", "imacyc_ladder")

# Phase timing at the driver inputs, as the clock generator makes it
GAP = 1.2e-9                # non-overlap between P1 and P2
ADVANCE = 1e-9              # early lines (T12V, T3V) fall this far ahead of their phase
RAMP = 0.1e-9
STRETCH = 10                # the long run's phase against a conversion's

AMPLIFY_AT = 32e-9
# Every reading is taken 1 ns before the early line starts to fall at its driver's input. The driver's own
# delay comes on top, so no gate has moved yet and the residue carries no edge feedthrough: 0.2 ns before
# the edge the output already carries about 0.1 mV of it, which is no settling error.
CLEARANCE = 1e-9
# The long run's last 100 ns may move this much and no more. At ff_hot a d = 0 amplify still creeps by about
# 20 uV there, a thirtieth of the settling limit.
FLAT = 30e-6
FLAT_SPAN = 100e-9
SAME_START = 10e-6          # both runs of a step must agree this closely where they part

# At reltol = 1e-4 a held output drifted by 0.15 mV over a 400 ns phase at ss_cold, which is numerical charge
# error on the floating summing nodes, not settling; at 1e-5 it moves by about 10 uV.
OPTIONS = ".options klu reltol=1e-5"

LINES = ("rst", "t12v", "t12x", "t3v", "t3x", "b1o", "b2o", "dup", "dmid", "ddn", "p1", "p2")
COMPLEMENTED = ("rst", "b1o", "b2o", "dup", "dmid", "ddn", "p1", "p2")
EARLY = ("t12v", "t3v")
DAC = {1: "dup", 0: "dmid", -1: "ddn"}
PROBES = ("outp", "outn", "p1", "p2", "t12v", "t3v")

# Switches closed in each kind of half clock, besides the phase line itself
CLOSED = {
    ("reset", 1): {"rst", "t12v", "b1o", "b2o"},
    ("reset", 2): {"rst", "t12v", "t3v", "b1o", "b2o"},
    ("float", 1): {"rst"},
    ("float", 2): {"rst", "t3v"},
    ("flip", 1): {"t12x", "b1o", "b2o"},
    ("flip", 2): {"t12x", "b1o", "b2o", "t3v"},
    ("hold", 1): {"t3x", "t12v", "b1o", "b2o"},
    ("amplify", 2): {"t12x", "b1o", "t3v"},
}

# The radix and DAC step the stage is drawn for, to check the bench's decisions against the residues
RADIX = 1.95
STEP = 0.76
RANGE = 0.78
THRESHOLD = (0.14, 0.26)    # 200 mV with the 60 mV threshold budget either way


@dataclasses.dataclass(frozen=True)
class Slot:
    kind: str
    phase: int
    decision: int = None
    forced: bool = False

    @property
    def lines(self):
        closed = CLOSED[self.kind, self.phase] | {f"p{self.phase}"}
        return closed | {DAC[self.decision]} if self.kind == "amplify" else closed


def program():
    """Half clocks of the run, from a reset into a calibration-like start and a flip-around of -D.

    The bench sets every decision. From -D the residue creeps out over four amplifications with d = -1, so the
    chain reaches -0.22 V, where d = 0 and then d = -1 give the larger steps of their kind. The chain is kept short
    because a fixed decision sequence doubles any residue error at every amplification.
    """
    slots = [Slot("reset", 2), Slot("reset", 1), Slot("reset", 2)]
    slots += [Slot("float", 1), Slot("flip", 2), Slot("flip", 1), Slot("amplify", 2, 1, forced=True)]
    slots += [Slot("hold", 1), Slot("float", 2), Slot("float", 1), Slot("flip", 2), Slot("flip", 1)]
    for index, decision in enumerate((-1, -1, -1, -1, 0, -1)):
        slots += [Slot("hold", 1)] * (index > 0) + [Slot("amplify", 2, decision)]
    return slots + [Slot("hold", 1)]


def timing(slots, values, longer=None):
    """(start, end) of every half clock; the one numbered `longer` lasts STRETCH times as long."""
    half = 0.5 / values["fclk"]
    edges, start = [], 0.0
    for index, _ in enumerate(slots):
        end = start + half * (STRETCH if index == longer else 1)
        edges.append((start, end))
        start = end
    return edges


def read_time(slot, edge):
    """Where a half clock with an early line is read."""
    if not slot.lines & set(EARLY):
        raise converter.SimulationError(f"a {slot.kind} phase has no early line to be read against")
    return edge[1] - ADVANCE - CLEARANCE


def waveform(slots, edges, line):
    """PWL points of one switch line at its driver's input, 0 or 1; the first half clock holds from time 0."""
    points = [(0.0, int(line in slots[0].lines))]
    for index, (slot, (start, end)) in enumerate(zip(slots, edges)):
        if line not in slot.lines:
            continue
        if index:
            points += [(start + GAP, 0), (start + GAP + RAMP, 1)]
        fall = end - (ADVANCE if line in EARLY else 0)
        points += [(fall, 1), (fall + RAMP, 0)]
    return points


def latch_waveform(slots, edges):
    """The comparators evaluate from the fall of P2 until P2 rises again."""
    points = [(0.0, int(slots[0].phase == 1))]
    for index, (slot, (start, end)) in enumerate(zip(slots, edges)):
        if slot.phase == 2:
            if index:
                points += [(start + GAP, 1), (start + GAP + RAMP, 0)]
            points += [(end, 0), (end + RAMP, 1)]
    return points


def pwl(points, high):
    return " ".join(f"{time:.6e} {level * high:.6g}" for time, level in points)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def parent(netlist):
    """The MDAC's own definition where the cells' netlist lacks it: a drawn MDAC comes whole, flat."""
    defined = subcircuits(netlist)
    if "imacyc_mdac" in defined:
        return ""
    if not PARENT.exists():
        raise converter.SimulationError(f"{PARENT} is missing: run make netlist")
    found = re.search(r"(?ims)^\.subckt\s+imacyc_mdac\s.*?^\.ends\b[^\n]*\n", PARENT.read_text())
    if not found:
        raise converter.SimulationError(f"{PARENT} does not define imacyc_mdac")
    missing = [cell for cell in CELLS if cell != "imacyc_mdac" and cell not in defined]
    if missing:
        raise converter.SimulationError(f"the cells' netlist lacks {', '.join(missing)}: list them in the bench's cell key")
    return found[0]


def circuit(name, slots, edges, values, netlist):
    vdd = values["vdd"]
    lines = [f"* imacyc MDAC settling, {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', parent(netlist),
             "* supplies and references, 50 Ohm and 20 pF at each pin", f"vdda vdda 0 {vdd}", "vpd pd 0 0"]
    for pin in ("vrefp", "vrefn", "vcm", "vcmi"):
        lines += [f"v{pin} {pin}_source 0 {values[pin]}", f"r{pin} {pin}_source {pin} 50", f"c{pin} {pin} 0 20p"]

    lines += ["", "* MDAC, its bias, and the sub-ADC as its load",
              "xbias vdda 0 pd ip1 ip2 in1 in2 imacyc_bias",
              "xmdac vdda 0 b1p b2p b1n b2n outp outn vrefp vrefn vcm vcmi pd rst rstb t12v t12x t3v t3x b1o b1ob b2o b2ob",
              "+ dup dupb dmid dmidb ddn ddnb p1 p1b p2 p2b ip1 ip2 in1 in2 imacyc_mdac",
              "xladder vdda 0 vrefp vrefn tp tn pd imacyc_ladder",
              "xcompp vdda 0 outp outn tp tn latch qp qpb imacyc_comp",
              "xcompn vdda 0 outp outn tn tp latch qn qnb imacyc_comp",
              "xqp qp 0 0 vdda vdda qp_load sky130_fd_sc_hd__buf_1",
              "xqn qn 0 0 vdda vdda qn_load sky130_fd_sc_hd__buf_1",
              "", "* switch lines through kit drivers"]
    drives = [(line, waveform(slots, edges, line)) for line in LINES]
    drives += [(f"{line}b", [(time, 1 - level) for time, level in points]) for line, points in drives if line in COMPLEMENTED]
    drives.append(("latch", latch_waveform(slots, edges)))
    for line, points in drives:
        lines += [f"v{line} {line}_in 0 pwl({pwl(points, vdd)})",
                  f"x{line} {line}_in 0 0 vdda vdda {line} sky130_fd_sc_hd__buf_2"]

    body = "\n".join(lines)
    return body + "\n" + converter._kit_cells(body, subcircuits(body + netlist))


def run(folder, name, text, output):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode or errors or not (folder / output).exists():
        raise converter.SimulationError(f"run {name} failed (exit {done.returncode}): {errors[:2]}; see {folder / 'run.log'}")
    return folder / output


def starting_point(slots, edges, values, netlist, folder):
    """The CMFB's bias reference, from an operating point of the reset state.

    The sense capacitors leave CMC floating at DC, so the transient starts from CMC held at the CMFB's reference
    and the outputs at VCM, which is the charge the refresh capacitors keep in steady state.
    """
    text = circuit("operating point", slots, edges, values, netlist)
    path = run(folder, "op", "\n".join([text, "", ".control", "set num_threads=1", "op", "wrdata op.txt v(ip1)", ".endc", ".end", ""]), "op.txt")
    try:
        reference = float(numpy.loadtxt(path, ndmin=2)[0, 1])
    except (OSError, ValueError, IndexError) as error:
        raise converter.SimulationError(f"no CMFB reference in {path}: {error}") from None
    if not 0.2 < reference < values["vdd"] - 0.2:
        raise converter.SimulationError(f"the CMFB reference sits at {reference:.3f} V: the bias did not start")
    return reference


def simulate(name, slots, edges, values, netlist, folder, reference):
    text = circuit(name, slots, edges, values, netlist)
    probes = " ".join(PROBES)
    path = run(folder, name, "\n".join([text, "", f".ic v(xmdac.cmc)={reference:.6f} v(outp)={values['vcm']} v(outn)={values['vcm']}",
                                       OPTIONS, f".tran 0.2n {edges[-1][1]:.6e}", ".control", "set num_threads=1", f"save {probes}", "run",
                                       f"wrdata probes.txt {probes}", ".endc", ".end", ""]), "probes.txt")
    record = converter.read_waves(path, PROBES, f"run {name}")
    return record["time"], record["outp"] - record["outn"], record


def phase_start(record, slot, edge, vdd):
    """Rise of the phase line at the MDAC pin."""
    rises = [time for time in waves.crossings(record["time"], record[f"p{slot.phase}"], vdd / 2) if edge[0] <= time < edge[0] + 0.25 * (edge[1] - edge[0])]
    if not rises:
        raise converter.SimulationError(f"P{slot.phase} does not rise at the MDAC pin after {edge[0] * 1e9:.1f} ns")
    return rises[0]


def check_decisions(slots, edges, time, residue):
    """Every residue in range, and every decision one that comparators inside their budget could make."""
    for index, slot in enumerate(slots):
        if slot.kind != "amplify":
            continue
        before = waves.value_at(time, residue, edges[index][0])
        after = waves.value_at(time, residue, read_time(slot, edges[index]))
        low, high = THRESHOLD
        allowed = {1: before > low, 0: abs(before) < high, -1: before < -low}[slot.decision]
        if not slot.forced and not allowed:
            raise converter.SimulationError(f"d = {slot.decision:+d} on a residue of {before:.3f} V at {edges[index][0] * 1e9:.0f} ns is no comparator's decision")
        if abs(after) > RANGE:
            raise converter.SimulationError(f"the residue left the range: {after:.3f} V at {edges[index][1] * 1e9:.0f} ns")


def main():
    values = converter.corner()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/settle"))
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    slots = program()
    edges = timing(slots, values)
    reference = starting_point(slots, edges, values, netlist, folder)
    time, residue, record = simulate("conversion", slots, edges, values, netlist, folder, reference)
    check_decisions(slots, edges, time, residue)

    # Residue and common mode where each half clock is read. The CMFB takes the reset clocks to pull the common
    # mode in from the operating point, about 70 mV away at ss_hot.
    print("half clock, kind, d, residue (V), output common mode (V)")
    for index, (slot, edge) in enumerate(zip(slots, edges)):
        if slot.lines & set(EARLY):
            at = read_time(slot, edge)
            common = (waves.value_at(time, record["outp"], at) + waves.value_at(time, record["outn"], at)) / 2
            print(f"{index:3d} {slot.kind:8s} {'' if slot.decision is None else f'{slot.decision:+d}':3s} {waves.value_at(time, residue, at):+.5f} {common:.4f}")
            if slot.kind != "reset" and abs(common - values["vcm"]) > 0.05:
                raise converter.SimulationError(f"output common mode {common:.3f} V in half clock {index}: the OTA or its bias is not working")

    # worst steps: the largest of each amplify kind and decision, and the hold that moves most
    steps = {}
    for index, slot in enumerate(slots):
        if slot.kind not in ("flip", "amplify", "hold") or not slot.lines & set(EARLY):
            continue
        at = read_time(slot, edges[index])
        if slot.phase == 2:
            size = abs(waves.value_at(time, residue, at) - waves.value_at(time, residue, edges[index][0]))
            group = (slot.kind, slot.decision)
        else:
            size = waves.settling_error(time, residue, edges[index][0], at, waves.value_at(time, residue, at))
            group = ("hold", None)
        if size > steps.get(group, (None, -1))[1]:
            steps[group] = (index, size)
    chosen = {index: size for index, size in steps.values()}

    def long_run(index):
        longer = timing(slots[:index + 1], values, longer=index)
        return index, longer, simulate(f"long{index}", slots[:index + 1], longer, values, netlist, folder, reference)

    amplify, hold = {}, {}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        for index, longer, (long_time, long_residue, _) in pool.map(long_run, sorted(chosen)):
            slot = slots[index]
            parting = edges[index][0]
            apart = abs(waves.value_at(time, residue, parting) - waves.value_at(long_time, long_residue, parting))
            if apart > SAME_START:
                raise converter.SimulationError(f"the runs of half clock {index} part {apart * 1e6:.1f} uV apart at {parting * 1e9:.1f} ns")
            settled = read_time(slot, longer[index])
            final = waves.final_value(long_time, long_residue, settled - FLAT_SPAN, settled, FLAT)
            at = read_time(slot, edges[index])
            name = f"{slot.kind} {index}" + ("" if slot.decision is None else f" d={slot.decision:+d}")
            if slot.phase == 2:
                start = phase_start(record, slot, edges[index], values["vdd"]) + AMPLIFY_AT
                found = amplify[name] = waves.settling_error(time, residue, start, at, final)
            else:
                found = hold[name] = waves.settling_error(time, residue, at, at, final)
            print(f"{name}: step {chosen[index] * 1e3:.1f} mV, final {final:+.6f} V, error {found * 1e3:.4f} mV")

    # held residue against the residue that made it
    shift = {}
    for index, slot in enumerate(slots):
        if slot.kind == "hold" and slots[index - 1].phase == 2 and slots[index - 1].kind in ("flip", "amplify"):
            made = waves.value_at(time, residue, read_time(slots[index - 1], edges[index - 1]))
            held = waves.value_at(time, residue, read_time(slot, edges[index]))
            made_by = slots[index - 1]
            shift[f"hold {index} after {made_by.kind}" + ("" if made_by.decision is None else f" d={made_by.decision:+d}")] = abs(held - made)
    for name, value in shift.items():
        print(f"{name}: shift {value * 1e3:.4f} mV")

    worst_amplify, worst_hold = waves.worst(amplify), waves.worst(hold)
    worst_shift = waves.worst(shift)
    print(f"worst amplify: {worst_amplify[0]}; worst hold: {worst_hold[0]}; worst shift: {worst_shift[0]}")
    converter.log_figure("amplify_mv", worst_amplify[1] * 1e3, 4)
    converter.log_figure("hold_mv", worst_hold[1] * 1e3, 4)
    converter.log_figure("error_mv", waves.worst({"amplify": worst_amplify[1], "hold": worst_hold[1]})[1] * 1e3, 4)
    converter.log_figure("hold_shift_mv", worst_shift[1] * 1e3, 4)


if __name__ == "__main__":
    main()
