"""Calibrate on the transistors, then convert eight DC levels and one level past each end of full scale."""

import numpy

from benches import converter
from model import calibration, figures

LEVELS = numpy.linspace(-0.77, 0.77, 8)
BEYOND = (-0.85, 0.85)
CALIBRATION = converter.Run("calibration", [converter.Conversion(short=True, forced=forced) for forced in calibration.FORCED])


def main():
    runs = [CALIBRATION,
            converter.Run("levels_low", [converter.Conversion(level) for level in LEVELS[:4]]),
            converter.Run("levels_high", [converter.Conversion(level) for level in LEVELS[4:]]),
            converter.Run("beyond", [converter.Conversion(level) for level in BEYOND])]
    words = converter.simulate_all(runs)

    coefficients = calibration.solve(dict(zip(calibration.FORCED, ([word] for word in words["calibration"]))))
    codes = [coefficients.code(word) for word in words["levels_low"] + words["levels_high"]]
    low, high = (coefficients.code(word) for word in words["beyond"])

    for level, word, code in zip(LEVELS, words["levels_low"] + words["levels_high"], codes):
        print(f"level {level:+.3f} V: raw {word:05x}, code {code}")
    print(f"beyond {BEYOND[0]:+.2f} V: code {low}; beyond {BEYOND[1]:+.2f} V: code {high}")
    converter.log_figure("gain", coefficients.gain)
    converter.log_figure("step_up_mv", coefficients.step_up * 1e3)
    converter.log_figure("step_down_mv", coefficients.step_down * 1e3)
    converter.log_figure("offset_mv", coefficients.offset * 1e3)
    converter.log_figure("code_below", low)
    converter.log_figure("code_above", high)
    converter.log_figure("inl_lsb", figures.end_point_inl(LEVELS, codes), 4)


if __name__ == "__main__":
    main()
