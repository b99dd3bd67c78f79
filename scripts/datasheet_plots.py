#!/usr/bin/env python3
"""The datasheet's curves, from the folder of one sign-off run (build/signoff/orcip/spec):

  transfer.png   code against input current, and DNL of each code, on the model's slow ramp
                 in 6-bit mode (model bench at tt)
  transfer8.png  the same in 8-bit mode, 16 windows a code
  rate.png       count N (pulse rate x 16 us) against input current on the whole transistor
                 core with the drawn blocks extracted (linearity bench at tt)
  packet.png     FIRE, SUM and OUT through one packet at mid trim with 7.5 uA in, integrator
                 and packet extracted (the model bench's packet run at tt)
  spectrum.png   spectrum of the counter's codes of the model's sine at -0.5 dBFS, and of the
                 fine code interpolated from the pulse times (model bench at tt)

Usage: python3 scripts/datasheet_plots.py RUN_FOLDER OUT_FOLDER [CORNER]
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_figures as figures  # noqa: E402
import orcip_measure as measure  # noqa: E402
import rate_fit  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# (ramp folder, windows, codes, LSB name, title, file) of each mode's transfer curve
TRANSFERS = {
    6: ("ramp", model_bench.RAMP_WINDOWS, 64, "LSB", "ideal, 125 nA a code",
        "model, slow ramp, 64 windows a code", "transfer.png"),
    8: ("ramp8", model_bench.RAMP8_WINDOWS, 256, "LSB8", "ideal, 31.25 nA a code",
        "model, 8-bit mode, slow ramp, 16 windows a code", "transfer8.png"),
}


def transfer(run, out, bits):
    folder, windows, size, lsb, ideal, title, name = TRANSFERS[bits]
    codes = figures.read_numbers(os.path.join(run, folder, "codes.txt"), int)
    # valid code j counts window j + 1 of the ramp (the first window after reset gives none)
    current_ua = [8.0 * (j + 1.5) / windows for j in range(len(codes))]
    worst, widths = figures.dnl(codes, size)
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    left.plot(current_ua, codes, drawstyle="steps-post", linewidth=0.8)
    left.plot([0, 8], [0, size], "--", linewidth=0.6, color="grey", label=ideal)
    left.set_xlabel("input current (uA)")
    left.set_ylabel("code")
    left.set_title(title)
    left.legend(loc="upper left", fontsize=8)
    left.grid(alpha=0.3)
    right.bar(range(1, 1 + len(widths)), widths, width=0.8)
    right.set_xlabel("code")
    right.set_ylabel(f"DNL ({lsb})")
    right.set_title(f"DNL, worst {worst:.3f} {lsb}")
    right.set_ylim(-0.5, 0.5)
    right.grid(alpha=0.3)
    save(figure, os.path.join(out, name))


def rate(run, vdd, out):
    points = rate_fit.counts(run, vdd)
    currents = [current * 1e6 for current in points]
    counts = list(points.values())
    result = measure.linearity(list(points), counts)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(currents, counts, "o-", markersize=4)
    axis.plot([0, 8], [0, 64], "--", linewidth=0.6, color="grey", label="ideal N = I / 125 nA")
    axis.set_xlabel("input current (uA)")
    axis.set_ylabel("N = pulse rate x 16 us")
    axis.set_title(f"extracted core: INL {result['inl_lsb']:.3f} LSB, offset {result['offset_lsb']:.3f} LSB")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "rate.png"))


def packet(run, out):
    rows = measure.read_table(os.path.join(run, "packets", f"packet_code{model_bench.WAVE_CODE}.txt"), 6)
    time = numpy.array([row[0] for row in rows]) * 1e9
    fire, sum_v, out_v = (numpy.array([row[k] for row in rows]) for k in (1, 3, 5))
    edges = measure.rising_edges(list(time), list(fire), fire.max() / 2)
    if len(edges) < 4:
        raise measure.MeasureError("fewer than four packets in the packet run")
    start, stop = edges[2] - 40, edges[3] - 20
    keep = (time >= start) & (time <= stop)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.3))
    top.plot(time[keep] - start, out_v[keep], label="OUT")
    top.plot(time[keep] - start, 0.5 + 0.2 * fire[keep] / fire.max(), linewidth=0.7, label="FIRE (scaled)")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(f"one packet, trim {model_bench.WAVE_CODE}, 7.5 uA in")
    bottom.plot(time[keep] - start, (sum_v[keep] - 0.55) * 1e3, color="C2", label="SUM - VCM")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time from 40 ns before FIRE rises (ns)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    save(figure, os.path.join(out, "packet.png"))


def spectrum_db(values, cycles):
    values = numpy.asarray(values, dtype=float) - numpy.mean(values)
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    return 10 * numpy.log10(numpy.maximum(power / power[cycles], 1e-20))


def spectrum(run, out):
    windows, cycles = model_bench.SINE_WINDOWS, model_bench.SINE_CYCLES
    codes = model_bench.first_codes(os.path.join(run, "sine", "codes.txt"), windows)
    enob, _ = figures.enob(codes, cycles)
    times = figures.read_numbers(os.path.join(run, "sine", "fire.txt"), float)
    stamped = figures.quantise(times, model_bench.STAMP_NS)
    fine = figures.fine_codes(stamped, model_bench.WINDOW_NS, model_bench.WINDOW_NS, windows)
    enob_fine, _ = figures.enob(fine, cycles)
    frequency_khz = numpy.arange(windows // 2 + 1) * 62.5 / windows
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency_khz[1:], spectrum_db(fine, cycles)[1:], linewidth=0.5, color="C1",
              label=f"fine code from the pulse times (project figure): {enob_fine:.2f} bit")
    axis.plot(frequency_khz[1:], spectrum_db(codes, cycles)[1:], linewidth=0.5, color="C0",
              label=f"counter's codes (enob row): {enob:.2f} bit")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB to the signal")
    axis.set_title("model, sine at -0.5 dBFS, 4096 windows")
    axis.set_ylim(-120, 5)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "spectrum.png"))


def main(argv):
    if len(argv) not in (3, 4):
        raise measure.MeasureError("usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER [CORNER]")
    run, out = argv[1], argv[2]
    corner = argv[3] if len(argv) == 4 else "tt"
    os.makedirs(out, exist_ok=True)
    model_run = os.path.join(run, "model", corner)
    transfer(model_run, out, 6)
    transfer(model_run, out, 8)
    packet(model_run, out)
    spectrum(model_run, out)
    rate(os.path.join(run, "linearity", corner), {"tt": 1.2, "slow": 1.08, "fast": 1.32}[corner], out)
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_script("datasheet_plots", main, sys.argv))
