"""Calibrate on the transistors, then convert eight DC levels and one level past each end of full scale.

The same runs check the sampling path: the bottom plates follow the input in clock 0, the flip-around output
equals the input in clock 1, a forced first decision leaves r1 at -D+ or +D-, the DAC lines stay low outside
clocks 2 to 10, and no switch line is high outside its phases.
"""

import numpy

from benches import converter, waves
from model import calibration, figures

LEVELS = numpy.linspace(-0.77, 0.77, 8)
BEYOND = (-0.85, 0.85)
LINES = ("s", "cals", "rst", "t12v", "t12x", "t3v", "t3x", "b1o", "b2o", "dup", "dmid", "ddn")
PROBES = ("outp", "outn", "b2p", "b2n", *LINES)
BEFORE_EDGE = 3e-9

# Switches that must never be closed together
CONFLICTS = (("t12v", "t12x"), ("t3v", "t3x"), ("b2o", "dup"), ("b2o", "dmid"), ("b2o", "ddn"), ("dup", "dmid"),
             ("dup", "ddn"), ("dmid", "ddn"), ("s", "cals"), ("s", "b1o"), ("s", "b2o"), ("cals", "b1o"),
             ("cals", "b2o"), ("rst", "t12x"), ("rst", "t3x"), ("rst", "b1o"))


def expected(clock, phase, short):
    """Lines closed in the middle of this phase of this clock; one DAC line in P2 of clocks 2 to 10."""
    sample = {"cals" if short else "s", "rst", "t12v"}
    if phase == 1:
        return [sample, {"rst"}, {"b1o", "b2o", "t12x"}][clock] if clock < 3 else {"t3x", "b1o", "b2o", "t12v"}
    if clock == 0:
        return sample | {"t3v"}
    if clock == 1:
        return {"b1o", "b2o", "t12x", "t3v"}
    return {"b1o", "t12x", "t3v", "dac"} if clock < 11 else {"rst", "cals", "t3v"}


def clock_edge(values, conversion, clock):
    return converter.edge(converter.FIRST_CLOCK0 + converter.CLOCKS * conversion + clock, values)


def differential(record, positive, negative, time):
    return waves.value_at(record.waves["time"], record.waves[positive] - record.waves[negative], time)


def phase_violations(record, values, conversions):
    """Lines in the wrong state in the middle of a phase, and conflicting switches closed together."""
    time, half, period = record.waves["time"], values["vdd"] / 2, 1 / values["fclk"]
    # Overlaps count from the first clock 0 on: before it the lines leave their operating point, where the clock
    # generator sits with CLK gated and the phases between levels.
    start = numpy.searchsorted(time, clock_edge(values, 0, 0))
    count = sum(waves.overlaps(time[start:], record.waves[first][start:], record.waves[second][start:], half)
                for first, second in CONFLICTS)
    for conversion, settings in enumerate(conversions):
        for clock in range(converter.CLOCKS):
            for phase, middle in ((1, 0.25), (2, 0.75)):
                at = clock_edge(values, conversion, clock) + middle * period
                closed = {line for line in LINES if waves.value_at(time, record.waves[line], at) > half}
                wanted = expected(clock, phase, settings.short)
                dac = closed & {"dup", "dmid", "ddn"}
                if "dac" in wanted:
                    count += len(dac) != 1
                    closed -= dac
                    wanted = wanted - {"dac"}
                count += len(closed ^ wanted)
    return count


def main():
    values = converter.corner()
    runs = [converter.Run("calibration", [converter.Conversion(short=True, forced=forced) for forced in calibration.FORCED], probes=PROBES),
            converter.Run("levels_low", [converter.Conversion(level) for level in (*LEVELS[:4], BEYOND[0])], probes=PROBES),
            converter.Run("levels_high", [converter.Conversion(level) for level in (*LEVELS[4:], BEYOND[1])], probes=PROBES)]
    records = converter.simulate_all(runs)
    words = {name: record.words for name, record in records.items()}

    # Coefficients and codes
    coefficients = calibration.solve(dict(zip(calibration.FORCED, ([word] for word in words["calibration"]))))
    converted = words["levels_low"][:4] + words["levels_high"][:4]
    codes = [coefficients.code(word) for word in converted]
    below, above = coefficients.code(words["levels_low"][4]), coefficients.code(words["levels_high"][4])
    for level, word, code in zip(LEVELS, converted, codes):
        print(f"level {level:+.3f} V: raw {word:05x}, code {code}")
    print(f"beyond {BEYOND[0]:+.2f} V: code {below}; beyond {BEYOND[1]:+.2f} V: code {above}")

    # Sampling path, against the input of each level conversion
    sampled, flipped = [], []
    for name, levels in (("levels_low", LEVELS[:4]), ("levels_high", LEVELS[4:])):
        for conversion, level in enumerate(levels):
            sampled.append(abs(differential(records[name], "b2p", "b2n", clock_edge(values, conversion, 1) - BEFORE_EDGE) - level))
            flipped.append(abs(differential(records[name], "outp", "outn", clock_edge(values, conversion, 2) - BEFORE_EDGE) - level))

    # r1 of the forced conversions, against the calibrated steps
    calibrating = records["calibration"]
    forced_up = differential(calibrating, "outp", "outn", clock_edge(values, 0, 3) - BEFORE_EDGE)
    forced_down = differential(calibrating, "outp", "outn", clock_edge(values, 2, 3) - BEFORE_EDGE)
    forced_error = max(abs(forced_up + coefficients.step_up), abs(forced_down - coefficients.step_down))

    converter.log_figure("gain", coefficients.gain)
    converter.log_figure("step_up_mv", coefficients.step_up * 1e3)
    converter.log_figure("step_down_mv", coefficients.step_down * 1e3)
    converter.log_figure("offset_mv", coefficients.offset * 1e3)
    converter.log_figure("code_below", below)
    converter.log_figure("code_above", above)
    converter.log_figure("sample_error_mv", max(sampled) * 1e3, 4)
    converter.log_figure("flip_error_mv", max(flipped) * 1e3, 4)
    converter.log_figure("forced_up_mv", forced_up * 1e3, 5)
    converter.log_figure("forced_down_mv", forced_down * 1e3, 5)
    converter.log_figure("forced_error_mv", forced_error * 1e3, 4)
    converter.log_figure("phase_violations", sum(phase_violations(record, values, run.conversions) for record, run in zip(records.values(), runs)))
    converter.log_figure("inl_lsb", figures.end_point_inl(LEVELS, codes), 4)


if __name__ == "__main__":
    main()
