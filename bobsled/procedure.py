# ----------------------------------------------------------------------------
# procedure.py    Tester procedure on the real-number model
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

from bobsled.tester import (CODE_MARGIN, M6_SEARCH, OFF_MARGIN, OFF_SEARCH, RESOLUTION,
                            ProcedureError, Search)

# ----------------------------------------------------------------------------
# Bench and passes
# ----------------------------------------------------------------------------

SOURCES = ("rtl/test_sequencer.sv", "model/bobsled_tx.sv", "model/procedure_bench.sv")
TOP     = "procedure_bench"

STEPS    = {"off": 0, "m6": 1, "0db": 2}
PASS     = {"off": "pass_off", "m6": "pass_m6", "0db": "pass_0db"}
HOLD     = ("hold_strobes", "hold_ones")
COMMON   = ("source_settle_us", "vth_uv")
NUMBER   = re.compile(r"^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$")

# bits that each die must give, by pass and code
EXPECTED = {
    "working":    {("low", "off"): 0, ("low", "m6"): 1, ("high", "0db"): 1},
    "dead_group": {("high", "0db"): 0},
    "weak_outn":  {("high", "0db"): 0},
}


def parse(text, names):
    """Figures of one pass; a missing, repeated or garbled line fails."""
    figures = {}
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word not in names:
            continue
        found = NUMBER.match(line.strip())
        if found is None:
            raise ProcedureError(f"the bench printed a garbled line: {line!r}")
        if word in figures:
            raise ProcedureError(f"the bench printed {word} twice")
        figures[word] = float(found.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ProcedureError(f"the bench printed no {', '.join(missing)}")
    return figures


def held_params(params, folder):
    """The parameter file with OUTN held at the supply, the weak-OUTN die."""
    try:
        with open(params) as handle:
            text = handle.read()
    except OSError as error:
        raise ProcedureError(f"{params} cannot be read ({error.strerror})") from error
    text, count = re.subn(r"^outn_held\s+\S+$", "outn_held      1", text, flags=re.M)
    if count != 1:
        raise ProcedureError(f"{params} has {count} outn_held lines, not one")
    path = os.path.join(folder, "procedure_weak_outn.params")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class ModelTester:
    """The tester and its slow threshold source, one vvp run a pass."""

    def __init__(self, root, folder, params):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ProcedureError(f"{tool} is not on the PATH")
        if not os.path.isfile(params):
            raise ProcedureError(f"{params} is missing")
        os.makedirs(folder, exist_ok=True)
        self.folder = folder
        self.params = {"working": os.path.abspath(params), "dead_group": os.path.abspath(params),
                       "weak_outn": os.path.abspath(held_params(params, folder))}
        self.binary = os.path.abspath(os.path.join(folder, f"{TOP}.vvp"))
        sources = [os.path.join(root, source) for source in SOURCES]
        for source in sources:
            if not os.path.isfile(source):
                raise ProcedureError(f"{source} is missing")
        result = self.tool(["iverilog", "-g2012", "-s", TOP, "-o", self.binary] + sources)
        if result.returncode != 0:
            raise ProcedureError(f"iverilog failed: {result.stderr.strip()}")
        self.level_uv = 0
        self.passes = 0
        self.settle = 0.0

    @staticmethod
    def tool(command, folder=None):
        try:
            return subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise ProcedureError(f"{command[0]} cannot run ({error.strerror})") from error

    def run(self, vth, die, hold_step=None):
        """One pass at a constant VTH, after the source has settled to it."""
        target = round(vth * 1e6)
        command = ["vvp", "-n", self.binary, f"+params={self.params[die]}", f"+vth_uv={target}",
                   f"+from_uv={self.level_uv}", f"+seed={self.passes + 1}"]
        if hold_step is not None:
            command.append(f"+hold_step={hold_step}")
        if die == "dead_group":
            command.append("+dead_group")
        result = self.tool(command, self.folder)
        self.passes += 1
        log = os.path.join(self.folder, f"procedure_{self.passes:03d}.log")
        with open(log, "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^(error|FATAL)", result.stdout + result.stderr, re.M):
            raise ProcedureError(f"vvp failed (exit {result.returncode}), see {log}")

        names = COMMON + (HOLD if hold_step is not None else tuple(PASS.values()))
        figures = parse(result.stdout, names)
        if figures["vth_uv"] != target:
            raise ProcedureError(f"pass {self.passes} ran at {figures['vth_uv']:.0f} uV, not {target} uV")
        self.level_uv = target
        self.settle += figures["source_settle_us"] * 1e-6
        return figures

    def decision(self, vth, die, step):
        """Hold-mode decision, the majority of the counted strobes."""
        figures = self.run(vth, die, STEPS[step])
        strobes, ones = figures["hold_strobes"], figures["hold_ones"]
        if strobes < 1 or strobes % 2 == 0 or not 0 <= ones <= strobes:
            raise ProcedureError(f"hold pass with {ones:.0f} ones of {strobes:.0f} strobes")
        return int(ones > strobes / 2)

    def bits(self, vth, die):
        figures = self.run(vth, die)
        bits = {}
        for code, name in PASS.items():
            if figures[name] not in (0, 1):
                raise ProcedureError(f"{name} = {figures[name]:g} is not a bit")
            bits[code] = int(figures[name])
        return bits

    def search(self, lowest, size, die, step):
        search = Search(lowest, size)
        while not search.done():
            search.record(self.decision(search.level(), die, step))
        return search.trip()


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def find_trip(params, folder, root):
    """Pulses-off trip of the working die alone, and the passes it took."""
    tester = ModelTester(root, folder, params)
    return tester.search(*OFF_SEARCH, "working", "off"), tester.passes


def procedure(params, folder, root):
    tester = ModelTester(root, folder, params)

    # searches on the working die
    trips = {"off": tester.search(*OFF_SEARCH, "working", "off")}
    trips["m6"] = tester.search(trips["off"] + M6_SEARCH[0], M6_SEARCH[1], "working", "m6")
    thresholds = {"low": trips["off"] + OFF_MARGIN, "high": trips["m6"] + CODE_MARGIN}

    # passes, each keeping only its matching codes' bits
    bits = {die: {} for die in EXPECTED}
    for die, wanted in EXPECTED.items():
        for level in ("low", "high"):
            codes = [code for (kind, code) in wanted if kind == level]
            if codes:
                read = tester.bits(thresholds[level], die)
                bits[die].update({(level, code): read[code] for code in codes})

    errors = {die: sum(bits[die][key] != bit for key, bit in wanted.items())
              for die, wanted in EXPECTED.items()}
    return {"trips": trips, "thresholds": thresholds, "bits": bits, "errors": errors,
            "passes": tester.passes, "settle": tester.settle}


def figures(params, folder, root):
    """Figures of the model bench: errors that gate, passes, and the trip error."""
    values = {}
    try:
        with open(params) as handle:
            for line in handle:
                words = line.split()
                if len(words) == 2 and words[0] in ("det_vdet0", "cmp_offset"):
                    values[words[0]] = float(words[1])
    except (OSError, ValueError) as error:
        raise ProcedureError(f"{params} cannot be read ({error})") from error
    if len(values) != 2:
        raise ProcedureError(f"{params} lacks det_vdet0 or cmp_offset")
    result = procedure(params, folder, root)
    trip_error = abs(result["trips"]["off"] - (values["det_vdet0"] - values["cmp_offset"]))
    return {"procedure_errors": result["errors"]["working"] + result["errors"]["dead_group"],
            "procedure_passes": result["passes"],
            "procedure_trip_err_uv": trip_error * 1e6}, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="tester procedure on the real-number model")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("folder", help="run folder")
    args = parser.parse_args(argv)

    try:
        gated, result = figures(args.params, args.folder, os.getcwd())
    except ProcedureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trip_off_mv = {result['trips']['off'] * 1e3:.1f}")
    print(f"trip_m6_mv = {result['trips']['m6'] * 1e3:.1f}")
    print(f"threshold_low_mv = {result['thresholds']['low'] * 1e3:.1f}")
    print(f"threshold_high_mv = {result['thresholds']['high'] * 1e3:.1f}")
    for die, bits in result["bits"].items():
        for (level, code), bit in bits.items():
            print(f"{die}_{level}_{code} = {bit}")
    print(f"decision_errors = {result['errors']['working']}")
    print(f"dead_group_errors = {result['errors']['dead_group']}")
    print(f"weak_outn_errors = {result['errors']['weak_outn']}")
    print(f"trip_err_uv = {gated['procedure_trip_err_uv']:.1f}")
    print(f"passes = {result['passes']}")
    print(f"source_settle_ms = {result['settle'] * 1e3:.1f}")
    print(f"vvp CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
