# ----------------------------------------------------------------------------
# plot.py    Output and spectrum plot of a chain run
# ----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bobsled import spectrum
from bobsled.chain import differential
from bobsled.rawfile import RawFileError, read_raw


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the output and spectrum of a chain run")
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    try:
        time, output, clock = differential(read_raw(arguments.raw))
        rising = spectrum.rising_edges(time, clock, arguments.vdd / 2)
        if len(rising) == 0:
            raise spectrum.SpectrumError("no rising clock edge in the run")
        sent = [edge for edge in rising if spectrum.slot_swing(time, output, edge) > 0.1]
        if not sent:
            raise spectrum.SpectrumError("no pulse in the run")
        grid, samples = spectrum.resample(time, output, sent[0] - spectrum.LEAD_S,
                                          sent[0] - spectrum.LEAD_S + spectrum.WINDOW_S)
        frequency, density = spectrum.energy_spectrum(samples - samples[0])
        figures = spectrum.band_figures(frequency, density)
    except (RawFileError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, (frame, pulse, band) = plt.subplots(3, 1, figsize=(7, 8))

    # whole frame
    frame.plot(time * 1e6, output * 1e3, linewidth=0.6)
    frame.set_xlabel("time (us)")
    frame.set_ylabel("OUTP - OUTN (mV)")
    frame.set_title(arguments.title)

    # first pulse
    pulse.plot((grid - sent[0]) * 1e9, samples * 1e3, linewidth=0.8)
    pulse.set_xlabel("time after the clock edge (ns)")
    pulse.set_ylabel("OUTP - OUTN (mV)")

    # its energy spectrum
    relative = 10 * np.log10(np.maximum(density, 1e-300) / figures["peak_density"])
    band.plot(frequency / 1e9, relative, linewidth=0.8)
    band.axhline(-10, color="grey", linestyle="--", linewidth=0.6)
    band.axvspan(0.96, 1.61, color="red", alpha=0.15)
    band.axvspan(3.1, 10.6, color="green", alpha=0.08)
    band.set_xlim(0, 12)
    band.set_ylim(-60, 3)
    band.set_xlabel("frequency (GHz)")
    band.set_ylabel("energy density (dB)")

    figure.tight_layout()
    figure.savefig(arguments.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
