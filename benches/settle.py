"""Residue settling on the whole converter: amplify error 32 ns into P2 and hold error at the fall of P1E.

The final value of each phase is extrapolated from the geometric tail of its last 10 ns, so one run serves for
every step. The first input keeps the residue toggling between about +-0.26 V with d alternating, so every amplify
is a 0.52 V step with the decision changing under it; the second gives the largest flip-around step.
"""

from benches import converter, waves

LEVELS = (0.5219, -0.79)
PROBES = ("outp", "outn", "p1", "p2", "t3v", "t12v")
AMPLIFY_NS = 32
SPACING = 5e-9
MARGIN = 0.2e-9             # stop short of the early phase's edge


def phase_window(record, values, conversion, clock, start_line, end_line):
    """(start, end) of one phase: the rise of its phase line inside that clock, and the first fall of its early line after it."""
    period = 1 / values["fclk"]
    clock_start = converter.edge(converter.FIRST_CLOCK0 + converter.CLOCKS * conversion + clock, values)
    half = values["vdd"] / 2
    rises = [time for time in waves.crossings(record.waves["time"], record.waves[start_line], half)
             if clock_start <= time < clock_start + period]
    # the early line falls a gate chain after the clock edge that ends the phase: 1 to 3 ns over the corners
    falls = [time for time in waves.crossings(record.waves["time"], record.waves[end_line], half, rising=False)
             if rises and rises[0] < time < rises[0] + 0.75 * period]
    if len(rises) != 1 or not falls:
        raise converter.SimulationError(f"conversion {conversion} clock {clock}: no single {start_line} phase ending on {end_line}")
    return rises[0], falls[0] - MARGIN


def main():
    values = converter.corner()
    run = converter.Run("steps", [converter.Conversion(level) for level in LEVELS], probes=PROBES)
    record = converter.simulate_all([run], options=converter.ACCURATE)["steps"]
    time = record.waves["time"]
    residue = record.waves["outp"] - record.waves["outn"]

    amplify, hold, shift = [], [], []
    for conversion in range(len(LEVELS)):
        # Flip-around in clock 1, amplify in clocks 2 to 10: P2 from its rise to the fall of P2E (T3V)
        ends = {}
        for clock in range(1, 11):
            start, end = phase_window(record, values, conversion, clock, "p2", "t3v")
            amplify.append(waves.settling_error(time, residue, start + AMPLIFY_NS * 1e-9, end, SPACING))
            ends[clock] = end

        # Hold on C3 in clocks 3 to 11: P1 from its rise to the fall of P1E (T12V)
        for clock in range(3, 12):
            start, end = phase_window(record, values, conversion, clock, "p1", "t12v")
            hold.append(waves.settling_error(time, residue, end, end, SPACING))
            shift.append(abs(waves.value_at(time, residue, end) - waves.value_at(time, residue, ends[clock - 1])))

    print("amplify errors (mV):", " ".join(f"{error * 1e3:.3f}" for error in amplify))
    print("hold errors (mV):", " ".join(f"{error * 1e3:.3f}" for error in hold))
    converter.log_figure("amplify_mv", max(amplify) * 1e3, 4)
    converter.log_figure("hold_mv", max(hold) * 1e3, 4)
    converter.log_figure("hold_shift_mv", max(shift) * 1e3, 4)
    converter.log_figure("error_mv", max(amplify + hold) * 1e3, 4)
    print("raw words:", " ".join(f"{word:05x}" for word in record.words))


if __name__ == "__main__":
    main()
