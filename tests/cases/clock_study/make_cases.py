"""Synthetic waveforms of the clock-study tests."""

# Write the committed waveform files of tests/test_clock_study.py in the
# ngspice wrdata layout (one time column, vector names on the first line).
# Run from this folder: python3 make_cases.py

PERIOD = 1e-6       # s
DUTY = 0.4          # time above VIN / 2 over the period
EDGE = 20e-9        # s, linear 0 to VIN edge
VIN = 0.4
PERIODS = 12


def square(periods):
    """Corner points of a trapezoidal square wave that starts low."""
    points = [(0.0, 0.0)]
    for index in range(periods):
        start = index * PERIOD + 0.1 * PERIOD
        high = start + DUTY * PERIOD
        points += [(start, 0.0), (start + EDGE, VIN), (high, VIN), (high + EDGE, 0.0)]
    points.append((periods * PERIOD, 0.0))
    return points


def write(name, points):
    with open(name, "w") as handle:
        handle.write("time v(r3)\n")
        for t, v in points:
            handle.write(f"{t:.9e} {v:.6e}\n")
    print(f"make_cases: wrote {name}, {len(points)} points", flush=True)


if __name__ == "__main__":
    write("square.txt", square(PERIODS))
    write("seven_periods.txt", square(7))
