"""Calibrate on the transistors, then convert a coherent near-Nyquist sine in four runs of eight conversions."""

from benches import converter
from model import calibration, figures

SAMPLES = 32
CYCLES = 15
RUNS = 4
AMPLITUDE = 0.75            # differential peak, V (-0.5 dBFS)


def main():
    per_run = SAMPLES // RUNS
    sines = [converter.Run(f"sine{index}", [converter.Conversion()] * per_run,
                           converter.Sine(AMPLITUDE, CYCLES, SAMPLES, first=index * per_run)) for index in range(RUNS)]
    calibrating = converter.Run("calibration", [converter.Conversion(short=True, forced=forced) for forced in calibration.FORCED])
    records = converter.simulate_all([calibrating] + sines, jobs=RUNS + 1)
    words = {name: record.words for name, record in records.items()}

    coefficients = calibration.solve(dict(zip(calibration.FORCED, ([word] for word in words["calibration"]))))
    codes = [coefficients.code(word) for run in sines for word in words[run.name]]
    print("codes", " ".join(map(str, codes)))
    converter.log_figure("gain", coefficients.gain)
    converter.log_figure("sinad_db", figures.sinad_db(codes, CYCLES), 4)
    converter.log_figure("enob_bits", figures.enob(codes, CYCLES), 4)


if __name__ == "__main__":
    main()
