# ----------------------------------------------------------------------------
# tester.py    Production test procedure of the detector and comparator
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from bobsled.rawfile import RawFileError, read_raw

# ----------------------------------------------------------------------------
# Test timing and thresholds
# ----------------------------------------------------------------------------

PERIOD       = 20e-9        # 50 MHz pulse rate
EDGE         = 50e-12
STROBE_DELAY = 10e-9        # CMP_CLK rises half a period after CLK
READ_DELAY   = 18e-9        # CMP_OUT is read just before the next CLK edge
SETTLE       = 20           # pulses after TEST_EN or a code change
OFF_MARGIN   = 2.5e-3       # pulses-off and -6 dB thresholds above the trip
CODE_MARGIN  = 2.5e-3       # 0 dB threshold above the -6 dB level
COARSE_OFF   = (0.10, 0.36, 5e-3)
FINE_STEP    = 0.1e-3
COARSE_RISE  = (-2e-3, 40e-3, 1e-3)

CODES = {"off": (0, "0111"), "-6dB": (1, "0111"), "0dB": (1, "1111"), "0dB_dead4": (1, "0111")}


class ProcedureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def edge_time(period):
    return PERIOD * (period + 1)


def pwl(points, vdd):
    """PWL text of (time, level) steps, each step taking one source edge."""
    text = [f"0 {points[0][1] * vdd:.6g}"]
    for time, level in points[1:]:
        previous = float(text[-1].split()[1])
        text.append(f"{time:.6g} {previous:.6g}")
        text.append(f"{time + EDGE:.6g} {level * vdd:.6g}")
    return " ".join(text)


def staircase(levels, first_strobe):
    """VTH steps that change just after each strobe is read."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        points.append((edge_time(first_strobe + index) + READ_DELAY + 0.5e-9, level))
    return points


def deck(name, sequence, vth_points, strobes, vdd, stop_period):
    """A transient that enters test mode, plays a code sequence and strobes."""
    data = [(0.0, 0)]
    amp = {bit: [(0.0, 0)] for bit in range(4)}
    for start_period, code in sequence:
        data_level, amp_code = CODES[code]
        change = edge_time(start_period) - PERIOD / 2
        data.append((change, data_level))
        for bit in range(4):
            amp[bit].append((change, int(amp_code[3 - bit])))

    strobe_points = [(0.0, 0)]
    for period in strobes:
        rise = edge_time(period) + STROBE_DELAY
        strobe_points += [(rise, 1), (rise + 5e-9, 0)]

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    stop = edge_time(stop_period) + PERIOD
    return f"""bobsled-pulse test mode, {name}
.include {header}
.include {netlist}
.include {root}/spice/bobsled_tx.spice
.include {root}/benches/board.spice

vbench  vbench  0  {vdd}
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out  board

vclk    clk_src    0  pulse(0 {vdd} {PERIOD:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
vten    ten_src    0  pwl(0 0 {1.5 * PERIOD:.6g} 0 {1.5 * PERIOD + EDGE:.6g} {vdd})
vdata   data_src   0  pwl({pwl(data, vdd)})
vamp3   amp3_src   0  pwl({pwl(amp[3], vdd)})
vamp2   amp2_src   0  pwl({pwl(amp[2], vdd)})
vamp1   amp1_src   0  pwl({pwl(amp[1], vdd)})
vamp0   amp0_src   0  pwl({pwl(amp[0], vdd)})
vvth    vth_src    0  pwl({pwl(vth_points, 1.0)})
vcmpclk cmpclk_src 0  pwl({pwl(strobe_points, vdd)})

.control
set num_threads=1
set filetype=binary
tran 50p {stop:.6g}
write {name}.raw v(xb.cmp_out) v(xb.xip.vdet) v(xb.vth)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


def simulate(name, text, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    found = FATAL.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise ProcedureError(f"{name}: ngspice failed ({reason}), see {name}.log")
    try:
        return read_raw(os.path.join(folder, f"{name}.raw"))
    except RawFileError as error:
        raise ProcedureError(str(error)) from error


def sample(vectors, name, time):
    return float(np.interp(time, vectors["time"], vectors[name]))


def decisions(vectors, strobes, vdd):
    """Comparator decisions after the given strobes; a level between rails fails."""
    result = []
    for period in strobes:
        level = sample(vectors, "v(xb.cmp_out)", edge_time(period) + READ_DELAY)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ProcedureError(f"CMP_OUT at {level:.3f} V after strobe {period} is undecided")
        result.append(int(level > vdd / 2))
    return result


def first_low(levels, bits):
    """Threshold at which an ascending staircase first reads 0."""
    for level, bit in zip(levels, bits):
        if bit == 0:
            if level == levels[0]:
                raise ProcedureError(f"the staircase reads 0 already at {level * 1e3:.2f} mV")
            return level
    raise ProcedureError(f"the staircase never reads 0 up to {levels[-1] * 1e3:.2f} mV")


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def search(name, code, levels, vdd, folder):
    first = SETTLE + 1
    strobes = list(range(first, first + len(levels)))
    vectors = simulate(name, deck(name, [(1, code)], staircase(levels, first), strobes,
                                  vdd, strobes[-1]), folder)
    return first_low(levels, decisions(vectors, strobes, vdd))


def trip(name, code, start, stop, coarse, vdd, folder):
    levels = list(np.arange(start, stop + coarse / 2, coarse))
    rough = search(f"{name}_coarse", code, levels, vdd, folder)
    fine = list(np.arange(rough - coarse - FINE_STEP, rough + FINE_STEP / 2, FINE_STEP))
    return search(f"{name}_fine", code, fine, vdd, folder)


def run_pass(name, codes, threshold, vdd, folder):
    """One pass at a constant threshold: each code for SETTLE pulses, then a strobe."""
    sequence, strobes = [], []
    period = 1
    for code in codes:
        sequence.append((period, code))
        period += SETTLE
        strobes.append(period)
        period += 1
    vectors = simulate(name, deck(name, sequence, [(0.0, threshold)], strobes, vdd,
                                  strobes[-1]), folder)
    levels = [sample(vectors, "v(xb.xip.vdet)", edge_time(strobe) + STROBE_DELAY - 0.5e-9)
              for strobe in strobes]
    return decisions(vectors, strobes, vdd), levels


def main(argv=None):
    argparse.ArgumentParser(description="tester procedure of the test mode").parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        trip_off = trip("trip_off", "off", *COARSE_OFF[:2], COARSE_OFF[2], vdd, folder)
        trip_m6 = trip("trip_m6", "-6dB", trip_off + COARSE_RISE[0], trip_off + COARSE_RISE[1],
                       COARSE_RISE[2], vdd, folder)

        low_bits, low_levels = run_pass("pass_low", ["off", "-6dB", "0dB"],
                                        trip_off + OFF_MARGIN, vdd, folder)
        high_bits, _ = run_pass("pass_high", ["off", "-6dB", "0dB"],
                                trip_m6 + CODE_MARGIN, vdd, folder)
        dead_bits, _ = run_pass("pass_dead4", ["off", "-6dB", "0dB_dead4"],
                                trip_m6 + CODE_MARGIN, vdd, folder)
    except ProcedureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    bits = [low_bits[0], low_bits[1], high_bits[2]]
    errors = sum(int(bit != expected) for bit, expected in zip(bits, (0, 1, 1)))

    print(f"trip_off_mv = {trip_off * 1e3:.3f}")
    print(f"trip_m6_mv = {trip_m6 * 1e3:.3f}")
    print(f"vdet_off_mv = {low_levels[0] * 1e3:.3f}")
    print(f"vdet_0db_mv = {low_levels[2] * 1e3:.3f}")
    print(f"rise_m6_mv = {(low_levels[1] - low_levels[0]) * 1e3:.3f}")
    print(f"rise_0_mv = {(low_levels[2] - low_levels[1]) * 1e3:.3f}")
    print(f"pass bits {bits[0]}{bits[1]}{bits[2]}, expected 011")
    print(f"decision_errors = {errors}")
    print(f"dead_group_errors = {int(dead_bits[2] != 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
