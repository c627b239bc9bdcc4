# ----------------------------------------------------------------------------
# tester.py    Production test procedure of the detector and comparator
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

from bobsled.rawfile import RawFileError, read_raw

# ----------------------------------------------------------------------------
# Test timing and thresholds
# ----------------------------------------------------------------------------

PERIOD        = 20e-9       # 50 MHz pulse rate
EDGE          = 50e-12
STROBE_DELAY  = 10e-9       # the sequencer raises CMP_CLK at the CLK fall
READ_DELAY    = 18e-9       # CMP_OUT is read just before the next CLK edge
UPDATE        = (18.3e-9, 19.3e-9)   # VTH moves right after the read
ENTRY_SETTLE  = 6           # pulses after TEST_EN before the first strobe
CODE_SETTLE   = 5           # pulses after a code change before its strobe
RESOLUTION    = 0.1e-3
OFF_MARGIN    = 2.5e-3      # pulses-off and -6 dB thresholds above the trip
CODE_MARGIN   = 2.5e-3      # 0 dB threshold above the -6 dB trip
OFF_SEARCH    = (0.1, 11)   # lowest threshold, and bits of RESOLUTION
M6_SEARCH     = (-3.2e-3, 10)   # lowest threshold below the pulses-off trip, and bits
SERVO_C       = 1e-12
VTH_TOLERANCE = 20e-6
CLAMP         = 1.0         # weak OUTN case: OUTN pin to the bench supply
GUARD         = (11.5e-9, 15.5e-9)  # latch regeneration after a strobe period's CLK edge, every corner
GUARD_STEP    = 100e-12     # breakpoint spacing through GUARD
XTRTOL        = 7

# code: (sequencer hold step, OUTN clamped). A die whose group of four never
# switches shows the -6 dB code at the 0 dB step, so that pass holds the
# -6 dB step, the same DATA and AMP on the pins. The sequencer's top code
# stays 1111.
CODES = {"off": (0, 0), "-6dB": (1, 0), "0dB": (2, 0), "0dB_dead4": (1, 0), "0dB_weak": (2, 1)}

SEQUENCER = "rtl/test_sequencer.sv"
PASS_READ = 5e-9            # the sequencer's pass bit is read 5 ns after the next CLK edge

OUT    = "v(cmp_out)"
VDET   = "v(xb.xip.vdet)"
VTH    = "v(xb.vth)"
STROBE = "v(cmpclk_src)"
PASS   = "v(seq_pass)"
VALID  = "v(seq_valid)"


class ProcedureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------------

class Search:
    """Successive approximation of the lowest threshold that reads 0."""

    def __init__(self, lowest, bits, resolution=RESOLUTION):
        self.lowest = lowest
        self.bits = bits
        self.resolution = resolution
        self.low, self.high = 0, 2 ** bits

    def done(self):
        return self.high - self.low <= 1

    def level(self):
        return self.lowest + (self.low + self.high) // 2 * self.resolution

    def record(self, bit):
        middle = (self.low + self.high) // 2
        if bit:
            self.low = middle
        else:
            self.high = middle

    def trip(self):
        if not self.done():
            raise ProcedureError("the search stopped before its last step")
        if self.high == 2 ** self.bits:
            top = self.lowest + self.high * self.resolution
            raise ProcedureError(f"the search never reads 0 up to {top * 1e3:.2f} mV")
        if self.high == 1:
            raise ProcedureError(f"the search reads 0 already at {(self.lowest + self.resolution) * 1e3:.2f} mV")
        return self.lowest + self.high * self.resolution


# ----------------------------------------------------------------------------
# Sequence of codes, strobes and threshold moves
# ----------------------------------------------------------------------------

def edge_time(period):
    return PERIOD * (period + 1)


def plan():
    """Code changes, strobes and threshold moves of the procedure, by CLK period.

    Period 0 is mission mode. VTH is constant during each pass. A pass keeps
    only the strobe of its matching code: pass_low reads pulses-off and -6 dB
    at the pulses-off trip plus 2.5 mV, pass_dead4, pass_weak and pass_high
    read the 0 dB step at the -6 dB trip plus 2.5 mV. A die whose group of
    four never switches shows the code 0111 at the 0 dB step, so pass_dead4
    strobes that code; pass_weak strobes the 0 dB code with OUTN held at the
    supply. A move is (period, "step", size), a step up after a 1 and down
    after a 0, or (period, "set", change), made after that period's read.
    """
    codes, strobes, moves = [(1, "off")], [], []

    def search(name, code, bits, period):
        for bit in range(bits):
            strobes.append((period + bit, name, code))
            if bit < bits - 1:
                moves.append((period + bit, "step", 2 ** (bits - 2 - bit) * RESOLUTION))
        last = period + bits - 1
        # the trip is the last level after a 0, one step above it after a 1
        moves.append((last, "step", RESOLUTION / 2))
        return last, RESOLUTION / 2

    period = 1 + ENTRY_SETTLE
    last, half = search("trip_off", "off", OFF_SEARCH[1], period)
    moves.append((last, "set", half + OFF_MARGIN))
    period = last + 1

    strobes.append((period, "pass_low", "off"))
    period += 1
    codes.append((period, "-6dB"))
    period += CODE_SETTLE
    strobes.append((period, "pass_low", "-6dB"))
    moves.append((period, "set", M6_SEARCH[0] - OFF_MARGIN + 2 ** (M6_SEARCH[1] - 1) * RESOLUTION))
    period += 1

    last, half = search("trip_m6", "-6dB", M6_SEARCH[1], period)
    moves.append((last, "set", half + CODE_MARGIN))
    period = last + 1

    codes.append((period, "0dB_dead4"))
    strobes.append((period, "pass_dead4", "0dB_dead4"))
    period += 1

    for name, code in (("pass_weak", "0dB_weak"), ("pass_high", "0dB")):
        codes.append((period, code))
        period += CODE_SETTLE
        strobes.append((period, name, code))
        period += 1
    return codes, strobes, moves


def expected(strobe):
    """Bit that a working die gives, or None where the strobe belongs to a search."""
    _, name, code = strobe
    table = {("pass_low", "off"): 0, ("pass_low", "-6dB"): 1, ("pass_high", "0dB"): 1,
             ("pass_dead4", "0dB_dead4"): 0, ("pass_weak", "0dB_weak"): 0}
    return table.get((name, code))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(points, vdd):
    """PWL text of (time, level) steps, each step taking one source edge."""
    text = [f"0 {points[0][1] * vdd:.6g}"]
    for time, level in points[1:]:
        previous = float(text[-1].split()[1])
        text.append(f"{time:.6g} {previous:.6g}")
        text.append(f"{time + EDGE:.6g} {level * vdd:.6g}")
    return " ".join(text)


def servo_sources(moves, start):
    """PWL texts of the servo current and of the base level of VTH.

    The servo integrates a current pulse on SERVO_C; the pulse has EDGE ramps,
    so its area is its height times the window less one EDGE.
    """
    current, base, level = ["0 0"], [f"0 {start:.9g}"], start
    area = UPDATE[1] - UPDATE[0] - EDGE
    for period, kind, value in sorted(moves, key=lambda move: (move[0], move[1])):
        begin, end = edge_time(period) + UPDATE[0], edge_time(period) + UPDATE[1]
        if kind == "step":
            height = value * SERVO_C / area
            current.append(f"{begin:.9g} 0 {begin + EDGE:.9g} {height:.9g} "
                           f"{end - EDGE:.9g} {height:.9g} {end:.9g} 0")
        else:
            base.append(f"{begin:.9g} {level:.9g} {end:.9g} {level + value:.9g}")
            level += value
    return " ".join(current), " ".join(base)


def guard_points(strobes):
    """PWL text of the step guard: a breakpoint every GUARD_STEP through the
    latch's regeneration in every period from the first strobe to the last.

    Entering the regeneration with the step of the common-mode rise before it
    stopped the run with a time step too small; a breakpoint cuts the step
    that follows it to a tenth of the spacing. The sequencer strobes in
    periods that the procedure does not read (it strobes every period while
    its hold step stays, as from the weak OUTN pass to the 0 dB pass), so
    the guard spans them too.
    """
    periods = [strobe[0] for strobe in strobes]
    points, level = ["0 0"], 0
    for period in range(min(periods), max(periods) + 1):
        begin, end = edge_time(period) + GUARD[0], edge_time(period) + GUARD[1]
        count = int(round((end - begin) / GUARD_STEP))
        for index in range(count + 1):
            level = 1 - level
            points.append(f"{begin + index * GUARD_STEP:.9g} {level * 1e-3:g}")
    return " ".join(points)


def board_with_nets(root, name, nets):
    """The bench board as subcircuit `name`, with the IP's `nets` brought out as ports."""
    path = os.path.join(root, "benches", "board.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ProcedureError(f"{path} is missing") from error
    header = re.search(r"^\.subckt board (.*(?:\n\+.*)*)", text, re.M | re.I)
    if header is None or not all(re.search(rf"^\s*xip\b.*(?:\n\+.*)*\b{net}\b", text, re.M | re.I)
                                 for net in nets):
        raise ProcedureError(f"{path} has no board subcircuit with the IP's {' and '.join(nets)}")
    start, end = header.span()
    return text[:start] + f".subckt {name} " + header.group(1) + " " + " ".join(nets) + text[end:]


def board_with_outn(root):
    """The bench board with its OUTN net brought out, for the weak OUTN case."""
    return board_with_nets(root, "board_outn", ["OUTN"])


def controls(codes):
    """Sequencer inputs by time, each set half a period before the CLK edge
    at which the sequencer takes it.

    The sequencer changes its code at the next CLK fall and strobes after
    CODE_SETTLE pulses of the new code, and every period after that while
    the hold step stays. Hold rises so that the entry wait matches.
    """
    hold = [(0.0, 0), (edge_time(1 + ENTRY_SETTLE - CODE_SETTLE) - PERIOD / 2, 1)]
    steps = {bit: [(0.0, 0)] for bit in range(2)}
    clamp = [(0.0, 0)]
    for period, code in codes:
        step, clamped = CODES[code]
        change = edge_time(period) - PERIOD / 2
        clamp.append((change, clamped))
        for bit in range(2):
            steps[bit].append((change, (step >> bit) & 1))
    return hold, steps, clamp


def deck(name, vdd, header, netlist, root):
    """Whole chain entering test mode after one CLK period, the test sequencer
    running in Icarus through d_cosim, and the tester's servo on VTH."""
    codes, strobes, moves = plan()
    hold, steps, clamp = controls(codes)
    current, base = servo_sources(moves, OFF_SEARCH[0] + 2 ** (OFF_SEARCH[1] - 1) * RESOLUTION)
    stop = edge_time(strobes[-1][0] + 1) + PASS_READ + 1e-9
    return f"""bobsled-pulse test mode, {name}
.include {header}

* KLU, which the step guard below lets through the comparator's regeneration
.options klu
.include {netlist}
.include {root}/spice/bobsled_tx.spice
{board_with_outn(root)}
vbench  vbench  0  {vdd}
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out outn  board_outn

* tester clock, test enable and sequencer controls; the reset falls after
* time 0 so that the sequencer's asynchronous reset sees an edge
vclk    clk_src    0  pulse(0 {vdd} {PERIOD:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
vten    ten_src    0  pwl(0 0 {1.5 * PERIOD:.6g} 0 {1.5 * PERIOD + EDGE:.6g} {vdd})
vrst    rst_src    0  pwl(0 {vdd} 2n {vdd} {2e-9 + EDGE:.6g} 0 {PERIOD / 2:.6g} 0 {PERIOD / 2 + EDGE:.6g} {vdd})
vstart  start_src  0  0
vhold   hold_src   0  pwl({pwl(hold, vdd)})
vstep1  step1_src  0  pwl({pwl(steps[1], vdd)})
vstep0  step0_src  0  pwl({pwl(steps[0], vdd)})
vtop3   top3_src   0  {vdd}
vtop2   top2_src   0  {vdd}
vtop1   top1_src   0  {vdd}
vtop0   top0_src   0  {vdd}

* test sequencer: the compiled RTL in Icarus, bridged with real edges; its
* DATA, AMP and CMP_CLK reach the pins through the board's 50 ohm. The input
* bridges switch at VDD/2 alone, because a level between two thresholds
* reads X, and a clock passing X makes two edges in the RTL.
aseqin  [clk_src rst_src start_src hold_src step1_src step0_src top3_src top2_src top1_src top0_src cmp_out]
+       [d_clk d_rst d_start d_hold d_step1 d_step0 d_top3 d_top2 d_top1 d_top0 d_cmp]  to_logic
aseq    [d_clk d_rst d_start d_hold d_step1 d_step0 d_top3 d_top2 d_top1 d_top0 d_cmp]
+       [d_data d_amp3 d_amp2 d_amp1 d_amp0 d_cmpclk d_pass d_valid]  sequencer
aseqout [d_data d_amp3 d_amp2 d_amp1 d_amp0 d_cmpclk d_pass d_valid]
+       [data_src amp3_src amp2_src amp1_src amp0_src cmpclk_src seq_pass seq_valid]  to_pins
.model  to_logic   adc_bridge  in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12
.model  sequencer  d_cosim     simulation="ivlng" sim_args=["test_sequencer.vvp"]
.model  to_pins    dac_bridge  out_low=0 out_high={vdd} t_rise={EDGE} t_fall={EDGE}
cseqin  cmp_out  0  5f

* weak OUTN case: the OUTN pin held at the bench supply
vclamp  clamp  0  pwl({pwl(clamp, 1.0)})
sclamp  outn  vbench  clamp  0  clamp_switch
.model clamp_switch sw vt=0.5 vh=0.1 ron={CLAMP:g} roff=1e12

* tester threshold: a base level plus a servo that steps up after a 1 and down after a 0
vbase   base       0  pwl({base})
vservo  servo_amp  0  pwl({current})
bservo  0  servo   i = v(servo_amp) * (v(cmp_out) > {vdd / 2:.6g} ? 1 : -1)
cservo  servo  0   {SERVO_C:.3g}
rservo  servo  0   1e12
bvth    vth_src 0  v = v(base) + v(servo)

* step guard: breakpoints through the comparator's regeneration at each strobe
vguard  guard      0  pwl({guard_points(strobes)})

.control
set num_threads=1
* ngspice cuts trtol to 1 when XSPICE devices are present, which doubled
* the CPU; trtol 7 (the analog default) moved VDET by 0.02 mV at most over
* the first nine periods at tt
set xtrtol={XTRTOL}
save {OUT} {VDET} {VTH} {STROBE} {PASS} {VALID}
tran 100p {stop:.6g} 0 1n
rusage totaltime tranpoints traniter trantime
write {name}.raw {OUT} {VDET} {VTH} {STROBE} {PASS} {VALID}
.endc
.end
""", strobes, stop


def compile_sequencer(root, folder):
    """The sequencer's RTL compiled for Icarus, beside the deck that runs it."""
    source = os.path.join(root, SEQUENCER)
    if not os.path.isfile(source):
        raise ProcedureError(f"{source} is missing")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", "test_sequencer.vvp", source],
                                cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ProcedureError(f"iverilog cannot run ({error.strerror})") from error
    if result.returncode != 0:
        raise ProcedureError(f"iverilog failed on {SEQUENCER}: {result.stderr.strip()}")


# ----------------------------------------------------------------------------
# Simulation and decisions
# ----------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                   r"|no such vector|unknown (model|subckt)", re.I | re.M)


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


def decide(level, vdd, what):
    """Comparator decision from CMP_OUT; a level between rails fails."""
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ProcedureError(f"CMP_OUT at {level:.3f} V after strobe {what} is undecided")
    return int(level > vdd / 2)


def sample(vectors, name, time):
    return float(np.interp(time, np.real(vectors["time"]), np.real(vectors[name])))


def decisions(vectors, strobes, vdd):
    """Decisions as the sequencer reports them, one for each strobe period.

    The sequencer must have strobed in that period, flagged its pass bit
    valid after the next CLK edge, and reported what CMP_OUT held.
    """
    bits = []
    for period in strobes:
        if decide(sample(vectors, STROBE, edge_time(period) + STROBE_DELAY + 2e-9), vdd, f"{period} (CMP_CLK)") != 1:
            raise ProcedureError(f"the sequencer gave no strobe in period {period}")
        read = edge_time(period + 1) + PASS_READ
        if decide(sample(vectors, VALID, read), vdd, f"{period} (pass valid)") != 1:
            raise ProcedureError(f"the sequencer's pass bit of period {period} is not valid")
        bit = decide(sample(vectors, PASS, read), vdd, f"{period} (pass bit)")
        if bit != decide(sample(vectors, OUT, edge_time(period) + READ_DELAY), vdd, period):
            raise ProcedureError(f"the sequencer's pass bit of period {period} differs from CMP_OUT")
        bits.append(bit)
    return bits


def analyse(vectors, strobes, vdd):
    """Replay the searches from the recorded decisions and check every threshold.

    The servo must have put VTH where the procedure asks before each strobe;
    a threshold off by more than VTH_TOLERANCE fails the run.
    """
    bits = decisions(vectors, [period for period, _, _ in strobes], vdd)
    searches = {"trip_off": Search(*OFF_SEARCH), "trip_m6": None}
    trips = {}
    for (period, name, _), bit in zip(strobes, bits):
        if name == "trip_m6" and searches["trip_m6"] is None:
            searches["trip_m6"] = Search(trips["trip_off"] + M6_SEARCH[0], M6_SEARCH[1])
        if name in searches:
            wanted = searches[name].level()
        elif name == "pass_low":
            wanted = trips["trip_off"] + OFF_MARGIN
        else:
            wanted = trips["trip_m6"] + CODE_MARGIN

        seen = sample(vectors, VTH, edge_time(period) + STROBE_DELAY - 0.2e-9)
        if abs(seen - wanted) > VTH_TOLERANCE:
            raise ProcedureError(f"VTH at strobe {period} ({name}) is {seen * 1e3:.3f} mV, "
                                 f"the procedure asks {wanted * 1e3:.3f} mV")

        if name in searches:
            searches[name].record(bit)
            if searches[name].done():
                trips[name] = searches[name].trip()

    levels = {(name, code): sample(vectors, VDET, edge_time(period) + STROBE_DELAY - 0.5e-9)
              for period, name, code in strobes if name.startswith("pass")}

    # the -6 dB code stays on through its search, which shows how far VDET
    # still moves after the 5 pulses before its pass strobe
    last = max(period for period, name, _ in strobes if name == "trip_m6")
    levels[("trip_m6", "-6dB")] = sample(vectors, VDET, edge_time(last) + STROBE_DELAY - 0.5e-9)
    return trips, bits, levels


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def procedure(folder, vdd, header, netlist, root):
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise ProcedureError(f"{path} is missing")
    compile_sequencer(root, folder)
    text, strobes, stop = deck("testmode", vdd, header, netlist, root)
    vectors = simulate("testmode", text, folder)
    if vectors["time"][-1] < stop - EDGE:
        raise ProcedureError(f"the run ends at {vectors['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    trips, bits, levels = analyse(vectors, strobes, vdd)
    return trips, strobes, bits, levels


def main(argv=None):
    argparse.ArgumentParser(description="tester procedure of the test mode").parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1

    try:
        trips, strobes, bits, levels = procedure(folder, vdd, header, netlist, os.getcwd())
    except ProcedureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    errors = {"pass": 0, "dead": 0, "weak": 0}
    kinds = {"pass_dead4": "dead", "pass_weak": "weak"}
    for strobe, bit in zip(strobes, bits):
        want = expected(strobe)
        if want is not None and bit != want:
            errors[kinds.get(strobe[1], "pass")] += 1

    off, m6 = levels[("pass_low", "off")], levels[("pass_low", "-6dB")]
    full, weak = levels[("pass_high", "0dB")], levels[("pass_weak", "0dB_weak")]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trip_off_mv = {trips['trip_off'] * 1e3:.3f}")
    print(f"trip_m6_mv = {trips['trip_m6'] * 1e3:.3f}")
    print(f"vdet_off_mv = {off * 1e3:.3f}")
    print(f"vdet_0db_mv = {full * 1e3:.3f}")
    print(f"vdet_weak_mv = {weak * 1e3:.3f}")
    print(f"rise_m6_mv = {(m6 - off) * 1e3:.3f}")
    print(f"rise_0_mv = {(full - m6) * 1e3:.3f}")
    print(f"settle_m6_mv = {abs(levels[('trip_m6', '-6dB')] - m6) * 1e3:.3f}")
    print(f"decision_errors = {errors['pass']}")
    print(f"dead_group_errors = {errors['dead']}")
    print(f"weak_outn_errors = {errors['weak']}")
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
