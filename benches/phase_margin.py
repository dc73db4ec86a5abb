"""Phase margin of a loop gain written by ngspice's wrdata (frequency, real, imaginary)."""

import cmath
import math
import sys


class LoopGainError(ValueError):
    pass


def read_loop_gain(path):
    """Frequencies and complex loop gains from a wrdata file, checked for shape and order."""
    frequencies = []
    gains = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 3:
                raise LoopGainError(f"{path}:{number}: expected frequency, real and imaginary, got {text!r}")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise LoopGainError(f"{path}:{number}: not a number in {text!r}") from None
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
                raise LoopGainError(f"{path}:{number}: value is not finite")
            if frequency <= 0 or (frequencies and frequency <= frequencies[-1]):
                raise LoopGainError(f"{path}:{number}: frequencies must be positive and rising")
            frequencies.append(frequency)
            gains.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise LoopGainError(f"{path}: fewer than two points")
    return frequencies, gains


def unwrapped_phase_deg(gains):
    """Phase in degrees, continuous from the first point, which lies in (-180, 180]."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def phase_margin(frequencies, gains):
    """Smallest phase margin over all unity-gain crossings, with its frequency and the low-frequency gain.

    The loop gain is taken with negative feedback positive at low frequency, so the margin is
    180 degrees plus the phase at a crossing.
    """
    if abs(gains[0]) <= 1:
        raise LoopGainError("loop gain is not above unity at the lowest frequency")
    if gains[0].real <= 0:
        raise LoopGainError("loop gain is negative at the lowest frequency: positive feedback")

    phases = unwrapped_phase_deg(gains)
    levels = [math.log10(abs(gain)) if gain != 0 else -math.inf for gain in gains]
    crossings = []
    for index in range(len(gains) - 1):
        low, high = levels[index], levels[index + 1]
        if (low > 0) == (high > 0):
            continue
        if not math.isfinite(low):
            share = 1.0
        elif not math.isfinite(high):
            share = 0.0
        else:
            share = low / (low - high)
        log_low = math.log10(frequencies[index])
        log_high = math.log10(frequencies[index + 1])
        frequency = 10 ** (log_low + share * (log_high - log_low))
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        crossings.append((180 + phase, frequency))
    if not crossings:
        raise LoopGainError("loop gain never crosses unity")

    margin, frequency = min(crossings)
    return margin, frequency, 20 * math.log10(abs(gains[0]))


def main(argv):
    if len(argv) != 2:
        print("usage: phase_margin.py LOOP_GAIN_FILE", file=sys.stderr)
        return 2
    margin, frequency, gain_db = phase_margin(*read_loop_gain(argv[1]))
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_gain_hz = {frequency:.6g}")
    print(f"dc_loop_gain_db = {gain_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
