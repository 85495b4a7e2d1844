"""Code error of the first three conversions after power-down, against the third."""

import os
import pathlib

from benches import converter
from model import calibration

# Design coefficients: a code difference of a few LSB barely depends on them.
DESIGN = calibration.Calibration(gain=1.95, step_up=0.76, step_down=0.76)

# The first VALID after the release at edge 6 comes at edge 28, then one every conversion.
FIRST_VALID_EDGE = 28


def main():
    values = converter.corner()
    times = [converter.edge(FIRST_VALID_EDGE + converter.CLOCKS * index, values) + 0.5 / values["fclk"] for index in range(3)]
    words = converter.words_at(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "words.txt", times, values["vddd"], "wake")
    codes = [DESIGN.code(word) for word in words]
    print("codes after wake", *codes)
    converter.log_figure("code_error_lsb", float(max(abs(code - codes[-1]) for code in codes[:-1])))


if __name__ == "__main__":
    main()
