..  --------------------------------------------------------------------------
..  tester.rst    Tester procedure on the real-number model
..  --------------------------------------------------------------------------

Tester procedure on the model
=============================

1 Design
--------

A production tester sets VTH from a DC source whose output settles slowly,
so the threshold cannot move inside a pass of codes. The procedure on the
model therefore runs one pass for each threshold it needs, and waits for
the source to settle before each one. ``bobsled/procedure.py`` is the
tester. It compiles the sequencer's RTL (``rtl/test_sequencer.sv``), the
real-number model (``model/bobsled_tx.sv``) and the pass bench
(``model/procedure_bench.sv``) once, and then runs vvp once a pass. The
bench takes the threshold, the previous threshold, the sequencer mode, the
die and a noise seed as plusargs, reads the model's parameters from
``+params=FILE``, and prints its results as ``name = value`` lines.

The threshold source settles as a first-order step from the previous
pass's level to the new one, with a time constant of 1 ms, and the bench
updates the model's VTH every 20 us. A pass starts only when VTH lies
within 0.5 uV of its set value. The first pass starts from 0 V. The
bench's clock stands still while the source settles, because the model's
hold node moves only at its detector windows. It then resets the
sequencer, runs one period in mission mode, raises TEST_EN, and runs 32
periods with pulses off, which leave the hold node within 0.1 uV of
det_vdet0 at the tt parameters (det_settle 0.369). On a tester the clock
runs through the settling and gives the same state.

Each pass is one of two kinds. A full pass starts the sequencer, which
steps pulses-off, -6 dB and 0 dB with 5 pulses of settling for each code,
and the bench prints the three pass bits. A hold pass keeps one code for
the trip search and strobes every period. The bench leaves out the first
20 strobes of a pulsed code while VDET settles and counts the ones among
the next 15 strobes. The tester takes the majority as the decision, which
narrows the spread of a search under comparator noise. Every pass draws
its comparator noise from its own seed (the pass number), so that passes
do not repeat one draw and a procedure repeats exactly.

2 Searches and passes
---------------------

The tester first finds the pulses-off trip by successive approximation to
0.1 mV, the lowest VTH at which the decision reads 0, over 11 steps from
100 mV. This cancels the detector's and the comparator's offsets. It then
finds the -6 dB trip over 10 steps from 3.2 mV below the pulses-off trip.
The search (``Search``), its ranges and the margins are those of
``bobsled/tester.py``, the same procedure on transistors. The low
threshold is the pulses-off trip plus 2.5 mV, and the high threshold is
the -6 dB trip plus 2.5 mV. Each full pass keeps only the bits of its
matching codes. A search that never reads 0, or reads 0 at its first
step, stops the procedure.

A die whose group of four never switches is made by the bench holding
AMP[3] low between the sequencer and the model. A die whose OUTN half is
held at the supply runs on a copy of the parameter file with
``outn_held 1``. Both take the working die's high threshold, as in the
testmode bench on transistors, so that their figures compare. Their own
searches are not run. The following table lists the steps of one
procedure.

====================== ======== ================ ===================== ======
Step                   Mode     VTH              Bits kept             Passes
====================== ======== ================ ===================== ======
pulses-off trip        hold, 0  search           decision                  11
-6 dB trip             hold, 1  search           decision                  10
working die, low       full     low threshold    pulses-off 0, -6 dB 1      1
working die, high      full     high threshold   0 dB 1                     1
dead group of four     full     high threshold   0 dB 0                     1
OUTN held              full     high threshold   0 dB 0                     1
====================== ======== ================ ===================== ======

The procedure returns the two trips, the two thresholds, the kept bits of
each die, the decision errors of each die against the bits of the table,
the number of passes and the time spent in the source's settling. A
failure of iverilog or vvp, a line of output missing, repeated or
garbled, a pass bit that is not 0 or 1, or a pass run at another VTH than
the one asked stops it with an error.

3 Gates
-------

The model bench (``python3 -m bobsled.model``) runs the procedure on the
parameter file that it has just written for its corner, and prints three
figures. ``procedure_errors`` counts the decision errors of the working
die and of the dead-group die's 0 dB pass, and row model_procedure allows
none. ``procedure_trip_err_uv`` is the distance of the pulses-off trip
from det_vdet0 minus cmp_offset, and holds no row.
``procedure_passes`` counts the passes. The OUTN-held die is reported but
not gated, because its 0 dB pass reads 1 on transistors as well (row
weak_outn_caught, listed in ``signoff/pending`` as not caught).

Without noise, the trip found lies up to one step (0.1 mV) above
det_vdet0 minus cmp_offset, since the search reports the lowest grid
level that reads 0. With comparator noise, a level close to the trip can
read either way even after the majority, so the trip can land one step
off either way at random. The trip's 0.1 mV is therefore held by the
known-answer cases, whose comparator has no noise.

4 Results
---------

All figures below come from the model (``model/bobsled_tx.sv`` with the
sequencer's RTL in Icarus 13.0). The following table gives three runs of
``python3 -m bobsled.procedure``, the command of ``make procedure``: on
``tb/model_tt.params``, which the model bench wrote in
``signoff sim signoff/tx.toml model --corner tt`` (chain with the extracted
driver, ``doc/failures.rst`` 1.37), and on the two parameter files of the
known-answer tests (``tests/cases``, the same parameters with cmp_offset
set to +1.234 mV and -1.234 mV and cmp_noise set to 0). The model bench's
own procedure at tt ran on the same parameters and gave the figures of the
first column.

=========================== ============= ============ ============
Figure                      model_tt      +1.234 mV    -1.234 mV
=========================== ============= ============ ============
det_vdet0                   205.608 mV    205.608 mV   205.608 mV
cmp_offset                  -0.106 mV     1.234 mV     -1.234 mV
cmp_noise                   228.2 uV      0            0
pulses-off trip             205.9 mV      204.4 mV     206.9 mV
trip error                  185.5 uV      25.7 uV      57.7 uV
-6 dB trip                  212.7 mV      211.4 mV     213.9 mV
low threshold               208.4 mV      206.9 mV     209.4 mV
high threshold              215.2 mV      213.9 mV     216.4 mV
working die, kept bits      0, 1, 1       0, 1, 1      0, 1, 1
dead group, 0 dB            0             0            0
OUTN held, 0 dB             1             1            1
passes                      25            25           25
source settling             199.9 ms      200.0 ms     200.0 ms
vvp CPU                     53.2 s        54.9 s       53.2 s
=========================== ============= ============ ============

With the noise off, both known answers land within one step of
det_vdet0 minus cmp_offset, and the two offsets move the trip in opposite
directions by their own size. The working die reads 0, 1, 1 and the
dead-group die reads 0 at 0 dB in every run. The OUTN-held die reads 1 at
0 dB in every run, the known miss of row weak_outn_caught.

With comparator noise the tt trip came out 185.5 uV above det_vdet0 minus
cmp_offset, which is within two steps. In
``signoff sim signoff/tx.toml model --corner tt,ss_cold,ff_hot`` the model
bench met model_procedure at all three corners (0 errors, trip errors of
185.5, 158.2 and 227.1 uV), after the model took the four-unit current
from the chain's -6 dB ring (``doc/failures.rst`` 1.37). Before that
change it missed the row at ss_cold, where the model's -6 dB trip lay only
2.4 mV above its pulses-off trip.

The model's start first searched its split point over the whole pulse
at every bisection, 1.2 s of CPU a run. It now samples the pulse once and
sums only across the split's ramp, which gives the same split and the
same pulse (peak 288678 uV and swing 569539 uV on the
``tb/model_tt.params`` of that time, before and after) in 0.24 s.
``make procedure`` on that file then took 39.8 s of vvp CPU for its 25
passes, against 47.2 s, with the same trips and bits.
