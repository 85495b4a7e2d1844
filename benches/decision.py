"""First decision of a conversion: each comparator's threshold with the MDAC driving it, found by bisection."""

import concurrent.futures
import os
import pathlib

from benches import converter, settle, waves

# Reset, sample, flip around, and the start of the next phase 1. The comparators latch at the fall of the
# flip-around's P2 and must have decided DECIDE_AFTER later, well inside the P1 that the decision has.
SLOTS = (settle.Slot("reset", 2), settle.Slot("reset", 1), settle.Slot("sample", 2), settle.Slot("float", 1),
         settle.Slot("flip", 2), settle.Slot("flip", 1))
DECIDING = 4
DECIDE_AFTER = 15e-9
RESIDUE_BEFORE = 0.5e-9     # the residue is read this long before LATCH starts to rise at its driver's input
LATCH_WINDOW = 3e-9         # LATCH must rise at the comparators within this time of the fall of P2

NOMINAL = 0.2               # the specification's thresholds, plus and minus
SPAN = 0.064                # searched either side of each nominal threshold, a little past the budget
STEPS = 7                   # 128 mV halved seven times leaves 1 mV

# Against reltol = 1e-5 these options move the residue at the latch by 0.03 mV and keep the decisions on
# either side of a 1 mV step. At reltol = 1e-3 a decision changed 0.5 mV from the threshold.
OPTIONS = ".options klu reltol=1e-4"
PRINT_STEP = 0.1e-9
MAX_STEP = 2e-9
PROBES = ("outp", "outn", "latch", "qp", "qpb", "qn", "qnb", "tp", "tn")
COMPARATORS = {"plus": ("qp", "qpb", +1), "minus": ("qn", "qnb", -1)}


class SearchError(RuntimeError):
    """A search that did not close in on a threshold."""


def bisect(decide, low, high, steps):
    """Level at which `decide` turns from False (below) to True (above), within (high - low) / 2^(steps + 1).

    Each end of the interval that the search never moved from is simulated as well, so a threshold outside the
    interval, or a decision that does not change across it, fails rather than giving that end.
    """
    if not low < high or steps < 1:
        raise SearchError(f"no interval to search from {low} to {high} in {steps} steps")
    lower, upper = low, high
    for _ in range(steps):
        middle = (lower + upper) / 2
        if decide(middle):
            upper = middle
        else:
            lower = middle
    if lower == low and decide(low):
        raise SearchError(f"the decision is already high at {low * 1e3:.1f} mV, the bottom of the search")
    if upper == high and not decide(high):
        raise SearchError(f"the decision is still low at {high * 1e3:.1f} mV, the top of the search")
    return (lower + upper) / 2


def threshold_error(thresholds, nominal=NOMINAL):
    """Largest distance in V of the plus and minus thresholds from plus and minus the nominal one."""
    if set(thresholds) != set(COMPARATORS):
        raise SearchError(f"thresholds of {sorted(thresholds)}, not of {sorted(COMPARATORS)}")
    errors = {name: abs(thresholds[name] - COMPARATORS[name][2] * nominal) for name in COMPARATORS}
    return waves.worst(errors)


def decision(record, true, complement, at, vdd):
    """A comparator's decision read at `at`: True when Q is high and QB low, an error when the two are not apart."""
    if true not in record or complement not in record:
        raise converter.SimulationError(f"no {true} or {complement} in the record")
    high = waves.value_at(record["time"], record[true], at)
    low = waves.value_at(record["time"], record[complement], at)
    if abs(high - low) < 0.8 * vdd:
        raise converter.SimulationError(f"undecided at {at * 1e9:.1f} ns: {true} at {high:.3f} V and {complement} at {low:.3f} V")
    return high > low


def latch_rise(record, edges, vdd):
    """LATCH's rise at the comparators that ends the flip-around."""
    end = edges[DECIDING][1]
    rises = [time for time in waves.crossings(record["time"], record["latch"], vdd / 2) if end <= time < end + LATCH_WINDOW]
    if len(rises) != 1:
        raise converter.SimulationError(f"{len(rises)} rises of LATCH within {LATCH_WINDOW * 1e9:.0f} ns of the fall of P2 at {end * 1e9:.1f} ns")
    return rises[0]


def read_decisions(path, edges, vdd, name):
    """Both decisions, the residue before the latch and the tap difference, from a wrdata table of PROBES."""
    record = converter.read_waves(path, PROBES, name)
    latched = latch_rise(record, edges, vdd)
    before = edges[DECIDING][1] - RESIDUE_BEFORE
    residue = waves.value_at(record["time"], record["outp"] - record["outn"], before)
    taps = waves.value_at(record["time"], record["tp"] - record["tn"], before)
    decided = {comparator: decision(record, true, complement, latched + DECIDE_AFTER - 1e-9, vdd)
               for comparator, (true, complement, _) in COMPARATORS.items()}
    return decided, residue, taps


def simulate(level, values, netlist, folder, initial):
    name = f"level_{level * 1e3:+08.3f}mV".replace("+", "p").replace("-", "m")
    program = settle.Program(name, level, SLOTS)
    edges = settle.timing(SLOTS, values)
    stop = edges[DECIDING][1] + LATCH_WINDOW + DECIDE_AFTER     # the decisions are read DECIDE_AFTER the latch
    text = settle.circuit(name, program, SLOTS, edges, values, netlist).replace("MDAC settling", "first decision", 1)
    probes = " ".join(PROBES)
    path = settle.run(folder, name, "\n".join([text, "", settle.initial_conditions(initial),
                                              OPTIONS, f".tran {PRINT_STEP:.3g} {stop:.6e} 0 {MAX_STEP:.3g}", ".control", "set num_threads=1",
                                              f"save {probes}", "run", f"wrdata probes.txt {probes}", ".endc", ".end", ""]), "probes.txt")
    return read_decisions(path, edges, values["vdd"], f"run {name}")


def main():
    values = converter.corner()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/decision"))
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    initial = settle.starting_point(settle.Program("operating point", 0.0, SLOTS), values, netlist, folder)
    readings = {}

    def search(comparator):
        sign = COMPARATORS[comparator][2]

        def decide(level):
            decided, residue, taps = simulate(level, values, netlist, folder, initial)
            readings[comparator, level] = (decided, residue, taps)
            print(f"{comparator}: input {level * 1e3:+8.3f} mV, residue before the latch {residue * 1e3:+8.3f} mV, "
                  f"taps {taps * 1e3:7.3f} mV, QP {int(decided['plus'])} QN {int(decided['minus'])}", flush=True)
            return decided[comparator]

        return bisect(decide, sign * NOMINAL - SPAN, sign * NOMINAL + SPAN, STEPS)

    with concurrent.futures.ThreadPoolExecutor(len(COMPARATORS)) as pool:
        thresholds = dict(zip(COMPARATORS, pool.map(search, COMPARATORS)))

    # residue before the latch on either side of each threshold
    for comparator, threshold in thresholds.items():
        below = max(level for name, level in readings if name == comparator and level < threshold)
        above = min(level for name, level in readings if name == comparator and level > threshold)
        print(f"{comparator}: threshold {threshold * 1e3:+.2f} mV at the input, residue before the latch "
              f"{readings[comparator, below][1] * 1e3:+.2f} to {readings[comparator, above][1] * 1e3:+.2f} mV")

    worst, error = threshold_error(thresholds)
    print(f"nominal thresholds plus and minus {NOMINAL * 1e3:.0f} mV; worst: {worst}")
    converter.log_figure("threshold_plus_mv", thresholds["plus"] * 1e3, 5)
    converter.log_figure("threshold_minus_mv", thresholds["minus"] * 1e3, 5)
    converter.log_figure("threshold_error_mv", error * 1e3, 4)


if __name__ == "__main__":
    main()
