"""Residue settling of the MDAC, each worst step against the same step with its phase ten times longer."""

import concurrent.futures
import dataclasses
import itertools
import os
import pathlib
import re
import subprocess

import numpy

from benches import converter, ota_op, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENT = ROOT / "build" / "xschem" / "imacyc_mdac.spice"
CELLS = ("imacyc_mdac", "imacyc_stage", "imacyc_ota", "imacyc_cmfb", "imacyc_bias", "imacyc_comp", "imacyc_ladder", "imacyc_sampler")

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
SHIFT_LIMIT = 0.1           # a steady state further from VCM than this is an OTA that does not work

# Floating summing nodes gather numerical charge error with every time step. At reltol = 1e-5 and 0.2 ns steps a
# long amplify crept by 85 uV over its 375 ns of extra phase at tt, so its final value was off and the amplify
# error came out 0.35 mV against 0.44 mV at reltol = 1e-6. At 1e-6 the long phase stays within 1 uV, and 0.5 ns
# steps keep the error 32 ns into the phase within 6 uV of 0.2 ns steps for about the same CPU time.
OPTIONS = ".options klu reltol=1e-6"
PRINT_STEP = 0.2e-9
MAX_STEP = 0.5e-9
JOBS = 2

LINES = ("rst", "t12v", "t12x", "t3v", "t3x", "b1o", "b2o", "dup", "dmid", "ddn", "p1", "p2", "s", "cals")
COMPLEMENTED = ("rst", "b1o", "b2o", "dup", "dmid", "ddn", "p1", "p2", "s", "cals")
EARLY = ("t12v", "t3v")
DAC = {1: "dup", 0: "dmid", -1: "ddn"}
PROBES = ("outp", "outn", "p1", "p2", "t12v", "t3v")

# Switches closed in each kind of half clock, besides the phase line itself. The sampler's input gates (S)
# follow the phase, not the early line, so the top plates open first. A short samples VCM, as calibration does.
CLOSED = {
    ("reset", 1): {"rst", "t12v", "b1o", "b2o"},
    ("reset", 2): {"rst", "t12v", "t3v", "b1o", "b2o"},
    ("sample", 2): {"s", "rst", "t12v", "t3v"},
    ("short", 2): {"cals", "rst", "t12v", "t3v"},
    ("float", 1): {"rst"},
    ("float", 2): {"rst", "t3v"},
    ("flip", 1): {"t12x", "b1o", "b2o"},
    ("flip", 2): {"t12x", "b1o", "b2o", "t3v"},
    ("hold", 1): {"t3x", "t12v", "b1o", "b2o"},
    ("amplify", 2): {"t12x", "b1o", "t3v"},
}
CLOSED_KINDS = {kind for kind, _ in CLOSED}

# The radix and DAC step the stage is drawn for, and the spread over which the programs must stay valid
RADIX = 1.95
STEP = 0.76
RADIX_SPREAD = (1.93, 1.97)
STEP_SPREAD = 0.02
RANGE = 0.78
THRESHOLD = (0.14, 0.26)    # 200 mV with the 60 mV threshold budget either way
MARGIN = 0.02               # every decision the bench makes lies this far inside its window

# Input levels. MIDDLE is the largest a d = 0 decision takes with MARGIN to spare, less 5 mV for the sampling.
MIDDLE = -0.235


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


@dataclasses.dataclass(frozen=True)
class Program:
    name: str
    level: float            # differential input on the column line, V
    slots: tuple


def programs(full_scale):
    """Independent conversions, each from a reset into one sample and at most one amplification.

    Every worst step starts from a level the bench sets, so no error in the radix or the DAC steps can carry a
    decision out of its window. Calibration forces d = +1 and -1 on a short, which gives the largest amplify of
    either sign; a d = 0 amplify is largest at the edge of its window, and a flip-around at full scale.
    """
    start = (Slot("reset", 2), Slot("reset", 1))
    flip = (Slot("float", 1), Slot("flip", 2))
    after = (Slot("flip", 1),)

    def amplify(decision, forced=False):
        return (Slot("amplify", 2, decision, forced), Slot("hold", 1))

    return [Program("full scale", full_scale, start + (Slot("sample", 2),) + flip),
            Program("forced up", 0.0, start + (Slot("short", 2),) + flip + after + amplify(1, forced=True)),
            Program("forced down", 0.0, start + (Slot("short", 2),) + flip + after + amplify(-1, forced=True)),
            Program("middle", MIDDLE, start + (Slot("sample", 2),) + flip + after + amplify(0))]


def ideal_residues(program, radix, step):
    """Residue at the end of each half clock of an ideal stage.

    A flip-around gives what C1 and C2 last sampled (the input, VCM on a short, or the output in a hold), and an
    amplify gives g v - d D. The OTA reset leaves zero.
    """
    sampled = residue = 0.0
    found = []
    for slot in program.slots:
        if slot.kind not in CLOSED_KINDS:
            raise ValueError(f"{program.name}: no half clock of kind {slot.kind}")
        if slot.kind == "sample":
            sampled = program.level
        elif slot.kind == "short":
            sampled = 0.0
        if slot.kind == "flip":
            residue = sampled
        elif slot.kind == "amplify":
            residue = radix * residue - slot.decision * step
        elif slot.kind == "hold":
            sampled = residue
        else:
            residue = 0.0
        found.append(residue)
    return found


def window_margin(decision, residue):
    """How far a residue lies inside the window in which a comparator within its budget makes the decision."""
    low, high = THRESHOLD
    if decision not in DAC or not numpy.isfinite(residue):
        raise ValueError(f"no decision {decision} on a residue of {residue}")
    return {1: residue - low, 0: high - abs(residue), -1: -low - residue}[decision]


def check_program(program):
    """Every comparator decision MARGIN inside its window and every amplified residue in range, over the spread of
    the stage. A flip-around carries the input, which may reach full scale."""
    for radix, scale in itertools.product(RADIX_SPREAD, (1 - STEP_SPREAD, 1 + STEP_SPREAD)):
        residues = ideal_residues(program, radix, STEP * scale)
        for index, slot in enumerate(program.slots):
            if slot.kind != "amplify":
                continue
            if abs(residues[index]) > RANGE:
                raise ValueError(f"{program.name}: the residue leaves the range in half clock {index} at g = {radix}")
            if not slot.forced and window_margin(slot.decision, residues[index - 1]) < MARGIN:
                raise ValueError(f"{program.name}: d = {slot.decision:+d} in half clock {index} lies within {MARGIN * 1e3:.0f} mV "
                                 f"of its window's edge at g = {radix}, D = {STEP * scale:.3f} V")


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
    missing = [cell for cell in CELLS if cell != "imacyc_mdac" and cell not in defined]
    if missing:
        raise converter.SimulationError(f"the cells' netlist lacks {', '.join(missing)}: list them in the bench's cell key")
    if "imacyc_mdac" in defined:
        return ""
    if not PARENT.exists():
        raise converter.SimulationError(f"{PARENT} is missing: run make netlist")
    found = re.search(r"(?ims)^\.subckt\s+imacyc_mdac\s.*?^\.ends\b[^\n]*\n", PARENT.read_text())
    if not found:
        raise converter.SimulationError(f"{PARENT} does not define imacyc_mdac")
    return found[0]


def circuit(name, program, slots, edges, values, netlist):
    vdd, vcm = values["vdd"], values["vcm"]
    lines = [f"* imacyc MDAC settling, {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', parent(netlist),
             "* supplies and references, 50 Ohm and 20 pF at each pin", f"vdda vdda 0 {vdd}", "vpd pd 0 0"]
    for pin in ("vrefp", "vrefn", "vcm", "vcmi"):
        lines += [f"v{pin} {pin}_source 0 {values[pin]}", f"r{pin} {pin}_source {pin} 50", f"c{pin} {pin} 0 20p"]

    lines += ["", "* input through the column lines, 5 kOhm and 1 pF"]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"vin{side} in{side}_source 0 {vcm + sign * program.level / 2:.6g}", f"rcol{side} in{side}_source vin{side} 5k",
                  f"ccol{side} vin{side} 0 1p"]

    lines += ["", "* sampler, MDAC, its bias, and the sub-ADC as its load",
              "xsampler vdda 0 vinp vinn vcm s sb cals calsb b1p b2p b1n b2n imacyc_sampler",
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


def starting_point(program, values, netlist, folder):
    """CMC and the outputs at the CMFB's steady state, from two operating points.

    The sense capacitors leave CMC floating at DC. In steady state the refresh capacitors hold CMC at the mean
    output less VCM plus the reference V(IP1), and the outputs sit where the OTA's currents balance, up to about
    20 mV off VCM. We take that shift from the OTA and its bias with the same relation as a stand-in (ota_op's
    fixture). A start at the reference itself leaves CMC off by the shift, and since the sense capacitors are
    small against the M4 gates, the outputs then move several times as far (130 mV at the first reading at ff,
    1.62 V, 85 C) and the refresh takes several clocks to pull them back.
    """
    text = circuit("operating point", program, program.slots, timing(program.slots, values), values, netlist)
    path = run(folder, "op", "\n".join([text, "", ".control", "set num_threads=1", "op", "wrdata op.txt v(ip1)", ".endc", ".end", ""]), "op.txt")
    reference = operating_value(path, "CMFB reference")
    if not 0.2 < reference < values["vdd"] - 0.2:
        raise converter.SimulationError(f"the CMFB reference sits at {reference:.3f} V: the bias did not start")

    balance = "\n".join(["* imacyc OTA common-mode balance", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                         f'.include "{os.environ["SIGNOFF_NETLIST"]}"', ota_op.FIXTURE, ".control", "set num_threads=1",
                         *ota_op.BALANCE, "op", "let common = (v(outp) + v(outn)) / 2", "wrdata common.txt common", ".endc", ".end", ""])
    shift = common_mode_shift(run(folder, "balance", balance, "common.txt"), values["vcm"])
    print(f"CMFB reference {reference:.4f} V, steady-state shift {shift * 1e3:+.1f} mV")
    return reference + shift, values["vcm"] + shift


def operating_value(path, what):
    """The one value that an operating point wrote with wrdata."""
    try:
        return float(numpy.loadtxt(path, ndmin=2)[0, 1])
    except (OSError, ValueError, IndexError) as error:
        raise converter.SimulationError(f"no {what} in {path}: {error}") from None


def common_mode_shift(path, vcm):
    """Steady-state output common mode less VCM, from the balance run's operating point."""
    common = operating_value(path, "common mode")
    if not abs(common - vcm) < SHIFT_LIMIT:
        raise converter.SimulationError(f"the OTA's outputs balance at {common:.3f} V against VCM {vcm:.3f} V: the OTA or its bias is not working")
    return common - vcm


def initial_conditions(initial):
    """The .ic line that starts a transient at the steady state from starting_point."""
    control, common = initial
    return f".ic v(xmdac.cmc)={control:.6f} v(outp)={common:.6f} v(outn)={common:.6f}"


def simulate(name, program, slots, edges, values, netlist, folder, initial):
    text = circuit(name, program, slots, edges, values, netlist)
    probes = " ".join(PROBES)
    path = run(folder, name, "\n".join([text, "", initial_conditions(initial),
                                       OPTIONS, f".tran {PRINT_STEP:.3g} {edges[-1][1]:.6e} 0 {MAX_STEP:.3g}", ".control", "set num_threads=1",
                                       f"save {probes}", "run", f"wrdata probes.txt {probes}", ".endc", ".end", ""]), "probes.txt")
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
        if not slot.forced and window_margin(slot.decision, before) < 0:
            raise converter.SimulationError(f"d = {slot.decision:+d} on a residue of {before:.3f} V at {edges[index][0] * 1e9:.0f} ns is no comparator's decision")
        if abs(after) > RANGE:
            raise converter.SimulationError(f"the residue left the range: {after:.3f} V at {edges[index][1] * 1e9:.0f} ns")


def step_size(slot, edge, time, residue):
    """How far a half clock moves the residue: start to reading for a flip-around or amplify, and for a hold the
    largest distance from its reading over the phase."""
    at = read_time(slot, edge)
    if slot.phase == 2:
        return abs(waves.value_at(time, residue, at) - waves.value_at(time, residue, edge[0]))
    return waves.settling_error(time, residue, edge[0], at, waves.value_at(time, residue, at))


def group(slot):
    """Worst steps are taken for each kind of phase 2 and decision, and over every hold."""
    if slot.kind in ("flip", "amplify") and slot.phase == 2:
        return slot.kind, slot.decision
    if slot.kind == "hold":
        return "hold", None
    return None


def worst_steps(steps):
    """{group: (program, half clock, size)} of the largest step in each group, from (program, half clock, group, size)."""
    found = {}
    for name, index, kind, size in steps:
        if kind is None:
            continue
        if not numpy.isfinite(size) or size < 0:
            raise waves.WaveError(f"the step of half clock {index} of {name} is {size}")
        if kind not in found or size > found[kind][2]:
            found[kind] = (name, index, size)
    if not found:
        raise waves.WaveError("no step to choose from")
    return found


def held_shifts(program, edges, time, residue):
    """Held residue at the reading of each hold against the residue at the reading of the phase that made it."""
    shift = {}
    for index, slot in enumerate(program.slots):
        made_by = program.slots[index - 1] if index else None
        if slot.kind == "hold" and made_by and made_by.phase == 2 and made_by.kind in ("flip", "amplify"):
            made = waves.value_at(time, residue, read_time(made_by, edges[index - 1]))
            held = waves.value_at(time, residue, read_time(slot, edges[index]))
            shift[f"{program.name}: hold {index} after {made_by.kind}" + ("" if made_by.decision is None else f" d={made_by.decision:+d}")] = abs(held - made)
    return shift


def main():
    values = converter.corner()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/settle"))
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    plans = {program.name: program for program in programs(values["vrefp"] - values["vrefn"])}
    for program in plans.values():
        check_program(program)
    initial = starting_point(next(iter(plans.values())), values, netlist, folder)

    def conversion(program):
        edges = timing(program.slots, values)
        return edges, simulate(program.name.replace(" ", "_"), program, program.slots, edges, values, netlist, folder, initial)

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        records = dict(zip(plans, pool.map(conversion, plans.values())))

    # Residue and common mode where each half clock is read
    steps, shift = [], {}
    print("program, half clock, kind, d, residue (V), output common mode (V)")
    for name, program in plans.items():
        edges, (time, residue, record) = records[name]
        check_decisions(program.slots, edges, time, residue)
        for index, (slot, edge) in enumerate(zip(program.slots, edges)):
            if not slot.lines & set(EARLY):
                continue
            at = read_time(slot, edge)
            common = (waves.value_at(time, record["outp"], at) + waves.value_at(time, record["outn"], at)) / 2
            print(f"{name:12s} {index:3d} {slot.kind:8s} {'' if slot.decision is None else f'{slot.decision:+d}':3s} {waves.value_at(time, residue, at):+.5f} {common:.4f}")
            if slot.kind not in ("reset", "sample", "short") and abs(common - values["vcm"]) > 0.05:
                raise converter.SimulationError(f"output common mode {common:.3f} V in half clock {index} of {name}: the OTA or its bias is not working")
            steps.append((name, index, group(slot), step_size(slot, edge, time, residue)))
        shift |= held_shifts(program, edges, time, residue)
    chosen = worst_steps(steps)

    def long_run(item):
        name, index, size = item
        program = plans[name]
        longer = timing(program.slots[:index + 1], values, longer=index)
        return item, longer, simulate(f"{name.replace(' ', '_')}_long{index}", program, program.slots[:index + 1], longer, values, netlist, folder, initial)

    amplify, hold = {}, {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for (name, index, size), longer, (long_time, long_residue, _) in pool.map(long_run, sorted(chosen.values())):
            edges, (time, residue, record) = records[name]
            slot = plans[name].slots[index]
            parting = edges[index][0]
            apart = abs(waves.value_at(time, residue, parting) - waves.value_at(long_time, long_residue, parting))
            if apart > SAME_START:
                raise converter.SimulationError(f"the runs of half clock {index} of {name} part {apart * 1e6:.1f} uV apart at {parting * 1e9:.1f} ns")
            settled = read_time(slot, longer[index])
            final = waves.final_value(long_time, long_residue, settled - FLAT_SPAN, settled, FLAT)
            at = read_time(slot, edges[index])
            label = f"{name}: {slot.kind} {index}" + ("" if slot.decision is None else f" d={slot.decision:+d}")
            if slot.phase == 2:
                start = phase_start(record, slot, edges[index], values["vdd"]) + AMPLIFY_AT
                found = amplify[label] = waves.settling_error(time, residue, start, at, final)
            else:
                found = hold[label] = waves.settling_error(time, residue, at, at, final)
            print(f"{label}: step {size * 1e3:.1f} mV, final {final:+.6f} V, error {found * 1e3:.4f} mV")

    for label, value in shift.items():
        print(f"{label}: shift {value * 1e3:.4f} mV")

    worst_amplify, worst_hold = waves.worst(amplify), waves.worst(hold)
    worst_shift = waves.worst(shift)
    print(f"worst amplify: {worst_amplify[0]}; worst hold: {worst_hold[0]}; worst shift: {worst_shift[0]}")
    converter.log_figure("amplify_mv", worst_amplify[1] * 1e3, 4)
    converter.log_figure("hold_mv", worst_hold[1] * 1e3, 4)
    converter.log_figure("error_mv", waves.worst({"amplify": worst_amplify[1], "hold": worst_hold[1]})[1] * 1e3, 4)
    converter.log_figure("hold_shift_mv", worst_shift[1] * 1e3, 4)


if __name__ == "__main__":
    main()
