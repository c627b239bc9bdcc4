# ----------------------------------------------------------------------------
# longframe.py    Long random frame through the model, FCC mask
# ----------------------------------------------------------------------------

import argparse
import os
import random
import sys

import numpy as np

from bobsled.model import ModelError, read_params, run_model

# ----------------------------------------------------------------------------
# Frame and measurement settings
# ----------------------------------------------------------------------------

SEED          = 1
SLOTS         = 4096
LEAST_PULSES  = 2000
PERIOD_S      = 2e-6            # 500 kHz
SAMPLES       = 6000            # 6 ns window a pulse, 1 ps a sample
STEP_S        = 1e-12
PADDED        = 2 ** 18         # 3.8 MHz bins, 262 ns
AVERAGE_S     = 1e-3            # averaging time of the average limit
AVERAGE_RBW   = 1e6
PEAK_RBW      = 50e6
PEAK_LIMIT    = 0.0             # dBm EIRP in 50 MHz
ANTENNA_GAIN  = 0.0             # dBi
LOAD_OHM      = 100.0

# Average EIRP limits of indoor UWB systems in a 1 MHz resolution bandwidth,
# dBm (47 CFR 15.517(c)); the tighter limit holds at each band edge.
MASK = ((0.96e9, 1.61e9, -75.3),
        (1.61e9, 1.99e9, -53.3),
        (1.99e9, 3.10e9, -51.3),
        (3.10e9, 10.6e9, -41.3),
        (10.6e9, 20.0e9, -51.3))


def frame_bits(slots=SLOTS, seed=SEED):
    generator = random.Random(seed)
    return [generator.randint(0, 1) for _ in range(slots)]


def mask_at(frequency):
    limit = np.full(np.shape(frequency), np.inf)
    for low, high, level in MASK:
        inside = (frequency >= low) & (frequency <= high)
        limit[inside] = np.minimum(limit[inside], level)
    return np.where(np.isinf(limit), np.nan, limit)


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def read_windows(path, pulses):
    try:
        words = np.fromfile(path, dtype="<i4")
    except OSError as error:
        raise ModelError(f"{path} cannot be read ({error.strerror})") from error
    if words.size != pulses * SAMPLES:
        raise ModelError(f"{path} holds {words.size} samples, {pulses * SAMPLES} expected")
    return words.reshape(pulses, SAMPLES) * 1e-9


def average_density(windows, slots, spans):
    """Average PSD (W/Hz into the load) of the frame and of its worst 1 ms stretch.

    The pulses sit on a 2 us grid, so over a resolution bandwidth holding a
    whole number of 500 kHz lines the frame's power is the sum of the pulse
    energies over the frame time.
    """
    stretch = int(round(AVERAGE_S / PERIOD_S))
    counts = np.convolve(spans, np.ones(stretch, dtype=int), mode="valid")
    start = int(np.argmax(counts))
    chosen = np.zeros(len(windows), dtype=bool)
    slots_in = np.cumsum(spans)[start:start + stretch] - 1
    chosen[slots_in[spans[start:start + stretch] == 1]] = True

    frame = np.zeros(PADDED // 2 + 1)
    worst = np.zeros(PADDED // 2 + 1)
    for first in range(0, len(windows), 64):
        spectra = np.fft.rfft(windows[first:first + 64], n=PADDED, axis=1) * STEP_S
        energy = 2.0 * np.abs(spectra) ** 2 / LOAD_OHM      # one-sided, J/Hz
        frame += energy.sum(axis=0)
        worst += energy[chosen[first:first + 64]].sum(axis=0)
    frequency = np.fft.rfftfreq(PADDED, d=STEP_S)
    return frequency, frame / (slots * PERIOD_S), worst / AVERAGE_S, int(counts[start])


def peak_power(window):
    """Largest envelope power of one pulse through a 50 MHz rectangular filter, W."""
    spectrum = np.fft.fft(window, n=PADDED)
    frequency = np.fft.fftfreq(PADDED, d=STEP_S)
    best, where = 0.0, 0.0
    for centre in np.arange(3.0e9, 10.6e9, 10e6):
        band = (frequency >= centre - PEAK_RBW / 2) & (frequency < centre + PEAK_RBW / 2)
        analytic = 2.0 * np.fft.ifft(np.where(band, spectrum, 0.0))
        power = float(np.max(np.abs(analytic)) ** 2 / (2.0 * LOAD_OHM))
        if power > best:
            best, where = power, centre
    return best, where


def dbm(watts):
    return 10.0 * np.log10(np.maximum(watts, 1e-30) / 1e-3)


# ----------------------------------------------------------------------------
# Plot and table
# ----------------------------------------------------------------------------

def plot(path, frequency, frame_dbm, worst_dbm, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=120)
    shown = (frequency >= 0.5e9) & (frequency <= 12e9)
    axes.plot(frequency[shown] / 1e9, worst_dbm[shown], lw=0.8, color="tab:orange",
              label="worst 1 ms")
    axes.plot(frequency[shown] / 1e9, frame_dbm[shown], lw=0.8, color="tab:blue",
              label="whole frame")
    for low, high, level in MASK:
        high = min(high, 12e9)
        axes.plot([low / 1e9, high / 1e9], [level, level], color="tab:red", lw=1.2)
    axes.set_xlim(0.5, 12)
    axes.set_ylim(-110, -30)
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("average EIRP, dBm/MHz")
    axes.grid(True, lw=0.3)
    axes.legend(loc="lower center", fontsize=7)
    axes.set_title("Long random frame, 500 kHz, 0 dB, model at tt, FCC indoor mask (red)\n"
                   f"generated by python3 -m bobsled.longframe from {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="long random frame through the model")
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("folder", help="working folder")
    parser.add_argument("png", help="plot to write")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)

    try:
        read_params(args.params)
        with open(args.params) as handle:
            source = handle.readline().lstrip("# ").strip()
        bits = frame_bits()
        if sum(bits) < LEAST_PULSES:
            raise ModelError(f"the frame holds {sum(bits)} pulses, fewer than {LEAST_PULSES}")
        folder = os.path.abspath(args.folder)
        bit_file = os.path.join(folder, "frame.bits")
        with open(bit_file, "w") as handle:
            handle.write("\n".join(str(bit) for bit in bits) + "\n")
        out = os.path.join(folder, "frame.bin")
        figures = run_model(os.getcwd(), folder, os.path.abspath(args.params), "frame_bench",
                            [f"+bits={bit_file}", f"+count={len(bits)}",
                             f"+samples={SAMPLES}", f"+out={out}"])
        if figures.get("pulses") != sum(bits):
            raise ModelError(f"the model sent {figures.get('pulses')} pulses, the frame holds {sum(bits)}")
        windows = read_windows(out, sum(bits))
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    spans = np.array(bits)
    frequency, frame, worst, busiest = average_density(windows, len(bits), spans)
    frame_dbm = dbm(frame * AVERAGE_RBW) + ANTENNA_GAIN
    worst_dbm = dbm(worst * AVERAGE_RBW) + ANTENNA_GAIN
    limit = mask_at(frequency)
    judged = ~np.isnan(limit)
    margin = limit[judged] - worst_dbm[judged]
    tightest = int(np.argmin(margin))
    where = frequency[judged][tightest]
    inband = (frequency >= 3.1e9) & (frequency <= 10.6e9)
    top = int(np.argmax(np.where(inband, worst_dbm, -np.inf)))
    peak, centre = peak_power(windows[0])
    peak_dbm = float(dbm(peak)) + ANTENNA_GAIN

    figures = {
        "pulses": sum(bits),
        "slots": len(bits),
        "busiest_ms_pulses": busiest,
        "frame_top_dbm_mhz": float(np.max(np.where(inband, frame_dbm, -np.inf))),
        "worst_top_dbm_mhz": float(worst_dbm[top]),
        "worst_top_ghz": frequency[top] / 1e9,
        "mask_margin_db": float(margin[tightest]),
        "mask_margin_ghz": where / 1e9,
        "gps_band_dbm_mhz": float(np.max(np.where((frequency >= 0.96e9) & (frequency <= 1.61e9),
                                                  worst_dbm, -np.inf))),
        "peak_50mhz_dbm": peak_dbm,
        "peak_50mhz_ghz": centre / 1e9,
    }
    verdict = {"mask_met": int(figures["mask_margin_db"] >= 0), "peak_met": int(peak_dbm <= PEAK_LIMIT)}
    with open(os.path.join(args.folder, "longframe.txt"), "w") as handle:
        handle.write(f"# parameters: {source} ({args.params})\n")
        for name, value in {**figures, **verdict}.items():
            handle.write(f"{name} = {value:.4g}\n" if isinstance(value, float) else f"{name} = {value}\n")

    table = [
        "| Quantity | Value | Limit |",
        "|---|---|---|",
        f"| pulses in the frame (seed {SEED}, {len(bits)} slots at 500 kHz, 0 dB) | {sum(bits)} | at least {LEAST_PULSES} |",
        f"| pulses in the busiest 1 ms | {busiest} | |",
        f"| highest average EIRP, 3.1 to 10.6 GHz, busiest 1 ms | {figures['worst_top_dbm_mhz']:.1f} dBm/MHz at {figures['worst_top_ghz']:.2f} GHz | -41.3 dBm/MHz |",
        f"| highest average EIRP, 0.96 to 1.61 GHz, busiest 1 ms | {figures['gps_band_dbm_mhz']:.1f} dBm/MHz | -75.3 dBm/MHz |",
        f"| least margin to the mask | {figures['mask_margin_db']:.1f} dB at {figures['mask_margin_ghz']:.2f} GHz | at least 0 dB |",
        f"| peak EIRP in 50 MHz | {peak_dbm:.1f} dBm at {centre / 1e9:.2f} GHz | 0 dBm |",
    ]
    with open(os.path.join(args.folder, "longframe.md"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    plot(args.png, frequency, frame_dbm, worst_dbm, source)

    for name, value in {**figures, **verdict}.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print("\n".join(table))
    return 0 if all(verdict.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
