# ----------------------------------------------------------------------------
# logic.py    Icarus runs of the test sequencer's benches
# ----------------------------------------------------------------------------

"""Usage: python3 -m bobsled.logic [--params FILE]

Runs the self-checking bench of the sequencer on the real-number model, once
with the board of the parameter file and once with OUTN held at the supply,
and the reset test. It prints bench_failures and reset_unknowns, and exits
non-zero when a compile or a run fails or prints no figure.
"""

import argparse
import os
import re
import resource
import subprocess
import sys

SEQUENCER = "rtl/test_sequencer.sv"
MODEL     = "model/bobsled_tx.sv"
BENCH     = "tb/tb_test_sequencer.sv"
RESET     = "tb/tb_reset.sv"
PARAMS    = "tb/model_tt.params"

FATAL = re.compile(r"^(error|fatal)\b|^ERROR:|\bFATAL\b", re.I | re.M)


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_bench(name, sources, folder):
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"{path} is missing")
    target = os.path.join(folder, f"{name}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", target, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    return target


def run(name, target, folder, *plusargs):
    result = subprocess.run(["vvp", "-n", target, *plusargs], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    found = FATAL.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit {result.returncode}"
        raise LogicError(f"{name}: vvp failed ({reason}), see {name}.log")
    return log


def figure(log, name, run_name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.M)
    if len(values) != 1:
        raise LogicError(f"{run_name} printed {name} {len(values)} times")
    return int(values[0])


# ----------------------------------------------------------------------------
# Parameter file with OUTN held
# ----------------------------------------------------------------------------

def outn_held_params(path, folder):
    if not os.path.isfile(path):
        raise LogicError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    board = [i for i, line in enumerate(lines) if line.split()[:1] == ["outn_held"]]
    if len(board) != 1 or lines[board[0]].split()[1:] != ["0"]:
        raise LogicError(f"{path} needs exactly one line 'outn_held 0'")
    lines[board[0]] = "outn_held 1"
    held = os.path.join(folder, "outn_held.params")
    with open(held, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return held


# ----------------------------------------------------------------------------
# Bench and reset test
# ----------------------------------------------------------------------------

def bench(params, folder):
    target = compile_bench("bench", [SEQUENCER, MODEL, BENCH], folder)
    params = os.path.abspath(params)
    held = outn_held_params(params, folder)
    failures = 0
    for name, plusargs in (("bench_board", [f"+params={params}"]),
                           ("bench_outn_held", [f"+params={held}", "+outn_held"])):
        log = run(name, target, folder, *plusargs)
        failures += figure(log, "bench_failures", name)
        for line in log.splitlines():
            if line.startswith(("die ", "known miss:", "fail:")):
                print(line)
    return failures


def reset(folder):
    target = compile_bench("reset", [SEQUENCER, RESET], folder)
    log = run("reset", target, folder)
    if figure(log, "reset_checks", "reset") == 0:
        raise LogicError("the reset test made no check")
    return figure(log, "reset_unknowns", "reset")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer bench and reset test in Icarus")
    parser.add_argument("--params", default=PARAMS, help="model parameter file of the board")
    args = parser.parse_args(argv)
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/logic"))
    os.makedirs(folder, exist_ok=True)

    try:
        failures = bench(args.params, folder)
        unknowns = reset(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus CPU time: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
