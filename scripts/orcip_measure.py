"""Measurements on Orcip's pulse trains: edges, rates, the straight-line fit and settling."""

import sys

LSB_A = 125e-9
WINDOW_S = 16e-6
FULL_COUNT = 60.0


class MeasureError(Exception):
    """The data cannot give the figure asked for."""


def read_table(path, columns=2):
    """Rows of floats from a whitespace table (ngspice wrdata). Every line must parse."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) < columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {columns} wanted")
        rows.append(values[:columns])
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def rising_edges(times, values, level):
    """Times at which values cross level going up, interpolated between samples."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            if times[index] <= times[index - 1]:
                raise MeasureError(f"time does not advance at sample {index}")
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def edges_in_file(path, level):
    """Rising edges of the waveform that ngspice's wrdata wrote: time and value columns."""
    rows = read_table(path)
    return rising_edges([row[0] for row in rows], [row[1] for row in rows], level)


def run_script(name, main, *arguments):
    """Exit code of a measurement script: 1, with the reason on stderr, where the data can't give its figures."""
    try:
        return main(*arguments)
    except (MeasureError, KeyError, IndexError, OSError, ValueError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1


def pulse_rate(edges, first, last):
    """Pulse rate in Hz from rising edge number first to number last, counted from 1."""
    if not 1 <= first < last:
        raise MeasureError(f"pulses {first} to {last} are no span")
    if len(edges) < last:
        raise MeasureError(f"{len(edges)} pulses, {last} needed")
    return (last - first) / (edges[last - 1] - edges[first - 1])


def count_of_rate(rate_hz):
    """The count that a window would hold without quantisation: N = rate x 16 us."""
    return rate_hz * WINDOW_S


def line_fit(xs, ys):
    """Least-squares straight line: (intercept, slope)."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError("a line fit needs three points or more, with one y for each x")
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("every x is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def linearity(currents_a, counts):
    """INL and offset in LSB from N at each input current.

    The line N = a + b x is fitted with x the input in LSB. Offset is the intercept referred
    to the input (a / b), INL the largest distance from the line, referred to the input.
    """
    xs = [current / LSB_A for current in currents_a]
    intercept, slope = line_fit(xs, counts)
    if slope <= 0:
        raise MeasureError(f"the count falls as the input rises (slope {slope:.4g})")
    residuals = [(count - intercept - slope * x) / slope for x, count in zip(xs, counts)]
    return {"inl_lsb": max(abs(value) for value in residuals), "offset_lsb": abs(intercept / slope),
            "gain": slope, "worst_point": max(range(len(xs)), key=lambda i: abs(residuals[i]))}


def final_period(edges, tail=10):
    """Mean of the last tail periods of a pulse train."""
    if len(edges) < tail + 1:
        raise MeasureError(f"{len(edges)} pulses, {tail + 1} needed for a final period")
    return (edges[-1] - edges[-tail - 1]) / tail


def settle_time(edges, start, tolerance=0.01, tail=10):
    """Time after start from which every period stays within tolerance of the final period.

    The final period is the mean of the last tail periods. Returns 0 where every period after
    start already holds."""
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    if len(periods) < 2 * tail:
        raise MeasureError(f"{len(periods)} periods, {2 * tail} needed for a final value")
    final = final_period(edges, tail)
    settled = edges[0]
    for index, period in enumerate(periods):
        if abs(period - final) > tolerance * final:
            settled = edges[index + 1]
    if settled >= edges[-tail - 1]:
        raise MeasureError("the period had not settled before the last periods")
    return max(0.0, settled - start)
