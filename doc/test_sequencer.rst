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
comparator's decision. Every register is cleared by the asynchronous
reset ``rst_n``, which leaves DATA 0, AMP 0000, CMP_CLK 0 and both pass
outputs 0. TEST_EN is driven by the tester, not by the sequencer.

2 Ports
-------

The ports of the sequencer are listed below. Inputs are sampled on the
rising edge of CLK.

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
