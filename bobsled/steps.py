# ----------------------------------------------------------------------------
# steps.py    Amplitude steps of the tail codes from a steps run
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

from bobsled import spectrum
from bobsled.chain import differential
from bobsled.rawfile import RawFileError, read_raw

CODES    = ("1111", "0111", "0011", "0001")
IDLES    = ("after 2 us", "after 20 ns")
NOMINAL  = 20 * math.log10(2)
NAMES    = ("step_0_6_db", "step_6_12_db", "step_12_18_db")


def worst_step(values):
    """The step farthest from 6.02 dB, whatever the order of the idles."""
    if not values:
        raise ValueError("no step to judge")
    return max(values, key=lambda value: (abs(value - NOMINAL), value))


def step_figures(swings):
    """swings[code][idle] in volts; returns each step for each idle in dB."""
    table = {}
    for index, name in enumerate(NAMES):
        table[name] = [20 * math.log10(swings[index][idle] / swings[index + 1][idle])
                       for idle in range(len(IDLES))]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="amplitude steps of a steps run")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        time, output, clock = differential(read_raw(os.path.join(folder, arguments.raw)))
        rising = spectrum.rising_edges(time, clock, vdd / 2)
        if len(rising) != 2 * len(CODES):
            raise spectrum.SpectrumError(f"{len(rising)} clock edges, {2 * len(CODES)} expected")
        swings = [[spectrum.slot_swing(time, output, rising[2 * code + idle])
                   for idle in range(len(IDLES))] for code in range(len(CODES))]
        table = step_figures(swings)
    except (RawFileError, spectrum.SpectrumError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("code   vpp mV after 2 us   vpp mV after 20 ns")
    for code, pair in zip(CODES, swings):
        print(f"{code}   {pair[0] * 1e3:17.1f}   {pair[1] * 1e3:18.1f}")
    for name in NAMES:
        print(f"{name} = {worst_step(table[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
