"""DNL, missing codes, the fine code and ENOB of the model's runs, on inputs with known answers."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_figures as figures  # noqa: E402
from orcip_measure import MeasureError  # noqa: E402


def ramp_codes(counts):
    return [code for code, count in enumerate(counts) for _ in range(count)]


def test_even_ramp_has_no_dnl_and_no_missing_code():
    codes = ramp_codes([64] * 64)
    worst, widths = figures.dnl(codes)
    assert worst == pytest.approx(0.0, abs=1e-12) and len(widths) == 62
    assert figures.missing_codes(codes) == []


@pytest.mark.parametrize("wide, narrow", [(10, 11), (11, 10)])
def test_worst_dnl_of_unequal_codes_in_both_orders(wide, narrow):
    counts = [64] * 64
    # +0.75, -0.25 and -0.5 LSB; the mean of codes 1 to 62 stays 64
    counts[wide], counts[narrow], counts[40] = 112, 48, 32
    worst, widths = figures.dnl(ramp_codes(counts))
    assert worst == pytest.approx(0.75, abs=1e-9)
    assert widths[wide - 1] == pytest.approx(0.75) and widths[narrow - 1] == pytest.approx(-0.25)
    counts[wide], counts[narrow], counts[40] = 48, 112, 32
    assert figures.dnl(ramp_codes(counts))[0] == pytest.approx(0.75, abs=1e-9)


def test_ends_of_the_ramp_are_left_out_of_dnl():
    counts = [64] * 64
    counts[0], counts[63] = 200, 300
    assert figures.dnl(ramp_codes(counts))[0] == pytest.approx(0.0, abs=1e-12)


def test_missing_code_is_found_and_counts_as_minus_one():
    counts = [64] * 64
    counts[33] = 0
    codes = ramp_codes(counts)
    assert figures.missing_codes(codes) == [33]
    assert figures.dnl(codes)[0] == pytest.approx(1.0, abs=0.02)


def test_eight_bit_ramp_reads_its_256_codes():
    counts = [16] * 256
    counts[200], counts[201] = 28, 0
    codes = ramp_codes(counts)
    assert figures.missing_codes(codes, 256) == [201]
    worst, widths = figures.dnl(codes, 256)
    assert len(widths) == 254 and widths[200] == pytest.approx(-1.0, abs=0.01)
    assert worst == pytest.approx(1.0, abs=0.01)
    # an 8-bit code read against the 6-bit range fails rather than fold
    with pytest.raises(MeasureError):
        figures.missing_codes(codes)


def test_code_outside_the_range_fails():
    with pytest.raises(MeasureError):
        figures.histogram([3, 64])


def test_fine_code_of_an_even_pulse_train():
    period = 16000 / 37.25
    times = [100 + k * period for k in range(200)]
    fine = figures.fine_codes(times, 1000, 16000, 4)
    assert fine == pytest.approx([37.25] * 4, abs=1e-9)
    assert figures.whole_codes(times, 1000, 16000, 4) in ([37, 37, 37, 38], [37, 38, 37, 37],
                                                          [38, 37, 37, 37], [37, 37, 38, 37])
    assert sum(figures.whole_codes(times, 1000, 16000, 4)) in (149, 150)


def test_fine_code_needs_pulses_on_both_sides():
    times = [2000 + k * 500 for k in range(10)]
    with pytest.raises(MeasureError):
        figures.fine_codes(times, 1000, 2000, 1)  # no pulse before 1000
    with pytest.raises(MeasureError):
        figures.fine_codes(times, 3000, 16000, 1)  # no pulse after 19000
    with pytest.raises(MeasureError):
        figures.fine_codes([5000, 4000, 6000, 7000], 4500, 1000, 1)


def test_quantise_rounds_down_to_the_stamp():
    assert figures.quantise([0.0, 249.9, 250.0, 612.5], 250) == [0.0, 0.0, 250.0, 500.0]
    with pytest.raises(MeasureError):
        figures.quantise([1.0], 0)


@pytest.mark.parametrize("bits", [6, 10])
def test_enob_of_an_ideal_quantiser(bits):
    n, cycles = 4096, 67
    amplitude = 2 ** (bits - 1) - 0.5
    samples = [round(amplitude * math.sin(2 * math.pi * cycles * k / n)) for k in range(n)]
    enob, sinad = figures.enob(samples, cycles)
    assert enob == pytest.approx(bits, abs=0.15)
    assert sinad == pytest.approx(6.02 * enob + 1.76, abs=1e-9)


def test_enob_of_a_sine_with_a_known_noise():
    n, cycles = 1024, 31
    # a square wave of amplitude a at half the sample rate is noise of power a^2 against the
    # sine's 1/2: it lies in the bin N/2 alone
    samples = [math.sin(2 * math.pi * cycles * k / n) + (0.01 if k % 2 else -0.01) for k in range(n)]
    _, sinad = figures.enob(samples, cycles)
    assert sinad == pytest.approx(10 * math.log10(0.5 / 0.01 ** 2), abs=0.01)


def test_enob_refuses_a_sine_that_is_not_coherent():
    samples = [math.sin(2 * math.pi * 64 * k / 4096) for k in range(4096)]
    with pytest.raises(MeasureError):
        figures.enob(samples, 64)


@pytest.mark.parametrize("text", ["", "12\n1x\n", "3.5\n"])
def test_garbled_or_empty_code_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        figures.read_numbers(str(path), int)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.read_numbers(str(tmp_path / "none.txt"), float)
