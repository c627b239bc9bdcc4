# ----------------------------------------------------------------------------
# chain.py    Figures of whole-chain transients from their raw files
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from bobsled import spectrum
from bobsled.rawfile import RawFileError, read_raw

# a slot holds a pulse above a third of the 300 mV floor
PRESENT_V = 0.1


def differential(vectors):
    try:
        return vectors["time"], vectors["v(xb.outp)"] - vectors["v(xb.outn)"], vectors["v(xb.clk)"]
    except KeyError as error:
        raise RawFileError(f"raw file lacks vector {error}") from error


def chain_figures(source, bits, vdd):
    """Pulse errors, and the figures of every pulse that was sent and came out.

    `source` is a raw file's path or the vectors already read from one.
    """
    vectors = source if isinstance(source, dict) else read_raw(source)
    time, output, clock = differential(vectors)
    rising = spectrum.rising_edges(time, clock, vdd / 2)
    falling = spectrum.falling_edges(time, clock, vdd / 2)
    errors = spectrum.pulse_errors(time, output, rising, falling, bits, PRESENT_V)
    pulses = [spectrum.pulse_figures(time, output, edge)
              for edge, bit in zip(rising, bits)
              if bit and spectrum.slot_swing(time, output, edge) > PRESENT_V]
    return errors, pulses


def gate_widths(vectors, start, stop, vdd):
    """Overlap of two series switch gates at half the supply, for every pulse, in seconds.

    The tail conducts from the rise of the `start` gate to the next fall of the
    `stop` gate. Passing one gate twice gives the width of its own pulses.
    """
    try:
        time, on, off = vectors["time"], vectors[start], vectors[stop]
    except KeyError as error:
        raise RawFileError(f"raw file lacks vector {error}") from error
    rising = spectrum.rising_edges(time, on, vdd / 2)
    falling = spectrum.falling_edges(time, off, vdd / 2)
    off_rising = spectrum.rising_edges(time, off, vdd / 2)
    widths = []
    for edge in rising:
        later = falling[falling > edge]
        rose, fell = off_rising[off_rising <= edge], falling[falling <= edge]
        if len(rose) or len(fell):
            stop_high = len(rose) and (not len(fell) or rose[-1] > fell[-1])
        else:
            stop_high = off[0] > vdd / 2
        if len(later) and stop_high:
            widths.append(later[0] - edge)
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse errors and spectrum of a chain run")
    parser.add_argument("raw")
    parser.add_argument("--bits", required=True, help="bits on the line, first sent first")
    parser.add_argument("--gates", nargs=2, metavar=("START", "STOP"),
                        help="series switch gates whose overlap is printed as width_ps")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bits = [int(bit) for bit in arguments.bits]
    path = os.path.join(folder, arguments.raw)
    try:
        vectors = read_raw(path)
        errors, pulses = chain_figures(vectors, bits, vdd)
        widths = gate_widths(vectors, *arguments.gates, vdd) if arguments.gates else []
    except (RawFileError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pulse_errors = {errors}")
    for width in widths:
        print(f"width_ps = {width * 1e12:.2f}")
    if arguments.gates and not widths:
        print(f"the switch gates {' and '.join(arguments.gates)} never overlapped")

    # With no pulse out, the spectrum rows stay unmeasured and fail.
    if not pulses:
        print("no pulse came out, so no spectrum was computed")
        return 0
    worst = spectrum.worst_of(pulses)

    print("pulse   peak GHz  f_low GHz  f_high GHz  width MHz  rejection dB  vpp mV")
    for number, item in enumerate(pulses, 1):
        print(f"{number:5d}   {item['peak_hz'] / 1e9:8.3f}  {item['f_low_hz'] / 1e9:9.3f}"
              f"  {item['f_high_hz'] / 1e9:10.3f}  {item['bandwidth_hz'] / 1e6:9.1f}"
              f"  {item['rejection_db']:12.2f}  {item['vpp'] * 1e3:6.1f}")
    for name in ("bw_10db_mhz", "f_low_ghz", "f_high_ghz", "rejection_db", "vpp_mv"):
        print(f"{name} = {worst[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
