"""Supply-current bench: current from the 3.3 V rail after calibration, against die temperature."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402
from transfer import RELEASE_WINDOW_C, TRIP_WINDOW_C  # noqa: E402
from trip import TripBench  # noqa: E402

# Between release and trip the closed loop holds either state, so the points leave out the windows
# of both edges, 108 to 148 C. 27 C is the typical corner's own temperature.
TEMPERATURES_C = (-40.0, -20.0, 0.0, 20.0, 27.0, 40.0, 60.0, 80.0, 100.0, 150.0, 160.0)

# A failed operating point silently becomes a transient one, which can leave a latch midway. So each
# current is the mean over the second half of a transient run after the operating point, and
# the two halves of that window must agree within 1 %.
TRANSIENT_STEP_S = 1e-6
TRANSIENT_STOP_S = 200e-6
WINDOW_S = (100e-6, 200e-6)
SETTLED_FRACTION = 0.01

# OTP counts as settled within a fifth of the logic supply from either rail
RAIL_FRACTION = 0.2


def value_at(times, values, moment):
    """A waveform's value at a moment, interpolated between its points."""
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            if span == 0:
                return values[index]
            share = (moment - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_over(times, values, start, stop):
    """Time average of a waveform from start to stop, by trapezoids, interpolated at both ends."""
    if len(times) < 2 or len(times) != len(values):
        raise ValueError("waveform missing or of unequal length")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time runs backwards")
    # The last time point may fall a rounding short of the stop time
    slack = 1e-6 * (stop - start)
    if not (stop > start and times[0] - slack <= start and stop <= times[-1] + slack):
        raise ValueError(f"window {start} to {stop} s lies outside the waveform's {times[0]} to {times[-1]} s")
    start, stop = max(start, times[0]), min(stop, times[-1])

    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum(0.5 * (later[1] + earlier[1]) * (later[0] - earlier[0]) for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def supply_current_ua(times, branch, start, stop):
    """Current drawn from the rail in uA, from the supply source's branch current, once settled.

    ngspice's branch current of a source that delivers power is negative.
    """
    middle = 0.5 * (start + stop)
    first = -mean_over(times, branch, start, middle) * 1e6
    second = -mean_over(times, branch, middle, stop) * 1e6
    if not all(math.isfinite(value) for value in (first, second)):
        raise ValueError("supply current is not a number")
    if abs(second - first) > SETTLED_FRACTION * max(abs(first), abs(second)):
        raise ValueError(f"supply current not settled: {first:.4g} uA, then {second:.4g} uA")
    return -mean_over(times, branch, start, stop) * 1e6


def otp_high(level, logic):
    """OTP state at the end of the transient. Anywhere between the rails is a failed point."""
    if level > (1 - RAIL_FRACTION) * logic:
        return True
    if level < RAIL_FRACTION * logic:
        return False
    raise ValueError(f"OTP at {level:.3g} V, between the rails")


def wrong_states(points):
    """Points whose OTP state contradicts the die temperature, outside both edges' windows."""
    wrong = 0
    for temperature, _, hot in points:
        if temperature < RELEASE_WINDOW_C[0] and hot or temperature > TRIP_WINDOW_C[1] and not hot:
            wrong += 1
    return wrong


def figure_name(temperature):
    """Figure name of a temperature: idd_m40_ua for -40 C, idd_27_ua for 27 C."""
    words = f"{abs(temperature):g}".replace(".", "p")
    return f"idd_{'m' if temperature < 0 else ''}{words}_ua"


def write_table(path, points):
    lines = ["temperature_c,idd_ua,otp"]
    lines += [f"{temperature:g},{current:.6g},{int(hot)}" for temperature, current, hot in points]
    path.write_text("\n".join(lines) + "\n")


def measure_point(bench, temperature):
    """Supply current and OTP state at one die temperature, from a transient after the operating point."""
    bench.session.operating_point(temperature)
    bench.session.command(f"tran {TRANSIENT_STEP_S} {TRANSIENT_STOP_S}")
    times = bench.session.vector("time")
    current = supply_current_ua(times, bench.session.vector("vvdd#branch"), *WINDOW_S)
    hot = otp_high(bench.session.voltage("otp"), bench.vdd_logic)
    bench.session.command("destroy all")
    return current, hot


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    try:
        environment["SIGNOFF_NETLIST"] = str(spice.lumped_netlist(environment))
        bench = TripBench(environment, held=False)
        straight, swapped, code, fault = bench.calibrate()
        bench.set_controls(code, swap=False, cal=False, hold=False)
        points = []
        for temperature in TEMPERATURES_C:
            current, hot = measure_point(bench, temperature)
            points.append((temperature, current, hot))
        write_table(folder / "supply_current.csv", points)
    except (spice.SpiceError, calibration.SearchError, KeyError, ValueError, OSError) as error:
        print(f"supply-current bench failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"cal_fault = {int(fault)}")
    for temperature, current, _ in points:
        print(f"{figure_name(temperature)} = {current:.6g}")
    print(f"wrong_otp = {wrong_states(points)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
