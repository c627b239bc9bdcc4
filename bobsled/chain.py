# ----------------------------------------------------------------------------
# chain.py    Figures of whole-chain transients from their raw files
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from bobsled import spectrum, tail
from bobsled.rawfile import RawFileError, read_raw

# a slot holds a pulse above a third of the 300 mV floor
PRESENT_V = 0.1

# tail figures are taken from the clock edge to this time after it, and the
# rails at rest this long before it
TAIL_WINDOW_S = 1.8e-9
IDLE_LEAD_S   = 0.1e-9


def differential(vectors):
    try:
        return vectors["time"], vectors["v(xb.outp)"] - vectors["v(xb.outn)"], vectors["v(xb.clk)"]
    except KeyError as error:
        raise RawFileError(f"raw file lacks vector {error}") from error


def chain_figures(source, bits, vdd, train=0):
    """Pulse errors, and the figures of every pulse of the pattern that was sent and came out.

    `source` is a raw file's path or the vectors already read from one. The
    last `train` clock edges follow the pattern as a burst of 0 dB pulses,
    which count in the errors and not in the spectrum.
    """
    vectors = source if isinstance(source, dict) else read_raw(source)
    time, output, clock = differential(vectors)
    rising = spectrum.rising_edges(time, clock, vdd / 2)
    falling = spectrum.falling_edges(time, clock, vdd / 2)
    errors = spectrum.pulse_errors(time, output, rising, falling, list(bits) + [1] * train, PRESENT_V)
    pulses = [spectrum.pulse_figures(time, output, edge)
              for edge, bit in zip(rising, bits)
              if bit and spectrum.slot_swing(time, output, edge) > PRESENT_V]
    return errors, pulses


def memory_figures(source, bits, vdd, train):
    """Swing of the burst's first and last pulses against a pattern pulse at 500 kHz, in dB.

    The reference is the first pulse of the pattern whose slot before also held
    one, so it follows 2 us of idle. The burst's first pulse follows its
    pattern pulse by one burst period, and its last shows the burst's rate.
    """
    vectors = source if isinstance(source, dict) else read_raw(source)
    time, output, clock = differential(vectors)
    rising = spectrum.rising_edges(time, clock, vdd / 2)
    if train < 2 or len(rising) != len(bits) + train:
        raise spectrum.SpectrumError(f"{len(rising)} rising clock edges for {len(bits)} bits "
                                     f"and a burst of {train}")
    after = [index for index in range(1, len(bits)) if bits[index] and bits[index - 1]]
    if not after:
        raise spectrum.SpectrumError("no pattern pulse follows another one slot before")
    reference = spectrum.slot_swing(time, output, rising[after[0]])
    first = spectrum.slot_swing(time, output, rising[len(bits)])
    last = spectrum.slot_swing(time, output, rising[-1])
    if min(reference, first, last) <= PRESENT_V:
        raise spectrum.SpectrumError("a pulse of the memory figures is missing")
    return {"memory_idle_db": 20 * np.log10(first / reference),
            "memory_rate_db": 20 * np.log10(last / reference)}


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


def _named(vectors, name):
    """A vector that ngspice may have written as NAME, i(NAME) or v(NAME)."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise RawFileError(f"raw file lacks vector '{name}'")


def unit_figures(vectors, unit, edges):
    """Width, OUTP share, charge outside, drain margin, crossing and rail loss of one unit.

    The bench writes cs_UNIT (current in the current-defining device), pp_UNIT and
    pn_UNIT (pair currents), vds_UNIT and vdsat_UNIT (its drain and saturation
    voltages), and vdd_UNIT and vss_UNIT (the unit's rails) for each unit it names.
    """
    if "time" not in vectors:
        raise RawFileError("raw file lacks vector 'time'")
    time = vectors["time"]
    source, outp, outn, vds, vdsat, vdd, vss = (
        _named(vectors, f"{name}_{unit}") for name in ("cs", "pp", "pn", "vds", "vdsat", "vdd", "vss"))
    figures = []
    for edge in edges:
        start, stop = edge, edge + TAIL_WINDOW_S
        _, width = tail.full_width(time, source, start, stop)
        share, outside = tail.steering(time, source, outp, outn, start, stop)
        margin = tail.drain_margin(time, source, vds, vdsat, start, stop)
        crossing = tail.crossing_offset(time, source, outp, outn, start, stop)
        loss = tail.rail_loss(time, source, vdd, vss, start, stop, edge - IDLE_LEAD_S)
        figures.append({"width_ps": width * 1e12, "p_share": share,
                        "outside_frac": outside, "drain_margin_mv": margin * 1e3,
                        "crossing_ps": crossing * 1e12, "rail_loss_mv": loss * 1e3})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse errors and spectrum of a chain run")
    parser.add_argument("raw")
    parser.add_argument("--bits", required=True, help="bits on the line, first sent first")
    parser.add_argument("--gates", nargs=2, metavar=("START", "STOP"),
                        help="series switch gates whose overlap is printed as gate_overlap_ps")
    parser.add_argument("--units", nargs="+", default=[],
                        help="units whose tail figures are printed, one of every group")
    parser.add_argument("--train", type=int, default=0,
                        help="0 dB pulses of a burst after the pattern, for the memory figures")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    bits = [int(bit) for bit in arguments.bits]
    path = os.path.join(folder, arguments.raw)
    try:
        vectors = read_raw(path)
        errors, pulses = chain_figures(vectors, bits, vdd, arguments.train)
        memory = memory_figures(vectors, bits, vdd, arguments.train) if arguments.train else {}
        widths = gate_widths(vectors, *arguments.gates, vdd) if arguments.gates else []
        sent = [edge for edge, bit in zip(spectrum.rising_edges(vectors["time"], vectors["v(xb.clk)"],
                                                                 vdd / 2), bits) if bit]
        units = {unit: unit_figures(vectors, unit, sent) for unit in arguments.units}
    except (RawFileError, spectrum.SpectrumError, tail.TailError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pulse_errors = {errors}")
    for name, value in memory.items():
        print(f"{name} = {value:.4f}")
    for width in widths:
        print(f"gate_overlap_ps = {width * 1e12:.2f}")
    if units:
        print("unit  pulse  width ps  OUTP share  outside  drain margin mV  crossing ps  rail loss mV")
    for unit, rows in units.items():
        for number, row in enumerate(rows, 1):
            print(f"{unit:5s} {number:5d}  {row['width_ps']:8.1f}  {row['p_share']:10.3f}"
                  f"  {row['outside_frac']:7.3f}  {row['drain_margin_mv']:15.1f}"
                  f"  {row['crossing_ps']:11.1f}  {row['rail_loss_mv']:12.1f}")
    for name in ("width_ps", "p_share", "outside_frac", "drain_margin_mv", "crossing_ps",
                 "rail_loss_mv"):
        for rows in units.values():
            for row in rows:
                print(f"{name} = {row[name]:.4f}")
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
