"""The model bench's own arithmetic: the trim array's charges, the printed figures, the model count."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench as bench  # noqa: E402
from orcip_measure import MeasureError  # noqa: E402


def test_charge_of_each_code_from_its_bits():
    measured = {0: 1.0, 1: 1.5, 2: 3.0, 4: 5.0, 8: 11.0}
    assert bench.packet_charge(measured, 0) == 1.0
    assert bench.packet_charge(measured, 8) == 11.0
    # 1 + 0.5 + 2 + 4 + 10
    assert bench.packet_charge(measured, 15) == pytest.approx(17.5)
    # bits 1 and 2, not 0 and 3: a swapped bit order would give 1 + 0.5 + 10
    assert bench.packet_charge(measured, 6) == pytest.approx(7.0)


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
