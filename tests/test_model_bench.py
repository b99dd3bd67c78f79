"""The model bench's own arithmetic: the trim array's charges, the printed figures, the model count."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench as bench  # noqa: E402
from orcip_measure import MeasureError  # noqa: E402


def test_clamp_time_constant_from_the_recovered_share():
    # closed 15 - 2 + 3 = 16 ns; 1 - exp(-16 / 8) = 86.466 % recovered
    assert bench.clamp_tau(86.4665, 2.0, 3.0) == pytest.approx(8e-9, rel=1e-4)
    # a later close leaves less time: the same share then means a faster switch
    assert bench.clamp_tau(86.4665, 6.0, 3.0) == pytest.approx(6e-9, rel=1e-4)


@pytest.mark.parametrize("args", [(0.0, 2.0, 3.0), (100.0, 2.0, 3.0), (50.0, 20.0, 3.0), (-5.0, 2.0, 3.0)])
def test_clamp_time_constant_without_a_closed_switch_fails(args):
    with pytest.raises(MeasureError):
        bench.clamp_tau(*args)


def test_range_ratio_takes_the_larger_tolerance():
    # N = 4: 0.5 % is 0.02 LSB, the floor; an error of 0.04 LSB is twice the tolerance
    assert bench.range_ratio(4.04, 4.0) == pytest.approx(2.0)
    # N = 32: 0.5 % is 0.16 LSB; the same 0.04 LSB is a quarter of it, either sign
    assert bench.range_ratio(31.96, 32.0) == pytest.approx(0.25)
    assert bench.range_ratio(32.04, 32.0) == pytest.approx(0.25)
    # N = 2: the floor of 0.02 LSB holds, not 0.01
    assert bench.range_ratio(2.01, 2.0) == pytest.approx(0.5)


def test_mid_code_alone_gives_each_code_by_the_design_law(monkeypatch):
    printed = {
        "oneshot": "tp_ns = 140\ntrearm_ns = 20\n",
        "comparator": "delay_ns = 10\nfire_ns = 16\ntrip_mv = 1\n",
        "bias": "itest_055_ua = 4.0\nitest_off_na = 1.0\nkeepalive_na = 21\nkeepalive_off_na = 0.5\nkeepalive_gate_v = 0.81\n",
        "clamp": "recovered_pct = 86.4665\nclose_ns = 2\nopen_ns = 3\n",
        "membrane": "cf_pf = 8\nioff_na = 2\nout_min_v = 0.3\nout_max_v = 0.9\n",
        # OUT steps 0 V a period: Q = (7.5 uA + 2 nA) x 2 pC / 7.5 uA
        "packets": "out_step_32 = 0\ntau_32 = 1e-8\n",
    }
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: printed[name])
    monkeypatch.setattr(bench, "deck_of", lambda *args: "")
    params = bench.parameters("unused", "", "unused")
    q32 = (7.5e-6 + 2e-9) * 2e-12 / 7.5e-6
    assert params["q_eff_32"] == pytest.approx(q32)
    assert params["q_eff_0"] == pytest.approx(q32 * 0.84)
    assert params["q_eff_63"] == pytest.approx(q32 * 1.155)
    # each current less its own leakage when off, which I_off already holds
    assert params["i_keep_a"] == pytest.approx(20.5e-9)
    assert params["i_test_a"] == pytest.approx(4.0e-6 - 1e-9)
    assert params["td_cmp_s"] == pytest.approx(10e-9)
    assert params["td_os_s"] == pytest.approx(6e-9)
    assert params["tau_clamp_s"] == pytest.approx(8e-9, rel=1e-4)


def test_trim_code_is_measured_in_its_own_deck(monkeypatch):
    params = {"tp_s": 140e-9, "i_off_a": 2e-9, "cf_f": 8e-12, "tau_s": 1e-8, "q_eff_28": 1.0, "q_eff_32": 2e-12}
    decks = []

    def run(folder, name, text):
        decks.append(name)
        # OUT rises 5 mV a period: the packet gives 40 fC more than the input takes
        return "out_step_28 = 0.005\ntau_28 = 3e-8\n"

    monkeypatch.setattr(bench, "run_ngspice", run)
    measured = bench.measure_code("unused", "", "unused", params, 28)
    period = 2e-12 * (0.84 + 0.005 * 28) / 7.5e-6
    assert measured["q_eff_28"] == pytest.approx(8e-12 * 0.005 + (7.5e-6 + 2e-9) * period)
    assert measured["tau_s"] == pytest.approx(2e-8)
    assert measured["q_eff_32"] == 2e-12
    assert decks == ["packets_28"]
    # the mid code is measured already: no deck runs
    assert bench.measure_code("unused", "", "unused", params, 32) is params
    assert decks == ["packets_28"]


@pytest.mark.parametrize("log", ["", "out_step_28 = 0.005\n", "out_step_28 = 0.005\ntau_28 = fast\n"])
def test_trim_code_deck_without_its_figures_fails(monkeypatch, log):
    params = {"tp_s": 140e-9, "i_off_a": 2e-9, "cf_f": 8e-12, "tau_s": 1e-8}
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, text: log)
    with pytest.raises(MeasureError):
        bench.measure_code("unused", "", "unused", params, 28)


def test_printed_figures_are_read():
    log = "tp_ns = 1.3624200000e+02\ntrise1              =  2.001060e-06\ndelay_ns = 5.6e-01\n"
    assert bench.printed(log, ["tp_ns", "delay_ns"], "t") == {"tp_ns": 136.242, "delay_ns": 0.56}


@pytest.mark.parametrize("log", ["tp_ns = 1.0\n", "tp_ns = 1.0\ndelay_ns = nan2\n",
                                 "tp_ns = 1.0\ndelay_ns = 1\ndelay_ns = 2\n"])
def test_missing_garbled_or_repeated_figure_fails(log):
    with pytest.raises(MeasureError):
        bench.printed(log, ["tp_ns", "delay_ns"], "t")


def test_model_count_is_the_charge_balance():
    params = {"i_off_a": 1e-9, "i_keep_a": 19e-9, "q_eff_7": 2e-12}
    # 16 us x 7.52 uA / 2 pC
    assert bench.model_count(params, 7, 7.5e-6) == pytest.approx(60.16)
    # the keep-alive gated off: 16 us x 7.501 uA / 2 pC
    assert bench.model_count(params, 7, 7.5e-6, keep=False) == pytest.approx(60.008)
