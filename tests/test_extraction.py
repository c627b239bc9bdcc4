# ----------------------------------------------------------------------------
# test_extraction.py    Merged driver netlist against Magic's fingers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bobsled import extraction
from bobsled.extraction import ExtractionError

NETLIST = """* cells
.subckt bias IBIAS VDD VSS
R0 IBIAS VSS 1k
.ends
.subckt driver G0 OUTP OUTN VDD VSS
X0 OUTP G0 VSS VSS sg13_lv_nmos w=5u l=0.13u m=60
.ends
.subckt tank OUTP OUTN VDD VSS
L0 OUTP VDD 74p
.ends
"""

FINGERS = """* driver, extracted by Magic
.subckt driver G0 OUTP OUTN VDD VSS
X0 OUTP G0 VSS VSS sg13_lv_nmos w=5u l=0.13u
X1 VSS G0 OUTP VSS sg13_lv_nmos w=5u l=0.13u
.ends
"""


def test_driver_is_replaced_and_the_other_cells_kept():
    text = extraction.with_driver(NETLIST, FINGERS)
    assert "m=60" not in text
    assert "X1 VSS G0 OUTP VSS" in text
    assert "R0 IBIAS VSS 1k" in text and "L0 OUTP VDD 74p" in text
    assert text.index(".subckt bias") < text.index(".subckt driver") < text.index(".subckt tank")


def test_missing_or_doubled_driver_fails():
    with pytest.raises(ExtractionError):
        extraction.with_driver(NETLIST.replace("driver", "buffer"), FINGERS)
    with pytest.raises(ExtractionError):
        extraction.with_driver(NETLIST, FINGERS + FINGERS)
    with pytest.raises(ExtractionError):
        extraction.with_driver(NETLIST, "* no subcircuit\n")


def ring(amplitude, stop=extraction.CLOCK_RISE + extraction.AFTER, points=20001):
    """A 6.5 GHz ring that starts 0.4 ns after the CLK edge, with a step
    before the swing window that the figure must leave out."""
    time = np.linspace(0, stop, points)
    start = extraction.CLOCK_RISE + 0.4e-9
    after = np.clip(time - start, 0, None)
    wave = amplitude * np.exp(-after / 0.5e-9) * np.sin(2 * math.pi * 6.5e9 * after)
    wave[time < extraction.CLOCK_RISE - extraction.BEFORE] = 5.0
    return {"time": time, "v(outp)": wave / 2, "v(outn)": -wave / 2}


def test_swing_of_a_known_ring():
    # the first peak of a sine under a 0.5 ns decay, against the first trough
    omega, tau = 2 * math.pi * 6.5e9, 0.5e-9
    first = math.atan(omega * tau) / omega
    expected = 0.3 * math.sin(omega * first) * (math.exp(-first / tau)
                                                + math.exp(-(first + math.pi / omega) / tau))
    assert extraction.swing(ring(0.3)) == pytest.approx(expected, rel=1e-3)
    assert extraction.swing(ring(0.6)) == pytest.approx(2 * expected, rel=1e-3)


def test_short_or_sparse_run_fails():
    with pytest.raises(ExtractionError):
        extraction.swing(ring(0.3, stop=extraction.CLOCK_RISE + 1e-9))
    with pytest.raises(ExtractionError):
        extraction.swing(ring(0.3, points=60))
