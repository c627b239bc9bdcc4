..  --------------------------------------------------------------------------
..  model.rst    Real-number model of the transmitter
..  --------------------------------------------------------------------------

Real-number model
=================

``model/bobsled_tx.sv`` holds ``bobsled_tx_model``, a real-number
SystemVerilog model of the transmitter for Icarus (``iverilog -g2012``,
timescale 1ps/1fs). A rising CLK edge with DATA at 1 starts one tail pulse
whose current is tabulated at the edge. A fixed-step recursion of the tank
then gives OUTP - OUTN at the antenna. In test mode the detector's held
level and the comparator follow fitted block figures. Every parameter is
read at time 0 from the text file named by ``+params=FILE`` (lines
``name value``, SI units), so one compiled model serves every corner. A
missing, unknown, repeated or garbled line stops the run with
``$fatal``.

1 Ports
-------

The model's ports are listed in the following table.

======== ===== ============= ==================================================
Port     Dir   Type          Function
======== ===== ============= ==================================================
clk      in    logic         CLK, a pulse starts on its rising edge when data is 1
data     in    logic         DATA
amp      in    logic [3:0]   AMP[3:0], groups of 1, 1, 2 and 4 units
test_en  in    logic         TEST_EN
cmp_clk  in    logic         CMP_CLK, the comparator decides on its rising edge
vth_uv   in    integer       VTH in microvolts
cmp_out  out   logic         CMP_OUT, 1 when the held level exceeds VTH
v_out_uv out   integer       OUTP - OUTN at the antenna in microvolts
======== ===== ============= ==================================================

2 Equations
-----------

2.1 Pair current
~~~~~~~~~~~~~~~~

The pair current is the unit current times the units on,
I(t) = n · I_unit(n) · s(t), with n = AMP0 + AMP1 + 2·AMP2 + 4·AMP3 sampled
at the CLK edge. I_unit and s(t) are taken from the chain's pair current,
the sum of the OUTP and OUTN sides, which is the current that reaches the
tank. The source's current is lower and longer: at tt it peaks at 0.91 of
the pair's peak, and after STOP opens it goes on discharging its own
drain node, a charge that never reaches the pair (one-edge run of the model
bench at tt in the CI run of commit 08fa695).

The chain's ring does not follow the code alone. In the one-edge run
(section 3) the -6 dB edge, 20 ns after the 0 dB edge, rings only 3.20 dB
(tt), 3.57 dB (ss_cold) and 4.13 dB (ff_hot) below it (CI run of commit
08fa695), where the steps bench gives 4.7 dB or more between codes that each had 2 us or 20 ns of
the same code before them. A pulse that closely follows another rings
larger than one after a long idle. The test mode sends a pulse every 20 ns,
and at ss_cold a test-mode chain run (``doc/failures.rst`` 1.37) gave the
same -6 dB swing as the one-edge run's second edge (300 mV). The model's
tank is linear, so I_unit(8) is the unit current of the 0 dB edge and
I_unit(4) is the current that gives the -6 dB ring of the second edge at
the model's agreement of the 0 dB edge, I_unit(4) = 2 · I_unit(8) ·
a(-6 dB) / a(0 dB), from the two peaks of OUTP - OUTN. Between four and
eight units I_unit is linear in n, and below four units it is I_unit(4).
The model's 0 dB ring is that of a pulse after a long idle, which is below
the chain's 0 dB ring in test mode (456 against 534 mV at ss_cold).

2.2 Pulse
~~~~~~~~~

The shape s(t) is counted from the half-maximum point of the rising edge,
which lies t_d after the CLK edge. The rise is a raised cosine whose full
span is the 20-80 % rise time over 0.4097. The fall is
exp(-(t - t_f)/tau) with tau equal to the 20-80 % fall time over ln 4, and
t_f = W - tau·ln 2 puts the half maximum of the fall at the width W. The
chain's pair current falls from its peak and is cut when STOP opens; the
exponential follows its 20-80 % fall, not the cut.

2.3 Split
~~~~~~~~~

The OUTP side carries p(t) = 1 - r(t - t_s) of the pair current, where r is
a raised-cosine step over the measured 20-80 % hand-over time. The split
time t_s is found once, by bisection, so that the share of the pulse charge
in OUTP equals p_share.

2.4 Tank discretisation
~~~~~~~~~~~~~~~~~~~~~~~

The differential tank is the band-pass
Z(s) = R·(w0/Q)·s / (s² + (w0/Q)·s + w0²) from the differential current
(i_N - i_P)/2 to OUTP - OUTN. It is discretised by the bilinear transform
at a fixed step of 1 ps, with the frequency prewarped at w0, so the
discrete resonance stays at f0. The tank's own loss (tank_rp, tank_qu at
tank_f0) comes from the tank in place with the antenna taken out. The
recursion runs from each pulse for ten envelope time constants
(2·Q/w0 each, -87 dB), and then the model reads 0.

2.5 Load
~~~~~~~~

The antenna load_ohm lies in parallel with the tank loss, so
R = tank_rp·load/(tank_rp + load) and the loaded Q = tank_qu·R/tank_rp.
Each output carries half of the differential ring. With ``outn_held 1``
(the board setting of the weak-OUTN case) OUTN reads 0, the OUTN current is
lost into the clamp, and OUTP rings on a single-ended band-pass of its own
(held_f0, held_rp, held_qu), measured with OUTN tied to the bench supply
through 1 ohm. That measure takes the antenna as 101 ohm to ground, which
neglects the rest of the OUTN node against the clamp.

2.6 Test path
~~~~~~~~~~~~~

A window of det_window opens at every CLK edge while TEST_EN is 1. Over it
the model keeps the highest level a_P of OUTP and a_N of OUTN above VDD.
When it closes, the hold level moves by det_settle of the way to
det_vdet0 + h(a_P, a_N), with

h = nUT·ln(1 + d·((I0(a_P/nUT) + I0(a_N/nUT))/2 - 1)),

the averaged response of a follower pair that shares its source node. The
curve follows the transistor detector (xschem/detector.sch), so a ring on
OUTP alone raises the level too. nUT and d are fit constants of the block
run (least squares over four amplitudes), not device figures. The hold
level is 0 while TEST_EN is 0. At a CMP_CLK edge CMP_OUT is 1 when
VDET - VTH + e exceeds cmp_offset, where e is drawn from a normal
distribution of cmp_noise (fixed seed). cmp_noise is an estimate from
``.noise`` of the comparator tracking (CMP_CLK low), integrated over 1 kHz
to 100 GHz on the two hold capacitors. It holds the sampling noise of the
track switches and capacitors, not the noise of the input pair during a
decision.

3 Parameters
------------

The model bench (``python3 -m bobsled.model``, bench ``model`` of
``signoff/tx.toml``) runs four block decks at its corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the driver from its merged
extraction and every other block on its schematic, and writes
``model.params`` in $SIGNOFF_DIR. The following table gives each parameter,
the run that gives it, and its value at tt in the model bench of the CI
run of commit 08fa695.

================= =========================================== ==============
Parameter         Block run                                   tt
================= =========================================== ==============
unit_current      one edge: peak of the pair current / 8      12.80 mA
unit_current_half one edge: from the -6 dB ring (section 2.1) 17.72 mA
pulse_delay       one edge: CLK pin at VDD/2 to half maximum  588.9 ps
pulse_width       one edge: full width at half maximum        69.24 ps
pulse_rise        one edge: 20-80 % rise                      14.34 ps
pulse_fall        one edge: 20-80 % fall                      61.56 ps
p_share           one edge: OUTP share of the pair charge     0.2730
split_edge        one edge: OUTP fraction from 0.8 to 0.2     14.20 ps
tank_f0           tank AC, IP idle, antenna taken out         6.486 GHz
tank_rp           tank AC, parallel loss at f0                106.5 ohm
tank_qu           tank AC, Q without the antenna              17.58
held_f0           tank AC, OUTN held through 1 ohm            6.861 GHz
held_rp           tank AC, OUTN held                          82.99 ohm
held_qu           tank AC, OUTN held                          14.40
load_ohm          board setting                               100 ohm
outn_held         board setting                               0
det_vdet0         test path: held level, pulses off           206.0 mV
det_nut           test path: fit constant                     127.3 mV
det_duty          test path: fit constant                     0.3156
det_settle        test path: step of the first window         0.6130
det_window        test path: WIN at VDD/2                     1.554 ns
cmp_offset        test path: VDET - VTH at the trip           -0.1063 mV
cmp_noise         comparator .noise, estimate                 228.2 uV rms
================= =========================================== ==============

The one-edge run is the whole chain on the bench board with one CLK edge
at 0.5 us, DATA high and the 0 dB code, and a second edge 20 ns later at
the -6 dB code (AMP3 low), with the source and pair currents of one unit
of every group saved (units u0, u1, u2 and u4, weighted 1, 1, 2 and 4).
The unit current and the pulse rows come from the pair current, the sum of
the OUTP and OUTN sides of these units. The tank AC run drives a test
current into the antenna terminals of the idle chain, and the antenna's
admittance is taken out of the result, so the tank carries the driver's
and the detector's loading. The test-path run holds the bias block, the
window, the detector and a comparator at 50 MHz, with a ring of f0 and the
loaded Q per side on VDD through 5 ohm, stepped over 0, 40, 80, 120 and
160 mV per side for 8 windows each. A second comparator in the same run
sees a fixed INP of 0.25 V and a VTH staircase of 0.2 mV a period, which
gives its trip.

4 Agreement with the transistors
--------------------------------

The model runs ``model/edge_bench.sv``, the same one-edge stimulus, and the
bench prints ``model.peak_err_db``, the magnitude of 20·log10(model peak / chain peak) of
OUTP - OUTN over 5.5 ns from the edge, and ``model.vpp_mv``, the model's
0 dB swing. A second edge at the -6 dB code follows 20 ns later, as in the
one-edge run, and the bench prints both -6 dB peaks. The figures below come
from the model bench of the CI run of commit 08fa695, with the chain on
the extracted driver (signoff marks the rows "on the
schematic"). The CPU time is that of the bench's ngspice and Icarus runs,
the tester procedure on the model included, as it prints it.

========= ======== ======== ======== ======== ======== ======== ======== =======
Corner    Chain    Model    Error    Chain    Model    Chain    Model    CPU
          peak     peak              swing    swing    -6 dB    -6 dB
========= ======== ======== ======== ======== ======== ======== ======== =======
tt        355.7 mV 357.6 mV 0.047 dB 675.3 mV 694.5 mV 246.1 mV 247.4 mV 258.1 s
ss_cold   239.3 mV 235.9 mV 0.124 dB 465.5 mV 444.2 mV 158.7 mV 156.4 mV 285.6 s
ff_hot    440.9 mV 471.1 mV 0.575 dB 868.1 mV 937.5 mV 274.0 mV 292.7 mV 278.2 s
========= ======== ======== ======== ======== ======== ======== ======== =======

The row model_swing (at least 300 mV) is met at all three corners, and
model_agreement (at most 1 dB) is met at every corner, 0.575 dB at worst at
ff_hot, where the model's peak is high. The model takes its pulse from the
pair current (section 2.1). Taken from the source current and scaled by
the pair's charge share, it lay 1.1 to 1.3 dB off on the driver merged as
m = N (``doc/failures.rst`` 1.55), and the first cut of the model, which
drove the tank with the whole source current, read 1.67 dB high at tt
(1.23). The model leaves out the ring that the chain shows before its
pulse, which adds to or takes from the chain's peak depending on its
phase.

5 Planted circuit fault
-----------------------

``tests/faults/narrow_tail_mirror.patch`` draws the bias block's tail
mirror MPT 1 um wide in one finger instead of 4 um in two. signoff runs the
model bench under it at the three corners and expects model_swing to
fail. In the CI run of commit 08fa695 it does not: under the fault the
model swings 479.3 mV (tt), 303.4 mV (ss_cold) and 707.9 mV (ff_hot), and
the chain's own one-edge run 460.3, 315.0 and 642.7 mV. The fault cuts
the source current, but the pair current, which the model follows, falls
by a third to a half (unit current 7.20 against 12.80 mA at tt). When the
model took its pulse from the source current, it gave 99.0 mV under the
fault, 7.5 dB from the chain (``doc/failures.rst`` 1.55), and that is how
the fault was caught before. It stands in ``signoff/pending`` as not
caught; no row of the chain's benches was run under it.

6 Long random frame
-------------------

``make longframe`` sends a random frame (Python's ``random`` with seed 1,
4096 slots at 500 kHz, 0 dB) through the model (``model/frame_bench.sv``)
and writes each pulse's 6 ns at 1 ps. The antenna gain is taken as 0 dBi,
so the EIRP equals the conducted power into 100 ohm. The pulses sit on a
2 us grid, so over a 1 MHz resolution bandwidth, which holds two lines of
the 500 kHz comb, the average power density is the sum of the pulses'
energy spectra over the averaging time. It is given for the whole frame
and for its busiest 1 ms, the averaging time of the limit. The average
limits of indoor UWB systems in 1 MHz are those of 47 CFR 15.517(c), the
tighter one at each band edge: -75.3 dBm at 0.96 to 1.61 GHz, -53.3 dBm at
1.61 to 1.99 GHz, -51.3 dBm at 1.99 to 3.1 GHz, -41.3 dBm at 3.1 to
10.6 GHz and -51.3 dBm above 10.6 GHz. The peak limit is 0 dBm EIRP in
50 MHz (47 CFR 15.517(e)), taken as the highest envelope power of one pulse
through a rectangular 50 MHz filter centred on 3 to 10.6 GHz in steps of
10 MHz.

The run is ``python3 -m bobsled.longframe``, the command of ``make
longframe``, on commit a441970. Its parameters came from the model bench's
run at tt in the CI run of commit a441970 (chain on the extracted driver,
merged with ng), and it was not run again on the corrected merge. The frame held 2059 pulses, 270 of them in
its busiest 1 ms. The following table gives the result, and every limit was
met.

========================================================= =========================== ===============
Quantity                                                  Model, tt                   Limit
========================================================= =========================== ===============
highest average EIRP, 3.1 to 10.6 GHz, busiest 1 ms       -74.0 dBm/MHz at 6.31 GHz   -41.3 dBm/MHz
highest average EIRP, 3.1 to 10.6 GHz, whole frame        -74.3 dBm/MHz               -41.3 dBm/MHz
highest average EIRP, 0.96 to 1.61 GHz, busiest 1 ms      -108.1 dBm/MHz              -75.3 dBm/MHz
least margin to the mask                                  32.7 dB at 6.31 GHz         at least 0 dB
peak EIRP in 50 MHz                                       -33.8 dBm at 6.30 GHz       0 dBm
========================================================= =========================== ===============

.. image:: longframe.png

The plot above is made by ``python3 -m bobsled.longframe`` (generated
file).
