# ----------------------------------------------------------------------------
# extraction.py    Merged driver netlist against Magic's fingers
# ----------------------------------------------------------------------------

"""Usage: python3 -m bobsled.extraction [--fingers build/extracted/driver.spice]

Runs one 0 dB pulse of the whole chain twice from the operating point, once
with the driver as the configuration gives it (the merged extraction) and
once with Magic's extraction of one device a finger in its place, and prints
both swings and their difference in percent.
"""

import argparse
import os
import re
import resource
import sys

import numpy as np

from bobsled.model import EDGE, ModelError, chain_head, simulate

CLOCK_RISE = 1e-9
BEFORE     = 0.5e-9     # swing window from before the CLK edge
AFTER      = 2.5e-9     # to after it, past the ring's largest swing
MAX_STEP   = 3e-12      # gear damps a 6.5 GHz ring at coarser steps

SUBCKT = re.compile(r"^\.subckt\s+driver\s.*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)


class ExtractionError(RuntimeError):
    pass


def with_driver(netlist_text, driver_text):
    """Netlist text with its driver subcircuit replaced by `driver_text`'s."""
    found = SUBCKT.findall(netlist_text)
    if len(found) != 1:
        raise ExtractionError(f"the netlist holds {len(found)} driver subcircuits, not one")
    replacement = SUBCKT.findall(driver_text)
    if len(replacement) != 1:
        raise ExtractionError(f"the finger extraction holds {len(replacement)} driver subcircuits, not one")
    return netlist_text.replace(found[0], replacement[0].rstrip("\n") + "\n")


def pulse_deck(name, vdd, header, netlist, root):
    stop = CLOCK_RISE + AFTER
    return chain_head(name, vdd, header, netlist, root) + f"""
* one rising CLK edge with DATA high at the 0 dB code
vclk    clk_src    0  pwl(0 0 {CLOCK_RISE:.6g} 0 {CLOCK_RISE + EDGE:.6g} {vdd})
vdata   data_src   0  {vdd}
vamp3   amp3_src   0  {vdd}
vamp2   amp2_src   0  {vdd}
vamp1   amp1_src   0  {vdd}
vamp0   amp0_src   0  {vdd}
vten    ten_src    0  0
vvth    vth_src    0  0
vcmpclk cmpclk_src 0  0

.control
set num_threads=1
save v(outp) v(outn)
tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}
write {name}.raw v(outp) v(outn)
.endc
.end
"""


def swing(vectors):
    """Differential peak-to-peak from BEFORE the CLK edge to AFTER it."""
    time = np.real(vectors["time"])
    if time[-1] < CLOCK_RISE + AFTER - EDGE:
        raise ExtractionError(f"the run ends at {time[-1] * 1e9:.3f} ns")
    inside = (time >= CLOCK_RISE - BEFORE) & (time <= CLOCK_RISE + AFTER)
    if inside.sum() < 100:
        raise ExtractionError("fewer than 100 time points in the swing window")
    output = np.real(vectors["v(outp)"] - vectors["v(outn)"])[inside]
    return float(output.max() - output.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description="merged driver netlist against Magic's fingers")
    parser.add_argument("--fingers", default="build/extracted/driver.spice")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1

    try:
        try:
            with open(netlist) as handle:
                merged_text = handle.read()
            with open(arguments.fingers) as handle:
                fingers_text = handle.read()
        except OSError as error:
            raise ExtractionError(f"{error.filename} cannot be read ({error.strerror})") from error
        fingers_netlist = os.path.join(folder, "netlist_fingers.spice")
        with open(fingers_netlist, "w") as handle:
            handle.write(with_driver(merged_text, fingers_text))

        merged = swing(simulate("merged", pulse_deck("merged", vdd, header, netlist, root), folder))
        fingers = swing(simulate("fingers", pulse_deck("fingers", vdd, header, fingers_netlist, root), folder))
    except (ExtractionError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vpp_merged_mv = {merged * 1e3:.2f}")
    print(f"vpp_fingers_mv = {fingers * 1e3:.2f}")
    print(f"merge_error_pct = {(merged / fingers - 1) * 100:.3f}")
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
