"""Figures of the model's runs: DNL and missing codes from a ramp, the fine code, ENOB of a sine.

DNL: the histogram of the codes of a slow ramp over the full range; each code's width is its
count over the mean count of codes 1 to 62 (code 0 and code 63 hold the ends of the ramp), and
DNL is that width less 1. Missing codes are codes 0 to 63 that the ramp never gives. The 8-bit
mode's ramp is read the same way with 256 codes (1 to 254 inner).

Fine code: the pulse count n(t) is a staircase; between two pulses it is interpolated as a
straight line, and the fine code of a window is n(end) - n(start). It needs the times of the
last pulse before each window end and of the first pulse after it, to the stamp resolution.

ENOB: the sine is coherent (a whole number of cycles, prime to the number of windows), so the
spectrum needs no window (rectangular) and the signal is one bin. SINAD is the signal bin's
power over the power of every other bin from 1 to N/2 (DC is left out; the bin at N/2, which
has no mirror image, counts half); ENOB = (SINAD - 1.76) / 6.02.
"""

import bisect
import math

import numpy

from orcip_measure import MeasureError

CODES = 64


def read_numbers(path, kind):
    """One number a line: codes (int) or times (float). Every line must parse; none is empty."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip()
        try:
            values.append(kind(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {word[:40]!r}") from None
    if not values:
        raise MeasureError(f"{path} holds no data")
    return values


def histogram(codes, size=CODES):
    counts = [0] * size
    for code in codes:
        if not 0 <= code < size:
            raise MeasureError(f"code {code} lies outside 0 to {size - 1}")
        counts[code] += 1
    return counts


def dnl(codes, size=CODES):
    """Worst |DNL| in LSB of codes 1 to size - 2, and the list of DNL of each of them."""
    first, last = 1, size - 2
    counts = histogram(codes, size)
    inner = counts[first:last + 1]
    mean = sum(inner) / len(inner)
    if mean == 0:
        raise MeasureError(f"no code from {first} to {last} was given")
    widths = [count / mean - 1 for count in inner]
    return max(abs(width) for width in widths), widths


def missing_codes(codes, size=CODES):
    """Codes 0 to size - 1 that never occur."""
    return [code for code, count in enumerate(histogram(codes, size)) if count == 0]


def quantise(times, stamp):
    """Times rounded down to a stamp counter of period stamp (same unit as times)."""
    if stamp <= 0:
        raise MeasureError("the stamp period must be positive")
    return [math.floor(time / stamp) * stamp for time in times]


def pulse_count_at(times, t):
    """n(t): pulses up to t, interpolated linearly between the pulse before t and the one after."""
    index = bisect.bisect_right(times, t)  # pulses at or before t
    if index == 0:
        raise MeasureError(f"no pulse before {t:g}: the first window starts too early")
    if index == len(times):
        raise MeasureError(f"no pulse after {t:g}: the run ends too early")
    before, after = times[index - 1], times[index]
    return index + (t - before) / (after - before)


def fine_codes(times, start, window, windows):
    """Fine code of each window [start + k window, start + (k + 1) window), k = 0 to windows - 1."""
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the pulse times do not rise")
    if len(times) < 2:
        raise MeasureError("fewer than two pulses")
    edges = [pulse_count_at(times, start + k * window) for k in range(windows + 1)]
    return [edges[k + 1] - edges[k] for k in range(windows)]


def whole_codes(times, start, window, windows):
    """The count of pulses in each window, as the counter gives it (unsaturated)."""
    edges = [bisect.bisect_left(times, start + k * window) for k in range(windows + 1)]
    return [edges[k + 1] - edges[k] for k in range(windows)]


def enob(samples, cycles):
    """ENOB in bits of a coherent sine of `cycles` cycles over the samples, and SINAD in dB."""
    n = len(samples)
    if n < 16:
        raise MeasureError(f"{n} samples are too few for a spectrum")
    if not 0 < cycles < n / 2 or math.gcd(cycles, n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} samples is not a coherent sine")
    spectrum = numpy.fft.rfft(numpy.asarray(samples, dtype=float))
    power = numpy.abs(spectrum[1:n // 2 + 1]) ** 2  # bins 1 to N/2
    if n % 2 == 0:
        power[-1] /= 2  # the bin at N/2 has no mirror image: half the weight of the others
    signal = float(power[cycles - 1])
    rest = float(power.sum()) - signal
    if rest <= 0:
        raise MeasureError("the spectrum holds nothing but the signal")
    sinad = 10 * math.log10(signal / rest)
    return (sinad - 1.76) / 6.02, sinad
