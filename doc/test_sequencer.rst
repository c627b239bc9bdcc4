..  --------------------------------------------------------------------------
..  test_sequencer.rst    Test sequencer: ports, timing and results
..  --------------------------------------------------------------------------

Test sequencer
==============

1 Design
--------

The test sequencer (``rtl/test_sequencer.sv``, module ``test_sequencer``)
runs the amplitude test of the transmitter from the test clock CLK
(50 MHz in test mode). On a start it steps three codes, pulses-off
(DATA 0, AMP 0111), -6 dB (DATA 1, AMP 0111) and the third step
(DATA 1, AMP from ``top_amp``, 1111 for 0 dB). After each code change it
lets WAIT pulses pass (parameter, 5 by default), strobes CMP_CLK once,
and samples CMP_OUT. The three decisions are then shifted out as pass
bits. VTH comes from the tester and is held constant during a pass. The
tester runs one pass at each of its two thresholds and keeps the bits of
the matching codes. A hold mode keeps one code and strobes every period,
for the tester's trip search.

DATA and AMP are launched on the falling edge of CLK, so a code never
changes near the rising edge that starts a pulse. CMP_CLK is the XOR of a
toggle register on the falling edge and its copy on the next rising edge.
It is therefore a register-driven, glitch-free strobe that is high from a
CLK fall to the next CLK rise, after the pulse of the period and its
detector window. CMP_OUT is sampled on that CLK rise, 10 ns after the
strobe. Every register is cleared by the asynchronous reset ``rst_n``,
which leaves DATA 0, AMP 0000, CMP_CLK 0 and both pass outputs 0. TEST_EN
is driven by the tester, not by the sequencer.

2 Ports
-------

The ports of the sequencer are listed below. Inputs are sampled on the
rising edge of CLK, except ``top_amp``, which goes straight to the AMP
register on the falling edge and must be held during a pass.

.. list-table::
   :header-rows: 1
   :widths: 14 6 50

   * - Port
     - Dir
     - Function
   * - ``clk``
     - in
     - CLK, test clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released synchronously to CLK
   * - ``start``
     - in
     - a rising level starts one pass when the sequencer is idle and
       ``hold`` is low
   * - ``hold``
     - in
     - hold mode while high, taken when idle
   * - ``hold_step[1:0]``
     - in
     - code held in hold mode: 0 pulses-off, 1 -6 dB, 2 or 3 the third
       step
   * - ``top_amp[3:0]``
     - in
     - AMP of the third step, 1111 for 0 dB, 0111 for the dead-group
       pass
   * - ``cmp_out``
     - in
     - CMP_OUT of the comparator
   * - ``data``
     - out
     - DATA of the transmitter
   * - ``amp[3:0]``
     - out
     - AMP[3:0] of the transmitter, 0000 when idle
   * - ``cmp_clk``
     - out
     - CMP_CLK, the comparator strobe
   * - ``pass_out``
     - out
     - pass bit, or the decision of each strobe in hold mode
   * - ``pass_valid``
     - out
     - high while ``pass_out`` carries a bit, one CLK period a bit

3 Timing of a pass
------------------

A pass starts on the first CLK rise at which ``start`` is seen high after
being low. Each step takes WAIT + 1 periods, as the table below shows for
one step, with the periods counted from the CLK rise at which the step
begins.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Time
     - Event
   * - period 0, CLK fall
     - DATA and AMP take the step's code
   * - periods 1 to WAIT, CLK rise
     - WAIT pulses with the new code (no pulse with pulses-off)
   * - period WAIT, CLK fall
     - CMP_CLK rises, the comparator decides
   * - period WAIT + 1, CLK rise
     - CMP_CLK falls, CMP_OUT is sampled, the next step begins

The third decision is followed by three periods in which ``pass_out``
carries the pass bits in the order pulses-off, -6 dB, third step, each
valid from one CLK rise to the next with ``pass_valid`` high. A tester
reads them on the CLK fall. With WAIT = 5 a pass takes 18 periods from
the CLK rise at which it starts to the sampling of its last decision, and
its last pass bit ends 4 periods later. DATA and AMP return to 0 and 0000
after the last decision.

4 Hold mode
-----------

With ``hold`` high the sequencer applies the code of ``hold_step``, lets
WAIT pulses pass, and then strobes CMP_CLK on every CLK fall. The decision
of each strobe is on ``pass_out``, with ``pass_valid`` high, from the next
CLK rise for one period, so a tester that moves VTH between that rise and
the next CLK fall makes one step of its search a period. A change of
``hold_step`` applies the new code and waits WAIT pulses again. Hold mode
ends at the first CLK rise with ``hold`` low.

5 Test procedure
----------------

The tester raises TEST_EN, finds the comparator's trip with pulses off in
hold mode, and then the trip with the -6 dB code. It runs one pass at the
pulses-off trip plus 2.5 mV and keeps the bits of pulses-off (must be 0)
and -6 dB (must be 1), and one pass at the -6 dB trip plus 2.5 mV and
keeps the bit of the third step (must be 1). The same pass with
``top_amp`` at 0111 shows the code of a die whose group of four never
switches, and its third bit must be 0.

The transistor testmode bench (``bobsled/tester.py``) runs this sequencer's
RTL in Icarus inside ngspice (d_cosim), with its DATA, AMP and CMP_CLK
bridged to the pins through 50 ohm with 50 ps edges. The bench holds the
sequencer in hold mode and moves ``hold_step``, ``top_amp`` and the
threshold, and reads each decision from ``pass_out``, which must equal
CMP_OUT. Its strobes therefore come after exactly WAIT pulses of each new
code, as in production. The dead-group pass there holds the -6 dB step,
which puts the same code (0111, DATA 1) on the pins as the third step with
``top_amp`` at 0111, and avoids a second settling wait.

6 Verification
--------------

The self-checking bench ``tb/tb_test_sequencer.sv`` joins the sequencer to
the real-number model ``bobsled_tx_model`` and runs the test procedure of
section 5 on three dies. The good die uses the parameter file as it is.
The dead-group die is the same model with AMP[3] held low between the
sequencer and the model. The third die has OUTN held at the supply
(``outn_held 1`` in the board part of the parameter file). The bench
checks the following at every strobe and pass:

* DATA and AMP change only while CLK is low.
* Each strobe comes exactly WAIT pulses after a code change, or one period
  after the last strobe in hold mode, or WAIT + 1 periods after it in a
  pass whose third step keeps the -6 dB code. A change of the held code
  is made once, from pulses-off to the third step.
* The three pass bits come on consecutive CLK periods.
* The code at each strobe is the one asked: pulses-off with DATA 0,
  -6 dB and the third step with DATA 1.
* Each pass bit, and each decision in hold mode, equals CMP_OUT of the
  model sampled after its strobe.
* The good die passes, and reads 0 at the third step with ``top_amp`` at
  0111. The dead-group die fails. A die whose trip search ends at the edge
  of its range fails.

Every check that does not hold counts one failure, and the bench prints
``bench_failures``. The die with OUTN held must fail too. When it passes,
the bench prints a known miss of the test, which is not counted, because
the detector's follower pair on OUTP and OUTN does not see that die on
transistors either (row weak_outn_caught in ``signoff/pending``).

The reset test ``tb/tb_reset.sv`` drives every input unknown, asserts the
reset with CLK stopped and then running, releases it with ``start`` and
``hold`` low and CMP_OUT still unknown, and checks every output bit for X
or Z after each CLK edge. It prints ``reset_unknowns``, the number of
output bits found unknown. Both run in Icarus through ``python3 -m
bobsled.logic``, which is the ``logic`` bench of ``signoff/tx.toml`` (rows
logic_bench and logic_reset).

The parameter file of the bench, ``tb/model_tt.params``, is the one that
the model bench wrote at tt (``signoff sim signoff/tx.toml model --corner
tt`` on commit eebfb97 of the model, chain with the extracted driver). The
logic bench (``signoff sim signoff/tx.toml logic --corner tt``) was run on
commit 500e77d joined to the model of commit eebfb97, and gave the results
below from the model. It took 9.2 s of Icarus CPU time.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 22 14

   * - Die
     - Pulses-off trip
     - -6 dB trip
     - Bits, pulses-off, -6 dB, third
     - Test
   * - good
     - 176.3 mV
     - 180.3 mV
     - 0, 1, 1
     - passes
   * - AMP[3] held low
     - 176.3 mV
     - 180.4 mV
     - 0, 1, 0
     - fails
   * - OUTN held
     - 176.3 mV
     - 195.9 mV
     - 0, 1, 1
     - passes

The good die read 0 at the third step with ``top_amp`` at 0111, kept the
wait after a change of the held code, and every check held (``bench_failures = 0``, ``reset_unknowns = 0``). The die with
OUTN held passes the test in the model, as it does on transistors, and is
printed as a known miss. The test compares the third step with the -6 dB
code of the same die, and with OUTN held the detector in the model still
rises by more than 2.5 mV from the -6 dB code to the 0 dB code.

The planted fault ``tests/faults/early_strobe.patch`` ends the settling
count one tick short. Applied to a scratch copy, it made the same bench
report 29 failures, so the row logic_bench is missed. Each of the 28
strobes that follow a code change came 4 pulses after it, and the third
strobe of the pass with ``top_amp`` at 0111 came 5 periods after the one
before. The dies gave the same pass bits as without the fault, so only the
check of the strobe times catches it.

7 Implementation
----------------

``flow/run.sh`` takes the sequencer through the kit's stock OpenROAD flow
for ihp-sg13g2 up to detailed routing, with synthesis through
``read_slang``. Timing is driven at the slow (1.08 V, 125 C) and the fast
(1.32 V, -40 C) corner of the standard cells, with a 50 MHz CLK, 0.1 ns of
clock uncertainty, 5 % derates early and late on cells and nets, and
inputs and outputs budgeted 4 ns of the period outside the block. The
slack is then taken from parasitics that OpenRCX extracts from the routed
nets with the platform's one rules file, at both corners. The script is
the ``flow`` bench of ``signoff/tx.toml`` (rows flow_route and
flow_setup_slow to flow_hold_fast), and it works in ``build/flow/``.

The flow bench (``signoff sim signoff/tx.toml flow --corner tt``, run on
commit d8cda85) gave the figures below. The die is 110 um square with a
70 um square core. Synthesis gave 127 cells (2197 um2, 24 of them
registers), and 138 instances were placed at 55 % utilization after the
clock tree and two hold buffers. The run took 57 s of CPU and 46 s of wall
time. An earlier run on commit 7fa0b8b gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - Figure
     - Value
     - Limit
   * - route violations after detailed routing
     - 0
     - at most 0
   * - setup slack, slow corner
     - 4.954 ns
     - at least 0
   * - hold slack, slow corner
     - 0.229 ns
     - at least 0
   * - setup slack, fast corner
     - 5.512 ns
     - at least 0
   * - hold slack, fast corner
     - 0.097 ns
     - at least 0

The worst setup path at the slow corner runs from the strobe toggle,
launched on the CLK fall, to the CMP_CLK port. The worst hold path at the
fast corner is the shift of the pass bits, between two registers on the
same clock branch.
