"""First codes after power-down against the codes of a converter that never powered down."""

from benches import converter
from model import calibration

# Full-scale ends and the first decision's thresholds
LEVELS = (-0.7, -0.2, 0.2, 0.7)


def first_valid_delays(record, run, values):
    """Time from each release of PD to the next rise of VALID."""
    delays = []
    for _, release in converter.schedule(run.conversions):
        released = converter.edge(release, values) + converter.RELEASE_DELAY
        later = [time for time in record.valid_rises if time > released]
        if not later:
            raise converter.SimulationError(f"run {run.name}: no VALID after the release at {released * 1e6:.3f} us")
        delays.append(later[0] - released)
    return delays


def main():
    values = converter.corner()
    settled = converter.Run("settled", [converter.Conversion(short=True, forced=forced) for forced in calibration.FORCED]
                            + [converter.Conversion(level) for level in LEVELS])
    waking = converter.Run("waking", [converter.Conversion(level, wake=True) for level in LEVELS])
    records = converter.simulate_all([settled, waking], jobs=2)

    words = records["settled"].words
    coefficients = calibration.solve(dict(zip(calibration.FORCED, ([word] for word in words[:len(calibration.FORCED)]))))
    reference = [coefficients.code(word) for word in words[len(calibration.FORCED):]]
    first = [coefficients.code(word) for word in records["waking"].words]
    delays = first_valid_delays(records["waking"], waking, values)
    for level, code, settled_code, delay in zip(LEVELS, first, reference, delays):
        print(f"level {level:+.2f} V: first code {code} after {delay * 1e6:.3f} us, never powered down {settled_code}")

    converter.log_figure("code_error_lsb", float(max(abs(code - settled_code) for code, settled_code in zip(first, reference))))
    converter.log_figure("first_code_us", max(delays) * 1e6, 5)


if __name__ == "__main__":
    main()
