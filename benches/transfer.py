"""Transfer bench: the closed loop at its calibrated code, swept in temperature up and back down, and on up to its fold-back."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibration  # noqa: E402
import spice  # noqa: E402
from trip import TripBench  # noqa: E402

# Each sweep is segments of dc temp: 2 C steps across the edges and 5 C elsewhere. A segment
# starts with a fresh operating point, so every segment starts where the loop has one state only,
# below 100 C or above 150 C.
UP_SEGMENTS = ((-40.0, 100.0, 5.0), (100.0, 150.0, 2.0), (150.0, 175.0, 5.0))
DOWN_SEGMENTS = ((175.0, 150.0, -5.0), (150.0, 100.0, -2.0), (100.0, -40.0, -5.0))

# Above the window the core collapses from collector leakage and OTP falls back. We look for that
# fold-back up to 260 C, where it has always happened, and print where it starts. Each point is a
# fresh operating point, and the walk stops at the first cold one: in the collapse itself no
# stepping converges at some points, as at 195 C at slow_cold.
FOLDBACK_WALK = (175.0, 260.0, 5.0)

# Windows from the specification's limits: trip 140 C within 8 C, hysteresis 20 C within 4 C
TRIP_WINDOW_C = (132.0, 148.0)
RELEASE_WINDOW_C = (108.0, 132.0)


def wrong_states(temperatures, states, window, rising):
    """Points that contradict one clean edge inside window, plus every extra edge.

    states are True for hot. On a rising sweep the die must read cold below the window and
    hot above it; on a falling sweep the same holds, with the window of the release.
    """
    if not temperatures or len(temperatures) != len(states):
        raise ValueError("sweep data missing or of unequal length")
    steps = [later - earlier for earlier, later in zip(temperatures, temperatures[1:])]
    if any(step <= 0 for step in steps) if rising else any(step >= 0 for step in steps):
        raise ValueError("sweep does not run in the stated direction")
    low, high = window
    count = 0
    for temperature, hot in zip(temperatures, states):
        if temperature < low and hot or temperature > high and not hot:
            count += 1
    edges = sum(1 for earlier, later in zip(states, states[1:]) if earlier != later)
    return count + max(0, edges - 1)


def first_edge(temperatures, states):
    """Temperature midway across the first change of state, or None."""
    for index in range(1, len(states)):
        if states[index] != states[index - 1]:
            return 0.5 * (temperatures[index] + temperatures[index - 1])
    return None


def foldback(temperatures, states, above):
    """Temperature midway across the first fall from hot to cold above a temperature, or None."""
    if not temperatures or len(temperatures) != len(states):
        raise ValueError("sweep data missing or of unequal length")
    for index in range(1, len(states)):
        if temperatures[index - 1] > above and states[index - 1] and not states[index]:
            return 0.5 * (temperatures[index] + temperatures[index - 1])
    return None


def segment(bench, start, stop, step):
    bench.session.command(f"dc temp {start} {stop} {step}")
    levels = bench.session.vector("otp")
    count = round((stop - start) / step) + 1
    if len(levels) != count:
        raise spice.SpiceError(f"sweep gave {len(levels)} points, expected {count}")
    temperatures = [start + index * step for index in range(count)]
    return temperatures, [level > 0.5 * bench.vdd_logic for level in levels]


def walk_to_foldback(bench, start, stop, step):
    """Temperatures and OTP states from fresh operating points, up to the first that reads cold."""
    temperatures, states = [], []
    for index in range(round((stop - start) / step) + 1):
        temperature = start + index * step
        bench.session.operating_point(temperature)
        hot = bench.session.voltage("otp") > 0.5 * bench.vdd_logic
        temperatures.append(temperature)
        states.append(hot)
        if not hot:
            break
    return temperatures, states


def sweep(bench, segments):
    """Segments joined, each after the first without its repeated starting point."""
    temperatures, states = [], []
    for start, stop, step in segments:
        points, levels = segment(bench, start, stop, step)
        skip = 1 if temperatures else 0
        temperatures += points[skip:]
        states += levels[skip:]
    return temperatures, states


def write_sweeps(path, up, down):
    """Both sweeps as temperature and OTP state, for the datasheet's plot."""
    lines = ["direction,temperature_c,otp"]
    for direction, (temperatures, states) in (("up", up), ("down", down)):
        lines += [f"{direction},{temperature:g},{int(state)}" for temperature, state in zip(temperatures, states)]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        environment = dict(os.environ)
        environment["SIGNOFF_NETLIST"] = str(spice.lumped_netlist(environment))
        bench = TripBench(environment, held=False)
        straight, swapped, code, fault = bench.calibrate()
        bench.set_controls(code, swap=False, cal=False, hold=False)
        up = sweep(bench, UP_SEGMENTS)
        down = sweep(bench, DOWN_SEGMENTS)
        hot = walk_to_foldback(bench, *FOLDBACK_WALK)
        write_sweeps(Path(os.environ.get("SIGNOFF_DIR", ".")) / "transfer.csv", up, down)
        wrong_up = wrong_states(*up, TRIP_WINDOW_C, rising=True)
        wrong_down = wrong_states(*down, RELEASE_WINDOW_C, rising=False)
        fold = foldback(up[0] + hot[0][1:], up[1] + hot[1][1:], TRIP_WINDOW_C[1])
    except (spice.SpiceError, calibration.SearchError, ValueError, KeyError, OSError) as error:
        print(f"transfer bench failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for name, data in (("rising_edge_c", up), ("falling_edge_c", down)):
        edge = first_edge(*data)
        if edge is not None:
            print(f"{name} = {edge:.6g}")
    print(f"wrong_rising = {wrong_up}")
    print(f"wrong_falling = {wrong_down}")
    print(f"wrong_states = {wrong_up + wrong_down}")
    if fold is not None:
        print(f"foldback_c = {fold:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
