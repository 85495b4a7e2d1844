"""Whole-converter transients in ngspice, run side by side, with the raw words read at VALID."""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
ASSEMBLY = ROOT / "spice" / "imacyc.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
LEAVES = ("imacyc_ota", "imacyc_cmfb", "imacyc_bias", "imacyc_comp", "imacyc_ladder", "imacyc_clkgen", "imacyc_sampler", "imacyc_stage", "imacyc_mdac")

# Schedule seen from the bench. RST_N is released just after rising edge 1; the controller clears its
# synchroniser in two edges and waits eight, so conversion j takes clock 0 at edge 11 + 12 j, samples at the end
# of that clock, and its word is registered with VALID at edge 23 + 12 j.
FIRST_EDGE = 20e-9          # as in benches/fixture.spice
RESET_EDGE = 1
FIRST_CLOCK0 = 11
CLOCKS = 12
SETTINGS_EDGE = 3           # input and calibration lines change here, a conversion ahead
EDGE = 1e-9

# Power-down release. PD falls 1 ns after a rising edge, the latest point for the controller's synchroniser, so
# clock 0 comes ten edges after that edge (two to clear the synchroniser, eight of wake window). A converter that
# wakes again goes into power-down one edge after the previous word and stays there for PD_CLOCKS.
RELEASE_DELAY = 1e-9
RELEASE_TO_CLOCK0 = 10
FIRST_RELEASE = 6
PD_CLOCKS = 6


# Simulator options of the code benches (levels, sine, wake) and the power decks, kept in one include.
# Against reltol = 1e-4 with 0.5 ns steps, a 4-conversion run at tt with these options and 2 ns steps kept every
# code and stayed within 0.21 mV of the residues referred to the input, at 272 s of CPU against 476 s with the
# earlier xtrtol = 7 and 0.5 ns. At xtrtol = 20 a StrongARM's regeneration was stepped over at ss_cold.
# The calibration and the conversions it weights run with the same options, so a systematic charge error
# enters D+ and D- and is solved out.
FAST = (ROOT / "benches" / "fast.spice").read_text()

# Largest time step. Between clock edges nothing moves faster than the OTA's settling, and at every edge the
# truncation error, not this bound, sets the step.
MAX_STEP = "2n"


class SimulationError(RuntimeError):
    """A run that ngspice could not finish, or that gave no word where one was due."""


@dataclasses.dataclass
class Conversion:
    level: float = 0.0          # differential input, V
    short: bool = False         # sample VCM: calibration
    forced: int = None          # first decision forced to +1, 0 or -1
    wake: bool = False          # the first conversion after a power-down


@dataclasses.dataclass
class Sine:
    amplitude: float            # differential peak, V
    cycles: int                 # per record
    samples: int                # in the whole record
    first: int = 0              # index of this run's first sample in the record


@dataclasses.dataclass
class Run:
    name: str
    conversions: list
    sine: Sine = None
    probes: tuple = ()          # nodes inside the converter, written beside the words


@dataclasses.dataclass
class Record:
    words: list
    waves: dict                 # node (and "time") -> samples, for the probes
    valid_rises: list = ()      # times at which VALID rose


def corner():
    """Corner values that signoff puts in the environment of a command bench."""
    try:
        return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vddd", "vrefp", "vrefn", "vcm", "vcmi", "fclk")}
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this through signoff, which sets the corner") from None


def edge(index, values):
    return FIRST_EDGE + index / values["fclk"]


def schedule(conversions):
    """(clock 0 edge, release edge or None) of each conversion; conversions follow each other unless one wakes."""
    found = []
    for index, conversion in enumerate(conversions):
        if conversion.wake:
            release = FIRST_RELEASE if index == 0 else found[-1][0] + CLOCKS + 1 + PD_CLOCKS
            found.append((release + RELEASE_TO_CLOCK0, release))
        else:
            found.append((found[-1][0] + CLOCKS if found else FIRST_CLOCK0, None))
    return found


def power_down_steps(conversions, values):
    """PWL points of PD: high from the start where the first conversion wakes, then low at each release."""
    points, level, vddd = [], 0.0, values["vddd"]
    plan = schedule(conversions)
    for index, (clock0, release) in enumerate(plan):
        if release is None:
            continue
        if index:
            points.append((edge(plan[index - 1][0] + CLOCKS + 1, values) + 2e-9, vddd))
        else:
            level = vddd
        points.append((edge(release, values) + RELEASE_DELAY - EDGE / 2, 0.0))
    return _steps(points, level)


def sample_time(conversion, values, conversions=()):
    """End of clock 0 of this conversion, where the input gates open."""
    return edge(_clock0(conversion, conversions) + 1, values)


def read_time(conversion, values, conversions=()):
    return edge(_clock0(conversion, conversions) + CLOCKS, values) + 0.5 / values["fclk"]


def _clock0(conversion, conversions):
    if conversions:
        return schedule(conversions)[conversion][0]
    return FIRST_CLOCK0 + CLOCKS * conversion


def _steps(pairs, start):
    """PWL text holding each value from its edge on, with 1 ns ramps."""
    points = [(0.0, start)]
    for time, value in pairs:
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def _leaf_free(path):
    """A netlist with the leaf cells' own definitions taken out, since the cells' netlists come from signoff."""
    text = path.read_text()
    for name in LEAVES:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
    return text


def _kit_cells(text, defined):
    """The kit's standard-cell subcircuits that the text uses and nothing defines yet."""
    wanted = set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)\s*$", text, re.M)) - defined
    if not wanted:
        return ""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    bodies = {match.group(1).lower(): match.group(0) for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*\n", library.read_text())}
    if missing := [name for name in wanted if name.lower() not in bodies]:
        raise SimulationError(f"the kit has no standard cell {missing[0]}")
    return "\n".join(bodies[name.lower()] for name in sorted(wanted))


def _assembly(folder, cells):
    """The assembly with its includes read in, the kit cells it needs, and the controller's model linked here."""
    model = folder / "imacyc_ctrl.vvp"
    if not model.exists():
        model.symlink_to(ROOT / "build" / "rtl" / "imacyc_ctrl.vvp")
    parts = []
    for line in ASSEMBLY.read_text().split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        parts.append(_leaf_free(ROOT / match[1]) if match else line)
    text = "\n".join(parts).replace("$ROOT/build/rtl/imacyc_ctrl.vvp", "./imacyc_ctrl.vvp")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", cells + text)}
    return text + "\n" + _kit_cells(text, defined)


def deck(run, values, folder, options):
    count = len(run.conversions)
    vddd, vcm = values["vddd"], values["vcm"]
    period = 1 / values["fclk"]
    end = read_time(count - 1, values, run.conversions) + 0.25 * period
    changes = [edge(clock0 - (FIRST_CLOCK0 - SETTINGS_EDGE), values) + 2e-9 for clock0, _ in schedule(run.conversions)]

    def lines(getter, high):
        return _steps([(time, high * getter(item)) for time, item in zip(changes, run.conversions)], high * getter(run.conversions[0]))

    text = [f"* imacyc run {run.name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            _assembly(folder, pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()), FIXTURE.read_text(), "* controls",
            f"vrst rst_n 0 pwl(0 0 {edge(RESET_EDGE, values) + 5e-9:.6e} 0 {edge(RESET_EDGE, values) + 5e-9 + EDGE:.6e} {{vddd}})",
            f"vpd pd 0 pwl({power_down_steps(run.conversions, values)})",
            f"vshort short 0 pwl({lines(lambda item: item.short, vddd)})",
            f"vforce force 0 pwl({lines(lambda item: item.forced is not None, vddd)})",
            f"vfup fup 0 pwl({lines(lambda item: item.forced == 1, vddd)})",
            f"vfdn fdn 0 pwl({lines(lambda item: item.forced == -1, vddd)})",
            "* input"]
    if run.sine:
        sine = run.sine
        frequency = sine.cycles / sine.samples * values["fclk"] / CLOCKS
        # Sample n of the record falls at phase 2 pi n cycles / samples; the first sample of this run is sine.first.
        phase = 360 * ((sine.first * sine.cycles / sine.samples - frequency * sample_time(0, values)) % 1)
        for side, sign in (("p", 1), ("n", -1)):
            text.append(f"vin{side} in{side}_source 0 sin({vcm} {sign * sine.amplitude / 2:.6g} {frequency:.9g} 0 0 {phase:.6f})")
    else:
        for side, sign in (("p", 1), ("n", -1)):
            text.append(f"vin{side} in{side}_source 0 pwl({lines(lambda item: vcm + sign * item.level / 2, 1)})")

    words = " ".join(f"raw{bit}" for bit in range(19, -1, -1))
    probes = " ".join(f"xdut.{node}" for node in run.probes)
    text += ["", options, f".tran {MAX_STEP} {end:.6e}", ".control", f"save valid {words} {probes}", "run",
             f"wrdata words.txt valid {words}", *[f"wrdata probes.txt {probes}"] * bool(run.probes), ".endc", ".end", ""]
    return "\n".join(text)


def read_waves(path, nodes, name):
    """{"time": ..., node: ...} from a wrdata table of the given nodes."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {path} is not a table of numbers ({error})") from None
    if table.shape[1] != 2 * len(nodes) or len(table) < 2:
        raise SimulationError(f"{name}: {path} has {table.shape[1]} columns, not {2 * len(nodes)}")
    return {"time": table[:, 0]} | {node: table[:, 2 * index + 1] for index, node in enumerate(nodes)}


def words_at(path, times, vddd, name):
    """Raw words from a wrdata table of VALID and RAW19 to RAW0, read at the given times; VALID must be high there."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {path} is not a table of numbers ({error})") from None
    if table.shape[1] != 42 or len(table) < 2:
        raise SimulationError(f"{name}: {path} has {table.shape[1]} columns and {len(table)} rows, not 42 columns")

    def level(column, time):
        index = min(numpy.searchsorted(table[:, 0], time), len(table) - 1)
        return table[index, 2 * column + 1] > vddd / 2

    found = []
    for index, time in enumerate(times):
        if not table[0, 0] <= time <= table[-1, 0] or not level(0, time):
            raise SimulationError(f"{name}: VALID is not high at {time * 1e6:.3f} us, where word {index} is due")
        found.append(sum(int(level(1 + bit, time)) << (19 - bit) for bit in range(20)))
    return found


def valid_rises(path, vddd, name):
    """Times at which VALID crosses half the logic supply upwards, from a wrdata table of VALID and RAW."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{name}: {path} is not a table of numbers ({error})") from None
    if table.shape[1] < 2 or len(table) < 2:
        raise SimulationError(f"{name}: {path} holds no VALID column")
    time, valid = table[:, 0], table[:, 1] - vddd / 2
    rising = numpy.flatnonzero((valid[:-1] < 0) & (valid[1:] >= 0))
    return [float(time[i] - valid[i] * (time[i + 1] - time[i]) / (valid[i + 1] - valid[i])) for i in rising]


def simulate(run, values, folder, options=FAST):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(run, values, folder, options))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if done.returncode or errors or not (folder / "words.txt").exists():
        raise SimulationError(f"run {run.name} failed (exit {done.returncode}): {errors[:2]}; see {folder / 'run.log'}")
    times = [read_time(index, values, run.conversions) for index in range(len(run.conversions))]
    words = words_at(folder / "words.txt", times, values["vddd"], f"run {run.name}")
    waves = read_waves(folder / "probes.txt", run.probes, f"run {run.name}") if run.probes else {}
    return Record(words, waves, valid_rises(folder / "words.txt", values["vddd"], f"run {run.name}"))


def simulate_all(runs, folder=None, jobs=None, options=FAST):
    """{run name: Record}. Every run has its own folder and one ngspice thread."""
    values = corner()
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "build/converter"))
    jobs = jobs or min(len(runs), int(os.environ.get("IMACYC_JOBS", "4")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {run.name: pool.submit(simulate, run, values, folder / run.name, options) for run in runs}
    return {name: future.result() for name, future in futures.items()}


def seconds(conversions, values):
    return read_time(conversions - 1, values) + 0.25 / values["fclk"]


def log_figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
