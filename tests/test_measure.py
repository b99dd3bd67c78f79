import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import gain_trim  # noqa: E402
import orcip_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def square_wave(period, high, count, vdd=1.2, step=1e-9, start=100e-9, rise=0.0):
    """Samples of a pulse train: rising edges at start + k * period, each high for `high`.

    With rise > 0 each rising edge is a ramp of that length, as the simulator draws it."""
    times, values, time = [], [], 0.0
    end = start + count * period
    while time < end:
        phase = (time - start) % period if time >= start else period
        times.append(time)
        if phase < rise:
            values.append(vdd * phase / rise)
        else:
            values.append(vdd if phase < high else 0.0)
        time += step
    return times, values


def write_wave(path, times, values):
    with open(path, "w") as file:
        for time, value in zip(times, values):
            file.write(f" {time:.12e}  {value:.6e}\n")


def test_rate_of_a_known_train():
    times, values = square_wave(period=500e-9, high=140e-9, count=12)
    edges = measure.rising_edges(times, values, 0.6)
    rate = measure.pulse_rate(edges, 2, 7)
    assert measure.pulse_rate(edges, 7, 2 + 7) == pytest.approx(rate, rel=1e-6)
    assert rate == pytest.approx(2e6, rel=1e-3)
    assert measure.count_of_rate(rate) == pytest.approx(32.0, rel=1e-3)


def test_rising_not_falling_edges():
    times, values = square_wave(period=500e-9, high=140e-9, count=4)
    edges = measure.rising_edges(times, values, 0.6)
    assert edges[0] == pytest.approx(100e-9, abs=1.5e-9)
    inverted = [1.2 - value for value in values]
    assert measure.rising_edges(times, inverted, 0.6)[0] == pytest.approx(240e-9, abs=1.5e-9)


def test_too_few_pulses_fail():
    times, values = square_wave(period=500e-9, high=140e-9, count=5)
    with pytest.raises(measure.MeasureError):
        measure.pulse_rate(measure.rising_edges(times, values, 0.6), 2, 7)


def test_linearity_of_a_straight_line_with_offset():
    currents = [(0.5 + 0.875 * k) * 1e-6 for k in range(9)]
    counts = [0.3 + current / measure.LSB_A for current in currents]
    result = measure.linearity(currents, counts)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["offset_lsb"] == pytest.approx(0.3, rel=1e-6)
    negative = measure.linearity(currents, [count - 0.6 for count in counts])
    assert negative["offset_lsb"] == pytest.approx(0.3, rel=1e-6)


def test_linearity_finds_the_worst_point_either_way():
    currents = [(0.5 + 0.875 * k) * 1e-6 for k in range(9)]
    ideal = [current / measure.LSB_A for current in currents]
    bent = list(ideal)
    bent[2] += 0.4
    bent[6] -= 0.2
    first = measure.linearity(currents, bent)
    assert first["worst_point"] == 2
    swapped = list(ideal)
    swapped[2] += 0.2
    swapped[6] -= 0.4
    second = measure.linearity(currents, swapped)
    assert second["worst_point"] == 6
    assert 0.3 < first["inl_lsb"] < 0.45 and 0.3 < second["inl_lsb"] < 0.45


def test_linearity_gain_is_not_inl():
    currents = [(0.5 + 0.875 * k) * 1e-6 for k in range(9)]
    doubled = [2 * current / measure.LSB_A for current in currents]
    result = measure.linearity(currents, doubled)
    assert result["gain"] == pytest.approx(2.0)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_falling_count_fails():
    currents = [(0.5 + 0.875 * k) * 1e-6 for k in range(9)]
    with pytest.raises(measure.MeasureError):
        measure.linearity(currents, [60 - current / measure.LSB_A for current in currents])


def test_settle_time_of_a_known_step():
    edges, time = [], 0.0
    for index in range(60):
        period = 600e-9 if index < 20 else 500e-9
        time += period
        edges.append(time)
    # The last long period ends at edge 19 (counted from 0).
    settled = measure.settle_time(edges, 2e-6)
    assert settled == pytest.approx(edges[19] - 2e-6, rel=1e-9)


def test_settle_time_needs_a_settled_tail():
    edges = [k * 500e-9 * (1 + 0.05 * (k % 2)) for k in range(30)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(edges, 0.0)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text(" 1e-9 0.0\n 2e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(bad))
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(empty))


def test_trim_code_follows_the_count():
    # N8 at mid code 10 % high wants 10 % more charge: 0.84 + 0.005 x 52 = 1.10, code 52
    assert gain_trim.computed_code(264.0) == 52
    assert gain_trim.computed_code(216.0) == 12
    assert gain_trim.computed_code(360.0) == 63
    assert gain_trim.computed_code(120.0) == 0


def law(count_mid, offset=0.0):
    """N8 of each code for a die whose N8 at mid code is count_mid: N8 = N8(32) / (0.84 + 0.005 code)."""
    return lambda code: count_mid / (0.84 + 0.005 * code) + offset


def nearest(count_of):
    return min(range(64), key=lambda code: abs(count_of(code) - 240))


@pytest.mark.parametrize("count_mid, best", [(264.0, 52), (216.0, 12), (245.2, 36), (235.6, 28)])
def test_trim_search_finds_the_nearest_code(count_mid, best):
    asked = []

    def count_of(code):
        asked.append(code)
        return law(count_mid)(code)

    counts = gain_trim.search(count_of)
    assert gain_trim.choose(counts) == best == nearest(law(count_mid))
    assert asked[0] == 32 and len(asked) == len(set(asked)) <= 3


@pytest.mark.parametrize("offset", [+0.7, -0.7, +2.4, -2.4])
def test_trim_search_steps_towards_240_either_side(offset):
    # The law is off by a fraction of a step or two, so the choice rests on the measured N8 of
    # the computed code and its neighbour.
    count_of = law(264.0, offset)
    counts = gain_trim.search(count_of)
    assert gain_trim.choose(counts) == nearest(count_of)
    assert len(counts) <= 3


def test_trim_choice_either_order():
    assert gain_trim.choose({31: 240.6, 32: 239.5}) == 32
    assert gain_trim.choose({31: 239.5, 32: 240.6}) == 31
    with pytest.raises(measure.MeasureError):
        gain_trim.choose({})


def write_linearity_waves(folder, offset_a=0.0, mode8_a=None):
    """FIRE of an ideal core at the nine currents with offset_a into SUM, and at 7.5 uA in
    8-bit mode with mode8_a (offset_a when left out)."""
    for current_na in (500, 1375, 2250, 3125, 4000, 4875, 5750, 6625, 7500):
        period = 2e-12 / (current_na * 1e-9 + offset_a)
        # two samples on each 2 ns edge: the crossing is read without error
        times, values = square_wave(period=period, high=140e-9, count=5, step=1e-9, rise=2e-9)
        write_wave(folder / f"fire_{current_na}.txt", times, values)
    period = 2e-12 / (7.5e-6 + (offset_a if mode8_a is None else mode8_a))
    times, values = square_wave(period=period, high=140e-9, count=5, step=1e-9, rise=2e-9)
    write_wave(folder / "fire8_7500.txt", times, values)


def rate_fit(folder):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "rate_fit.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2"))
    return done, dict(line.split(" = ") for line in done.stdout.splitlines())


def test_rate_fit_on_written_waves(tmp_path):
    write_linearity_waves(tmp_path)
    done, figures = rate_fit(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["n_4000na"]) == pytest.approx(32.0, rel=2e-3)
    assert float(figures["inl_lsb"]) < 0.05
    assert float(figures["offset_lsb"]) < 0.05
    assert float(figures["offset8_lsb8"]) < 0.05


@pytest.mark.parametrize("offset_na, mode8_na", [(25.0, 5.0), (5.0, 25.0), (-25.0, 5.0)])
def test_rate_fit_shifts_the_offset_to_eight_bit_mode(tmp_path, offset_na, mode8_na):
    # 25 nA of keep-alive is 0.2 LSB of 125 nA; in 8-bit mode 5 nA is 0.16 LSB8 of 31.25 nA
    write_linearity_waves(tmp_path, offset_na * 1e-9, mode8_na * 1e-9)
    done, figures = rate_fit(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(figures["offset_lsb"]) == pytest.approx(abs(offset_na) / 125, abs=0.003)
    assert float(figures["offset8_lsb8"]) == pytest.approx(mode8_na / 31.25, abs=0.012)
    assert float(figures["offset8_lsb"]) == pytest.approx(mode8_na / 125, abs=0.003)
    assert float(figures["mode8_shift_lsb"]) == pytest.approx((mode8_na - offset_na) / 125, abs=0.003)
    assert float(figures["inl8_lsb8"]) == pytest.approx(4 * float(figures["inl_lsb"]), abs=4e-4)


def test_rate_fit_fails_without_the_eight_bit_point(tmp_path):
    write_linearity_waves(tmp_path)
    os.remove(tmp_path / "fire8_7500.txt")
    done, figures = rate_fit(tmp_path)
    assert done.returncode != 0
    assert "offset8_lsb8" not in figures


def test_rate_fit_fails_on_a_missing_point(tmp_path):
    times, values = square_wave(period=500e-9, high=140e-9, count=8)
    write_wave(tmp_path / "fire_4000.txt", times, values)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "rate_fit.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"))
    assert done.returncode != 0
    assert "inl_lsb" not in done.stdout


def test_packet_units_match_their_generator():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "packet_units.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_startup_settle_on_a_written_wave(tmp_path):
    times, values = square_wave(period=500e-9, high=140e-9, count=60, step=2e-9, start=9e-6)
    write_wave(tmp_path / "fire.txt", times, values)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "startup_settle.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["settle_us"]) == 0.0
    assert float(figures["final_period_ns"]) == pytest.approx(500.0, rel=1e-3)


def test_startup_settle_fails_without_its_wave(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "startup_settle.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2"))
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
