# ----------------------------------------------------------------------------
# model.py    Parameters and agreement of the real-number model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from bobsled.chain import TAIL_WINDOW_S
from bobsled.rawfile import RawFileError, read_raw
from bobsled.tail import TailError, full_width, steering
from bobsled.tester import ProcedureError, board_with_nets

# ----------------------------------------------------------------------------
# Stimulus and measurement settings
# ----------------------------------------------------------------------------

EDGE          = 50e-12
CLOCK_RISE    = 0.5e-6      # first edge, after the bias has settled
SECOND_EDGE   = 20e-9       # -6 dB edge after the first, one test period
RING_AFTER    = 6e-9        # run and window kept after the edge
LOAD_OHM      = 100.0
CLAMP_OHM     = 1.0         # weak OUTN board setting: OUTN to the bench supply
AC_BAND       = (4e9, 10e9, 1201)
SPAN_20_80    = 0.4097      # 20-80 % of a raised-cosine edge over its full span

PERIOD        = 20e-9       # test mode, 50 MHz
TEST_ON       = 1.5 * PERIOD
OFF_PERIODS   = 10
STEP_PERIODS  = 8
AMPLITUDES    = (0.04, 0.08, 0.12, 0.16)   # ring per side at the detector input, V
OFFSET_INP    = 0.25
OFFSET_STEP   = 0.2e-3
OFFSET_SPAN   = (-3e-3, 38)                # lowest VTH below INP, and steps

# units probed in the one-edge run, one of every group, and their weights
UNITS = {"u0": 1, "u1": 1, "u2": 2, "u4": 4}

PARAMETERS = ("unit_current", "unit_current_half", "pulse_delay", "pulse_width", "pulse_rise", "pulse_fall",
              "p_share", "split_edge",
              "tank_f0", "tank_rp", "tank_qu", "held_f0", "held_rp", "held_qu",
              "load_ohm", "outn_held",
              "det_vdet0", "det_nut", "det_duty", "det_settle", "det_window",
              "cmp_offset", "cmp_noise")


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_params(path, values, source):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"parameters not measured: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {source}\n")
        for name in PARAMETERS:
            handle.write(f"{name:<14s} {values[name]:.9g}\n")


def read_params(path):
    """Parameters of a file of `name value` lines; a missing, garbled or short file fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path} cannot be read ({error.strerror})") from error
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise ModelError(f"{path} line {number} is not a known 'name value'")
        if words[0] in values:
            raise ModelError(f"{path} line {number}: {words[0]} given twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {words[1]} is not a number") from error
        if not math.isfinite(values[words[0]]):
            raise ModelError(f"{path} line {number}: {words[0]} is not finite")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def board_with_ports(root):
    """The bench board with its OUTP and OUTN nets brought out."""
    try:
        return board_with_nets(root, "board_out", ["OUTP", "OUTN"])
    except ProcedureError as error:
        raise ModelError(str(error)) from error


def chain_head(name, vdd, header, netlist, root):
    return f"""bobsled-pulse model parameters, {name}
.include {header}
.include {netlist}
.include {root}/spice/bobsled_tx.spice
{board_with_ports(root)}
vbench  vbench  0  {vdd}
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out outp outn  board_out
"""


def edge_deck(vdd, header, netlist, root):
    probes, saved = [], ["v(outp)", "v(outn)", "v(xb.clk)"]
    for unit in UNITS:
        for device in ("xmcs", "xmpp", "xmpn"):
            saved.append(f"@n.xb.xip.xdriver.x{unit}_{device}.nsg13_lv_nmos[ids]")
            probes.append(f"let {device[2:]}_{unit} = {saved[-1]}")
    kept = " ".join(saved[:3] + [line.split()[1] for line in probes])
    second = CLOCK_RISE + SECOND_EDGE
    fall, change = CLOCK_RISE + SECOND_EDGE / 2, CLOCK_RISE + 0.6 * SECOND_EDGE
    stop = second + RING_AFTER
    return chain_head("one edge", vdd, header, netlist, root) + f"""
* KLU instead of the default sparse solver, same tolerances
.options klu

* a rising CLK edge with DATA high at the 0 dB code, then one at the -6 dB code
vclk    clk_src    0  pwl(0 0 {CLOCK_RISE:.6g} 0 {CLOCK_RISE + EDGE:.6g} {vdd} {fall:.6g} {vdd}
+                     {fall + EDGE:.6g} 0 {second:.6g} 0 {second + EDGE:.6g} {vdd})
vdata   data_src   0  {vdd}
vamp3   amp3_src   0  pwl(0 {vdd} {change:.6g} {vdd} {change + EDGE:.6g} 0)
vamp2   amp2_src   0  {vdd}
vamp1   amp1_src   0  {vdd}
vamp0   amp0_src   0  {vdd}
vten    ten_src    0  0
vvth    vth_src    0  0
vcmpclk cmpclk_src 0  0

.control
set num_threads=1
save {" ".join(saved)}
tran 1n {stop:.6g}
{chr(10).join(probes)}
write edge.raw {kept}
.endc
.end
"""


def tank_deck(vdd, header, netlist, root, held):
    """Impedance of the tank in place, the IP idle; held ties OUTN to the bench supply."""
    if held:
        board = f"rclamp  outn  vbench  {CLAMP_OHM:g}\niac  0  outp  dc 0  ac 1\n"
        probe = "v(outp)"
    else:
        board = "iac  outn  outp  dc 0  ac 1\n"
        probe = "v(outp,outn)"
    start, stop, points = AC_BAND
    return chain_head("tank in place", vdd, header, netlist, root) + f"""
* IP idle, test mode off
vclk    clk_src    0  0
vdata   data_src   0  0
vamp3   amp3_src   0  {vdd}
vamp2   amp2_src   0  {vdd}
vamp1   amp1_src   0  {vdd}
vamp0   amp0_src   0  {vdd}
vten    ten_src    0  0
vvth    vth_src    0  0
vcmpclk cmpclk_src 0  0

* test current into the antenna terminals
{board}
.control
set num_threads=1
ac lin {points} {start:.6g} {stop:.6g}
let zr = real({probe})
let zi = imag({probe})
set wr_singlescale
set wr_vecnames
wrdata {"held" if held else "tank"}.txt zr zi
.endc
.end
"""


def ring_source(f0, q, delay, vdd):
    """Per-side ring stand-in: first peak 1 V, starting `delay` after each CLK edge."""
    tau = 2.0 * q / (2.0 * math.pi * f0)
    t = np.linspace(0.0, 1.0 / f0, 2001)
    norm = float(np.max(np.exp(-t / tau) * np.sin(2 * math.pi * f0 * t)))
    start = PERIOD + delay
    phase = f"(time-{start:.6g} - {PERIOD:.6g}*floor((time-{start:.6g})/{PERIOD:.6g}))"
    return (f"exp(-{phase}/{tau:.6g}) * sin({2 * math.pi * f0:.6g}*{phase})"
            f" * (time > {start:.6g} ? 1 : 0) / {norm:.6g}")


def amplitude_pwl():
    points, level, period = [(0.0, 0.0)], 0.0, OFF_PERIODS + 1
    for amplitude in AMPLITUDES:
        change = (period + 0.5) * PERIOD
        points += [(change, level), (change + 0.1e-9, amplitude)]
        level = amplitude
        period += STEP_PERIODS
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points), period


def offset_pwl():
    lowest, steps = OFFSET_SPAN
    points = [(0.0, OFFSET_INP + lowest)]
    for step in range(steps):
        change = (step + 2) * PERIOD + 18.5e-9
        points += [(change, OFFSET_INP + lowest + step * OFFSET_STEP),
                   (change + 0.5e-9, OFFSET_INP + lowest + (step + 1) * OFFSET_STEP)]
    return " ".join(f"{t:.6g} {v:.7g}" for t, v in points)


def test_path_deck(vdd, header, netlist, f0, q, delay):
    amplitude, periods = amplitude_pwl()
    stop = (periods + 1) * PERIOD
    return f"""bobsled-pulse model parameters, test path
.include {header}
.include {netlist}

* The default sparse solver: with KLU the operating point failed at ss_cold
* under a weak tail bias (singular matrix at an inner node of the
* comparator's filter resistor), where this solver finds it.

* supply through the package
vsupply  vdd_src  0        {vdd}
lvdd     vdd_src  vdd_pkg  0.5n
rvdd     vdd_pkg  vdd      0.2
vground  vss_src  0        0
lvss     vss_src  vss_pkg  0.5n
rvss     vss_pkg  vss      0.2

* 1 pF of pad at each package node: since the window and the comparator
* have their own filter capacitors, the run stopped with a time step too
* small at vdd_pkg without it, at every corner
cpadd    vdd_pkg  0  1p
cpads    vss_pkg  0  1p

* tester clocks and test enable, 50 ohm and 50 ps edges
vclk     clk_src  0  pulse(0 {vdd} {PERIOD:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rclk     clk_src  clk  50
vcmpclk  cmp_src  0  pulse(0 {vdd} {PERIOD + PERIOD / 2:.6g} {EDGE} {EDGE} {PERIOD / 4 - EDGE:.6g} {PERIOD:.6g})
rcmpclk  cmp_src  cmp_clk  50
vten     ten_src  0  pwl(0 0 {TEST_ON:.6g} 0 {TEST_ON + EDGE:.6g} {vdd})
rten     ten_src  test_en  50

* bias from the bench reference; IDL and ITAIL into their load levels
ibias    vdd  ibias  20u
rdl      idl    vss  20k
rtl      itail  vss  20k

* OUTP and OUTN stand-ins: the tank's ring on VDD, stepped in amplitude per side
vamp     amp  0  pwl({amplitude})
bwave    wave  0  v = v(amp) * {ring_source(f0, q, delay, vdd)}
bring    ring   0  v = v(vdd) + v(wave)
bringn   ringn  0  v = v(vdd) - v(wave)
rring    ring   outp  5
rringn   ringn  outn  5

* tester threshold, 50 ohm and 22 pF at the pin
vvth     vth_src  0  {OFFSET_INP}
rvth     vth_src  vth  50
cvth     vth      0    22p

* blocks under test
xbias    ibias test_en idl iwin itail idet vdd vss  bias
xwin     clk test_en iwin win vdd vss  window
xdet     outp outn win test_en idet vdet vdd vss  detector
xcmp     vdet vth cmp_clk test_en cmp_out vdd vss  comparator
cout     cmp_out  vss  10f

* second comparator: fixed INP, VTH stepped up once a period for its trip
vinp     inp_src  0  {OFFSET_INP}
rinp     inp_src  inp  50
cinp     inp      0    22p
vstair   stair_src  0  pwl({offset_pwl()})
rstair   stair_src  stair  50
cstair   stair      0      22p
xcmpo    inp stair cmp_clk test_en cmpo_out vdd vss  comparator
couto    cmpo_out  vss  10f

.control
set num_threads=1
save v(clk) v(win) v(vdet) v(vss) v(cmp_clk) v(cmpo_out) v(stair) v(inp) v(vdd)
tran 20p {stop:.6g}
write testpath.raw v(clk) v(win) v(vdet) v(vss) v(cmp_clk) v(cmpo_out) v(stair) v(inp) v(vdd)
.endc
.end
""", periods


def noise_deck(vdd, header, netlist):
    return f"""bobsled-pulse model parameters, comparator noise
.include {header}
.include {netlist}

* comparator tracking (CMP_CLK low, TEST_EN high), inputs at the hold level
vdd      vdd   0  {vdd}
vss      vss   0  0
vinp     inp   0  dc {OFFSET_INP} ac 1
vinn     inn   0  dc {OFFSET_INP}
vclk     clk   0  0
vten     ten   0  {vdd}
xcmp     inp inn clk ten out vdd vss  comparator
cout     out   vss  10f

.control
set num_threads=1
noise v(xcmp.gp, xcmp.gn) vinp dec 20 1k 100g
setplot noise2
let sampled = onoise_total
echo "sampled_noise = $&sampled"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                   r"|no such vector|unknown (model|subckt)|can't find|not found", re.I | re.M)


def simulate(name, text, folder, raw=True):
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
        raise ModelError(f"{name}: ngspice failed ({reason}), see {name}.log")
    if not raw:
        return log
    try:
        return read_raw(os.path.join(folder, f"{name}.raw"))
    except RawFileError as error:
        raise ModelError(str(error)) from error


def vector(vectors, name):
    """A saved vector; ngspice writes a current kept by `let` as i(name)."""
    for key, value in vectors.items():
        if key.lower() in (name.lower(), f"i({name.lower()})"):
            return np.asarray(value)
    raise ModelError(f"the run saved no vector {name}")


def crossing(time, value, level, start, rising=True):
    """First time after `start` at which `value` crosses `level`."""
    select = np.nonzero(time >= start)[0]
    for i in select[:-1]:
        a, b = value[i], value[i + 1]
        if (a < level <= b) if rising else (a > level >= b):
            return time[i] + (level - a) / (b - a) * (time[i + 1] - time[i])
    raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def edge_figures(vectors, vdd):
    """Pulse parameters and the transistor peak from the one-edge run."""
    time = np.real(vector(vectors, "time"))
    clock = crossing(time, np.real(vector(vectors, "v(xb.clk)")), vdd / 2, CLOCK_RISE - 1e-9)
    start, stop = clock, clock + TAIL_WINDOW_S

    source = sum(weight * np.real(vector(vectors, f"cs_{unit}")) for unit, weight in UNITS.items())
    outp = sum(weight * np.real(vector(vectors, f"pp_{unit}")) for unit, weight in UNITS.items())
    outn = sum(weight * np.real(vector(vectors, f"pn_{unit}")) for unit, weight in UNITS.items())

    # The pulse is measured on the pair's current, the current that the tank
    # sees. The source's current is longer and lower: after STOP opens it
    # goes on discharging its own drain node, a charge that never reaches
    # the pair.
    pair = outp + outn
    try:
        peak, width = full_width(time, pair, start, stop)
        share, _ = steering(time, source, outp, outn, start, stop)
    except TailError as error:
        raise ModelError(f"one-edge run: {error}") from error

    grid = np.arange(start, stop, 0.1e-12)
    current = np.interp(grid, time, pair) / peak
    top = int(np.argmax(current))
    rise = [crossing(grid[:top + 1], current[:top + 1], level, start) for level in (0.2, 0.5, 0.8)]
    fall = [crossing(grid[top:], current[top:], level, grid[top], rising=False)
            for level in (0.8, 0.2)]

    # OUTP fraction of the pair current while the pair carries over a fifth of its peak
    pair_p = np.interp(grid, time, outp)
    inside = current > 0.2
    fraction = np.where(inside, pair_p / np.where(inside, current * peak, 1.0), np.nan)
    first = int(np.argmax(inside))
    try:
        split_80 = crossing(grid[first:], np.nan_to_num(fraction[first:], nan=1.0), 0.8, grid[first], False)
        split_20 = crossing(grid[first:], np.nan_to_num(fraction[first:], nan=1.0), 0.2, split_80, False)
    except ModelError as error:
        raise ModelError(f"one-edge run: the OUTP share never hands over ({error})") from error

    differential = np.real(vector(vectors, "v(outp)")) - np.real(vector(vectors, "v(outn)"))

    def ring_after(edge):
        base = float(np.interp(edge - 0.1e-9, time, differential))
        ring = (time >= edge) & (time <= edge + RING_AFTER - 0.5e-9)
        return differential[ring] - base

    swing = ring_after(clock)
    peak_0 = float(np.max(np.abs(swing)))

    # second edge, -6 dB code: the group of four is off
    second = crossing(time, np.real(vector(vectors, "v(xb.clk)")), vdd / 2, CLOCK_RISE + SECOND_EDGE - 1e-9)
    peak_m6 = float(np.max(np.abs(ring_after(second))))

    # The -6 dB ring 20 ns after a 0 dB pulse is more than half the 0 dB
    # ring, so the four-unit current is the one that gives the -6 dB ring
    # at the same agreement as the 0 dB ring; the model's tank is linear.
    unit = peak / sum(UNITS.values())
    return {
        "unit_current": unit,
        "unit_current_half": unit * 2.0 * peak_m6 / peak_0,
        "pulse_delay": rise[1] - clock,
        "pulse_width": width,
        "pulse_rise": rise[2] - rise[0],
        "pulse_fall": fall[1] - fall[0],
        "p_share": share,
        "split_edge": split_20 - split_80,
    }, peak_0, float(np.max(swing) - np.min(swing)), peak_m6


def read_impedance(path):
    """Frequency and complex impedance from an ngspice wrdata table."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path} cannot be read as an impedance table ({error})") from error
    if table.shape[1] != 3 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path} is not a table of frequency, real and imaginary parts")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def tank_figures(frequency, impedance, series):
    """Resonance, parallel loss and unloaded Q of the tank with the antenna taken out."""
    admittance = 1.0 / impedance - 1.0 / (LOAD_OHM + series)
    susceptance = np.imag(admittance)
    crossings = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if crossings.size != 1:
        raise ModelError(f"tank: {crossings.size} resonances between "
                         f"{frequency[0] / 1e9:.1f} and {frequency[-1] / 1e9:.1f} GHz")
    i = int(crossings[0])
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    f0 = frequency[i] + share * (frequency[i + 1] - frequency[i])
    conductance = float(np.interp(f0, frequency, np.real(admittance)))
    slope = (susceptance[i + 1] - susceptance[i]) / (2 * math.pi * (frequency[i + 1] - frequency[i]))
    if conductance <= 0:
        raise ModelError("tank: no loss left at resonance once the antenna is taken out")
    return f0, 1.0 / conductance, 2 * math.pi * f0 * slope / (2.0 * conductance)


def test_path_figures(vectors, periods):
    """Detector levels against ring amplitude, the window, and the comparator's trip."""
    time = np.real(vector(vectors, "time"))
    vdet = np.real(vector(vectors, "v(vdet)")) - np.real(vector(vectors, "v(vss)"))
    vdd = float(np.real(vector(vectors, "v(vdd)"))[-1])

    def level(period):
        return float(np.interp((period + 1) * PERIOD - 0.5e-9, time, vdet))

    # windows open at every CLK edge from the second; level(n) follows edge n
    off = level(OFF_PERIODS + 1)
    rises, settles, first = [], [], OFF_PERIODS + 2
    before = off
    for amplitude in AMPLITUDES:
        last = first + STEP_PERIODS - 1
        settled = level(last)
        rises.append(settled - off)
        if abs(settled - before) > 0.5e-3:
            settles.append((level(first) - before) / (settled - before))
        before = settled
        first += STEP_PERIODS
    if not settles:
        raise ModelError("test path: the hold node does not move with the ring")

    clk = np.real(vector(vectors, "v(clk)"))
    win = np.real(vector(vectors, "v(win)"))
    edge = (OFF_PERIODS + 1) * PERIOD - 1e-9
    opened = crossing(time, win, vdd / 2, edge)
    closed = crossing(time, win, vdd / 2, opened, rising=False)

    out = np.real(vector(vectors, "v(cmpo_out)"))
    stair = np.real(vector(vectors, "v(stair)"))
    inp = np.real(vector(vectors, "v(inp)"))
    bits, levels = [], []
    lowest, steps = OFFSET_SPAN
    for step in range(steps):
        read = (step + 2) * PERIOD + 18e-9
        value = float(np.interp(read, time, out))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise ModelError(f"comparator: CMP_OUT at {value:.3f} V in period {step + 2} is undecided")
        bits.append(int(value > vdd / 2))
        levels.append(float(np.interp(read - 8e-9, time, stair)))
    # Near the trip a decision can go either way; the trip is taken in the
    # middle of that stretch, which must stay within four steps.
    zeros = [k for k, bit in enumerate(bits) if bit == 0]
    ones = [k for k, bit in enumerate(bits) if bit == 1]
    if not zeros or not ones or zeros[0] == 0 or ones[-1] == len(bits) - 1 \
            or ones[-1] - zeros[0] > 3:
        raise ModelError(f"comparator: no single trip in the staircase (decisions {bits})")
    trip = (levels[zeros[0] - 1] + levels[ones[-1] + 1]) / 2
    offset = float(np.interp(read, time, inp)) - trip
    return off, np.array(rises), float(np.median(settles)), closed - opened, offset


def held_rise(amplitude, nut, duty):
    """Held rise of the follower pair with the same ring on both inputs."""
    return nut * np.log1p(duty * (np.i0(amplitude / nut) - 1.0))


def fit_detector(amplitudes, rises):
    """Least-squares nUT and duty of the held-rise curve, on a grid then refined."""
    amplitudes, rises = np.asarray(amplitudes), np.asarray(rises)
    if np.any(rises <= 0):
        raise ModelError(f"detector: a held rise is not positive ({rises * 1e3} mV)")
    best = None
    nuts = np.linspace(0.015, 0.12, 211)
    duties = np.geomspace(1e-3, 1.0, 301)
    for _ in range(3):
        for nut in nuts:
            errors = [np.sum((held_rise(amplitudes, nut, d) - rises) ** 2) for d in duties]
            k = int(np.argmin(errors))
            if best is None or errors[k] < best[0]:
                best = (errors[k], nut, duties[k])
        _, nut, duty = best
        nuts = np.linspace(nut * 0.97, nut * 1.03, 61)
        duties = np.linspace(duty * 0.95, min(duty * 1.05, 1.0), 61)
    error, nut, duty = best
    worst = float(np.max(np.abs(held_rise(amplitudes, nut, duty) - rises)))
    return nut, duty, worst


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(root, folder, params, bench="edge_bench", extra=()):
    """Compile the model with its bench, run it on a parameter file, return its printed figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on the PATH")
    binary = os.path.join(folder, f"{bench}.vvp")
    sources = [os.path.join(root, "model", "bobsled_tx.sv"), os.path.join(root, "model", f"{bench}.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", bench] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, f"+params={params}", *extra],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{bench}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(error|FATAL)", result.stdout + result.stderr, re.M):
        raise ModelError(f"vvp failed (exit {result.returncode}), see {bench}.log")
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.eE+-]+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(folder, vdd, header, netlist, root):
    values = {"load_ohm": LOAD_OHM, "outn_held": 0.0}

    edge = simulate("edge", edge_deck(vdd, header, netlist, root), folder)
    pulse, peak, swing, peak_m6 = edge_figures(edge, vdd)
    values.update(pulse)

    simulate("tank", tank_deck(vdd, header, netlist, root, held=False), folder, raw=False)
    values["tank_f0"], values["tank_rp"], values["tank_qu"] = tank_figures(
        *read_impedance(os.path.join(folder, "tank.txt")), 0.0)
    simulate("held", tank_deck(vdd, header, netlist, root, held=True), folder, raw=False)
    values["held_f0"], values["held_rp"], values["held_qu"] = tank_figures(
        *read_impedance(os.path.join(folder, "held.txt")), CLAMP_OHM)

    loaded_r = values["tank_rp"] * LOAD_OHM / (values["tank_rp"] + LOAD_OHM)
    loaded_q = values["tank_qu"] * loaded_r / values["tank_rp"]
    text, periods = test_path_deck(vdd, header, netlist, values["tank_f0"], loaded_q,
                                   values["pulse_delay"] + values["pulse_width"] / 2)
    path = simulate("testpath", text, folder)
    off, rises, settle, window, offset = test_path_figures(path, periods)
    nut, duty, fit_error = fit_detector(AMPLITUDES, rises)
    values.update(det_vdet0=off, det_nut=nut, det_duty=duty, det_settle=settle,
                  det_window=window, cmp_offset=offset)

    log = simulate("noise", noise_deck(vdd, header, netlist), folder, raw=False)
    found = re.search(r"^sampled_noise = ([0-9.eE+-]+)$", log, re.M)
    if found is None:
        raise ModelError("noise: no integrated noise printed, see noise.log")
    values["cmp_noise"] = float(found.group(1))
    return values, peak, swing, peak_m6, rises, fit_error, loaded_q


def main(argv=None):
    argparse.ArgumentParser(description="parameters and agreement of the real-number model").parse_args(argv)
    from bobsled.procedure import ProcedureError, figures as procedure_figures
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1

    root = os.getcwd()
    try:
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ModelError(f"{path} is missing")
        values, peak, swing, peak_m6, rises, fit_error, loaded_q = measure(folder, vdd, header, netlist, root)
        params = os.path.join(folder, "model.params")
        write_params(params, values, f"model bench, corner {corner}, chain with the extracted driver")
        model = run_model(root, folder, params)
        if any(model.get(name, 0) <= 0 for name in ("peak_uv", "vpp_uv", "peak_m6_uv")):
            raise ModelError("the model bench printed no pulse peak")

        # tester procedure, slow threshold source, on the parameters just written
        procedure, _ = procedure_figures(params, os.path.join(folder, "procedure"), root)
    except (ModelError, ProcedureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"peak_err_db = {abs(20 * math.log10(model['peak_uv'] * 1e-6 / peak)):.3f}")
    print(f"vpp_mv = {model['vpp_uv'] * 1e-3:.2f}")
    print(f"peak_model_mv = {model['peak_uv'] * 1e-3:.2f}")
    print(f"peak_chain_mv = {peak * 1e3:.2f}")
    print(f"vpp_chain_mv = {swing * 1e3:.2f}")
    print(f"peak_m6_model_mv = {model['peak_m6_uv'] * 1e-3:.2f}")
    print(f"peak_m6_chain_mv = {peak_m6 * 1e3:.2f}")
    print(f"step_chain_db = {20 * math.log10(peak / peak_m6):.3f}")
    print(f"unit_current_ma = {values['unit_current'] * 1e3:.3f}")
    print(f"unit_current_half_ma = {values['unit_current_half'] * 1e3:.3f}")
    print(f"pulse_width_ps = {values['pulse_width'] * 1e12:.2f}")
    print(f"p_share = {values['p_share']:.4f}")
    print(f"tank_f0_ghz = {values['tank_f0'] * 1e-9:.4f}")
    print(f"tank_q = {loaded_q:.3f}")
    print(f"det_fit_err_mv = {fit_error * 1e3:.3f}")
    print(f"cmp_offset_mv = {values['cmp_offset'] * 1e3:.3f}")
    print(f"cmp_noise_uv = {values['cmp_noise'] * 1e6:.1f}")
    print(f"procedure_errors = {procedure['procedure_errors']}")
    print(f"procedure_passes = {procedure['procedure_passes']}")
    print(f"procedure_trip_err_uv = {procedure['procedure_trip_err_uv']:.1f}")
    print(f"ngspice and model CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
