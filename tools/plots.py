"""Datasheet plots from a sign-off run: the sine record's spectrum and the eight levels' deviation.

Usage: python3 tools/plots.py build/signoff/imacyc doc/plots
It reads the command logs of the sine and levels benches at tt and writes sine_tt.png and levels_tt.png.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import levels, sine  # noqa: E402
from model import figures  # noqa: E402


def spectrum(log, target):
    codes = numpy.array([int(word) for word in re.search(r"(?m)^codes (.*)$", log.read_text())[1].split()])
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    decibels = 10 * numpy.log10(power / power.max() + 1e-30)
    bins = numpy.arange(len(power)) / len(codes)
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.stem(bins[1:], decibels[1:], bottom=-100, basefmt=" ")
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dB relative to the tone")
    axes.set_ylim(-100, 5)
    axes.set_title(f"32-point sine at 15/32 fs, tt: ENOB {figures.enob(codes, sine.CYCLES):.2f} bit")
    figure.tight_layout()
    figure.savefig(target)


def deviation(log, target):
    codes = numpy.array([int(code) for code in re.findall(r"(?m)^level \S+ V: raw \S+, code (\d+)$", log.read_text())])
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.plot(levels.LEVELS, figures.end_point_deviation(levels.LEVELS, codes), "o-")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code - end-point line (LSB)")
    axes.set_title("Eight DC levels after calibration, tt")
    figure.tight_layout()
    figure.savefig(target)


def main():
    run, folder = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    spectrum(run / "spec/sine/tt/command.log", folder / "sine_tt.png")
    deviation(run / "spec/levels/tt/command.log", folder / "levels_tt.png")


if __name__ == "__main__":
    main()
