..  --------------------------------------------------------------------------
..  design_review.rst    Faults found in the plan and their cover
..  --------------------------------------------------------------------------

1 Review of the plan
====================

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it by hand. Each fault that
held is listed below with its fix and the run that shows it gone or open.
Rows 12 and 13 come from a second reading of the plan. The status column
is taken from the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 24 15 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - One steering pair over a shared tail node charges that node between
       pulses, and the next pulse loses about a one-unit charge, so the
       -12 to -18 dB step comes out at 11 to 19 dB.
     - high
     - A slice of the pair in every unit cell, both gates low between
       pulses.
     - ``steps`` bench, each code after 20 ns and after 2 us of idle
     - Gone at the corners, open under mismatch: every step lies between 4.69 and 6.34 dB at tt, ss_cold and ff_hot, and between 4.60 and 7.00 dB over the 20 mismatch samples at tt except one, where the last step reads 3.69 dB (steps bench, extracted driver, CI run of the README; 1.20, pending).
   * - 2
     - A one-sided current pulse keeps its charge at DC and leaves 23.6 to
       26.5 dB of rejection in 960 to 1610 MHz, and the supply scaling of
       the tap widens it past 100 ps at ff_hot.
     - high
     - Bi-phase doublet split at the mid tap CLKH, tap current partly taken
       from VDD through a kit resistor.
     - ``pulse`` bench at every corner (rejection, width); crossings
     - Gone: rejection of 31.9, 28.5 and 36.5 dB at tt, ss_cold and ff_hot (pulse bench, extracted driver, CI run of the README), against 24 dB.
   * - 3
     - The swing budget took the peak-to-peak as twice the first peak with
       k of 0.8 to 0.9, where the decaying ring gives 0.66.
     - medium
     - Budget from 4·I·X·k with k of 0.66, 360 mV pp at ss_cold on the
       schematic.
     - ``pulse`` bench, vpp at ss_cold
     - Gone: 456 mV pp at ss_cold (pulse bench, extracted driver, CI run of the README), against the budget's 360 mV.
   * - 4
     - 40 pF of decoupling droops the rails by 130 to 180 mV during a pulse.
     - high
     - 151 pF of MOS decoupling in the top level, damping only in a separate
       R-C branch.
     - ``pulse`` bench prints ``droop_mv``
     - Open: droop of 58 mV at tt, 51 mV at ss_cold and 67 mV at ff_hot (pulse bench, extracted driver, CI run of the README), against the budget's 40 mV. No row judges it; it stands in ``signoff/pending`` (supply_droop).
   * - 5
     - 50 mV of current-source headroom at ss_cold is less than the ripple
       low and the droop together.
     - medium
     - Pair slices of 150 um a unit and the larger decoupling.
     - ``ripple`` bench at ss_cold
     - Open at every corner: the ripple moves the peak by 1.56, 3.39 and 2.15 dB at tt, ss_cold and ff_hot (ripple bench, extracted driver, CI run of the README); the current source works below saturation. Pending.
   * - 6
     - VDET up to 0.65 V starves the PMOS input pair of the comparator at
       ss_cold, so decisions take microseconds.
     - high
     - VDET with pulses off at 0.15 to 0.25 V, below 0.35 V at 0 dB.
     - ``testmode`` bench at ss_cold (undecided outputs fail the run)
     - Gone: VDET with pulses off is 174, 205 and 225 mV at ss_cold, tt and ff_hot, and at most 250 mV at 0 dB, and every strobe decided (testmode bench, extracted driver, CI run of the README). The comparator decides within 5.08 ns at ss_cold with 0.1 mV of overdrive (comparator_decision, comparator bench, schematic, same run).
   * - 7
     - At ff_hot a 3 ns window gives only 5.6 mV of detector rise.
     - medium
     - Window of 1.5 to 2 ns, coupling of at least 0.85, rise budget at
       ff_hot.
     - ``testmode`` bench at ff_hot, ``detect`` block bench
     - Gone: the rise off to -6 dB is 11.9, 9.5 and 11.2 mV at ss_cold, tt and ff_hot (testmode bench, extracted driver, CI run of the README), and the window is 1.58 to 1.84 ns wide over the corners (detect block bench, schematic, same run).
   * - 8
     - The hold node starts high after the operating point, and a trip
       search started early brackets the wrong level.
     - medium
     - Hold node held at VSS while TEST_EN is 0, test mode entered from
       mission mode, 20 pulses before each strobe.
     - ``testmode`` bench, which raises TEST_EN one CLK period into the run
     - Gone: the hold node is held at VSS while TEST_EN is 0, and the testmode bench enters test mode one period into the run and waits 6 pulses before the first strobe, with no decision error at any corner or sample (testmode bench, extracted driver, CI run of the README).
   * - 9
     - A ripple sweep in 6.25 ns steps never lands just after a ripple
       edge, and a 16 us run costs 18 CPU minutes.
     - medium
     - Short runs in a ``.control`` loop, eight phases plus 0.25 ns steps
       over 2 ns after each edge.
     - ``ripple`` bench
     - Gone: the ripple bench runs 24 phases, 0.25 ns apart over 2 ns after each edge (phases_run = 24).
   * - 10
     - A bare 4 ns FFT has bins every 250 MHz and misreads the rejection
       band.
     - medium
     - Zero padding to 100 ns, a 10 MHz grid that holds 0.96 and 1.61 GHz.
     - pytest ``test_rejection_peak_between_coarse_bins``
     - Gone: the pytest case passes.
   * - 11
     - The CPU budget left out the trip search, the ripple edges and the
       planted faults.
     - medium
     - Trip search as staircases, the ripple loop, the pulse bench timed
       first.
     - CPU times in the README
     - Open: the steps, ripple and testmode benches are over their CPU budgets, and the whole CI took 120.6 minutes against the aim of 30, on a machine about twice as slow as that of the run before (README, section 2.3).
   * - 12
     - With the group of four dead, code 1111 drives four units and still
       clears a 0 dB threshold of the trip plus 7.5 mV, so a die 6 dB low
       passes.
     - high
     - The tester finds the -6 dB trip too and sets the 0 dB threshold
       2.5 mV above it. A pass with AMP[3] held low must read 0.
     - ``testmode`` bench, figure ``dead_group_errors``
     - Gone: a pass with AMP[3] held low reads 0 at the three corners and in the 8 samples (dead_group_errors, testmode bench driven by the sequencer, extracted driver, CI run of the README). The miss at ff_hot in the run before came from the comparator's memory of its last decision, removed by buffering its output latch (1.21).
   * - 13
     - A sequencer that steps all three codes in one pass gives the tester
       no time to move VTH between codes.
     - medium
     - VTH is constant during a pass. The tester repeats the pass for each
       threshold and keeps only the bit of the matching code.
     - ``testmode`` bench runs its passes this way; the sequencer's
       bench on the model
     - Gone: the sequencer strobes once for each code of a pass while the tester holds VTH, and shifts out three bits; its bench on the model checks codes, strobe times and pass bits (logic_bench), and the testmode bench on transistors runs with the sequencer's RTL through d_cosim (CI run of the README).

2 Review of the first chain and of its revision
===============================================

Rows 14 to 19 come from a review of the first whole chain at typical, its
netlists, benches, sign-off logs and waveforms, and rows 20 to 24 from a
second reading of the revised plan. The status column names the run that
shows each fault gone or open. Figures marked "extracted" come from the
chain with the drawn driver, extracted by Magic with its fingers merged.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 24 15 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 14
     - The P gate opened 175 ps before START at ff_hot while the tail node
       floated, so the node charged from OUTP, and N rose only 9 ps before
       STOP, so OUTN carried only the recharge after the pulse. The
       doublet rested on parasitic capacitance.
     - high
     - A keeper holds every unit's tail node at VR, the cut-off level of an
       open pair slice, whenever the two switches are not both on. The mid
       tap is a copy of the end tap's output stage, so the P and N crossing
       follows the STOP edge. The P share and the charge outside the pulse
       are printed for a unit of every group.
     - ``pulse`` bench, rows ``pulse_p_share`` and ``pulse_outside``
     - Partly open. The OUTP share is 0.47 to 0.50 at tt and ff_hot and 0.37 to 0.56 at ss_cold, against 0.4 to 0.6, and the charge outside the pulse is at most 0.061 (pulse bench, extracted driver, CI run of the README). The share row is pending at ss_cold.
   * - 15
     - The current source worked in triode at ss_cold (drain at 120 mV),
       so the swing followed supply and process and the ripple moved the
       peak by 3.8 dB.
     - high
     - Source of 1000 um by 1 um with its replica scaled alike (3.33 um by
       1 um, 2.3 % of unit current at one sigma by the kit's mismatch
       parameters), 300 um switches and a 200 um pair, and a local VB
       filter in every unit.
     - ``pulse`` bench (``drain_margin_mv``), ``ripple`` bench at ss_cold
     - Open. The source's drain sits 104 to 129 mV below saturation at every corner (pulse bench, extracted driver, CI run), and the ripple moves the peak by 1.56, 3.39 and 2.15 dB at tt, ss_cold and ff_hot (ripple bench, same run). Pending.
   * - 16
     - The steps ran at tt only, the top step read 5.07 to 5.80 dB, and
       the group of four had a narrower gate window than the others.
     - medium
     - Steps at every corner nominal as project rows, beside the locked
       mismatch rows at tt. Each group drives pre-drivers in proportion
       to its units, and the four groups agree within 0.6 ps of width.
     - ``steps`` bench, rows ``steps_corners_*`` and the locked step rows
     - Gone at the corners: 4.69 to 6.34 dB over the three steps at tt, ss_cold and ff_hot (steps bench, extracted driver, CI run). Open under mismatch: one of 20 samples reads 3.69 dB for the last step (1.20, pending).
   * - 17
     - The width row read the overlap of two switch gates, while the
       source current's width at half maximum was 68.5 ps at ff_hot.
     - medium
     - ``pulse.width_ps`` is the full width at half maximum of the source
       current, in units xu0, xu1, xu2 and xu4.
     - ``pulse`` bench, crossings
     - Gone: the FWHM of the source current is 84.2 to 92.8 ps over the corners and units (pulse bench, extracted driver, CI run). Not yet run under mismatch.
   * - 18
     - The tank inductor had uncoupled halves, so a 6.5 GHz common-mode
       ring reached the single-ended detector, and a weak OUTN half
       escaped the test.
     - medium
     - Coupled halves (2 x 46.25 pH, k of 0.6, 148 pH differential), a
       follower pair that loads OUTP and OUTN alike, and a testmode case
       with OUTN held at the supply.
     - ``testmode`` bench, row ``weak_outn_caught``; ``detect`` bench
     - Partly open. The load of OUTP and OUTN differs by 0.004 to 0.028 % (detect bench, schematic). The case with OUTN held at the supply reads 1 at every corner (weak_outn_caught, testmode bench, extracted driver, CI run), so a dead OUTN half still escapes. Pending.
   * - 19
     - The testmode bench took 27 CPU minutes a run, and CI 61 minutes.
     - medium
     - 49 clock periods (entry 6, searches of 11 and 10 bits, 5 pulses of
       settling for each code), three saved vectors, and the default sparse
       solver (1.35); a run that still stops with a time step too small runs
       once more with 10 aF on every node (1.36).
     - CPU table and CI wall time in the README
     - Open: 1570 to 2030 s of CPU a testmode run on one deck, and 2046 to 2390 s for the three samples that ran the second deck (CI run, on a machine about twice as slow as that of the run before, which gave 744 to 870 s), against the 10 minutes; the bench went over with the comparator of 1.32 to 1.34. CI took 120.6 minutes against the aim of 30 (README, section 2.3).
   * - 20
     - A switched gate on the current-defining device would collapse its
       rail in test mode and compress the steps.
     - high
     - The source keeps a static gate. Its drain kick stays on its own
       filtered gate (1 kohm into 17 pF in every unit).
     - ``steps`` bench at three corners, ``testmode`` bench
     - Gone: the steps hold at the three corners (4.69 to 6.34 dB), and the test mode decides without error at every corner and sample (steps and testmode benches, extracted driver, CI run).
   * - 21
     - With a coupled inductor each output carries half of the ring, and
       the -6 dB rise would fall to 1 to 4 mV at ff_hot.
     - high
     - The detector takes both outputs through a follower pair on one
       source.
     - ``testmode`` bench at ff_hot
     - Gone: the -6 dB rise is 11.2 mV at ff_hot against 5 mV (testmode bench, extracted driver, CI run), the -6 dB ring of ff_hot reaches 92.0 mV at the follower gate against 85 mV (detect bench, schematic, same run), and the dead-group pass reads 0 at every corner and sample.
   * - 22
     - STOP formed as not(CLKD·DATA) lets both switches conduct when DATA
       rises while CLK is high.
     - high
     - STOP = (not CLKD)·DATA, a NOR of CLKD and DATAB. The pulse bench's
       pattern changes DATA while CLK is high in both directions.
     - ``pulse`` bench, third pulse
     - Gone: the third pulse of the pulse bench, after DATA fell and rose while CLK was high, keeps the swing of the second within 0.2 % with no pulse error at every corner (pulse bench on the schematic, 1.16); no pulse error in the CI run.
   * - 23
     - N rising before P falls with slow edges puts the crossing late, and
       N closing one gate after STOP recharges the tail node.
     - medium
     - N opens from CLKH directly and P closes one inverter later, so both
       gates are high at the crossing. The keeper holds the tail node, and
       the recharge after STOP is counted by ``pulse.outside_frac``.
     - ``pulse`` bench, P share and charge outside
     - Gone for the charge outside (at most 0.061, pulse bench, extracted driver, CI run). The crossing itself follows the STOP edge, and its place at ss_cold is what row 14 leaves open.
   * - 24
     - Ten CPU minutes at 24 s a period buy 25 periods, against the 32 to
       72 that the procedure needed.
     - medium
     - Hold node at 5 pulses of settling, 49 periods, about 13 to 22 CPU s
       a pulses-on period.
     - CPU table in the README
     - Open: 49 periods in 744 to 870 s of CPU a run on one deck (testmode bench, CI run), over the 10 minutes since the comparator of 1.32 to 1.34 joined the chain.

2 Review of the drawn chain
===========================

A second review measured the tail stack of the drawn chain during a 0 dB
pulse, on the schematic chain with one edge, and the test path in block
runs. Its faults are listed below. The status column names the run that
shows each fault gone or still open. Rows 34 to 36 and 43 belong to the
test path and stay open in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 24 15 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - Every device of the tail stack works in triode. At the ss_cold peak
       (8.1 mA a unit) the source has 136 mV against 201 mV of saturation
       voltage, and a 25 mV supply step moves the peak by about 1.8 dB.
     - high
     - Stack sum closed at ss and 1.08 V at -20 and 85 C with at least
       50 mV of margin, by less current for the same antenna swing, one
       switch, a wider pair and local decoupling.
     - ``pulse.drain_margin_mv`` (row drain_margin) at every corner,
       ``ripple`` bench
     - Open: the restacked unit (2000 um source, local decoupling) still
       has -106 to -128 mV of margin at the corners (pulse bench, extracted driver, CI run of commit ea799de).
       One switch, a tank tap and the other levers are recorded in
       ``doc/failures.rst`` 1.42 to 1.44. The drain margin row and the
       ripple row stand in ``signoff/pending`` with their figures.
   * - 26
     - At ss, 1.08 V and 85 C the swing is 212 mV pp, inside the range
       but outside the three corners.
     - high
     - Locked rows output_swing_low_hot and gps_rejection_low_hot at
       1.08 V and 85 C for each corner's process.
     - ``pulse`` bench at 1.08 V and 85 C
     - Gone: 414.3, 366.6 and 320.5 mV pp at 1.08 V and 85 C for the tt,
       ss and ff processes, rejection 29.3 to 30.5 dB (pulse bench, extracted driver, CI run of commit ea799de).
   * - 27
     - The units' own gate drivers collapse the local rails (53 mV of
       droop and 39 mV of VSS bounce at ss_cold).
     - high
     - Local decoupling sized from a charge count of each gate edge, rail
       loss at the peak at most 40 mV.
     - ``pulse.rail_loss_mv`` (row rail_loss)
     - Open at ff_hot only: 2,400 um by 2 um of MOS decoupling in each
       unit holds the rail loss to 30.2 to 39.3 mV at tt and ss_cold and
       44.1 mV at worst at ff_hot (pulse bench, extracted driver, CI run of commit ea799de); the row
       stands in ``signoff/pending``.
   * - 28
     - At ss_cold both steering windows are open for most of the pulse, so
       the OUTP share is 0.37.
     - high
     - P fall and N rise from one edge of the mid tap through matched
       gates, crossing at the middle of the current within 8 ps.
     - ``pulse.crossing_ps``, ``pulse.p_share``
     - Open: the crossing lies within 8 ps at ss_cold (-5.3 to 1.7 ps) but
       up to 14.0 and 18.1 ps early at tt and ff_hot, and unit u1 has a
       share of 0.045 at ss_cold (pulse bench, extracted driver, CI run of commit ea799de). Only
       group 1's gating was resized (row 45).
   * - 29
     - 150 fF on one START gate takes 32 % of that unit's 6.5 GHz drive,
       and 12 ps of timing mismatch gives the 3.69 dB step of sample 20.
     - high
     - The source sets the current, so the swing follows the doublet's own
       1.6 % a picosecond.
     - ``steps`` bench, 20 samples
     - Open with row 25: the two switches' gate ramps still set the
       current. step_6_12 misses in sample 11 (8.394 dB, steps bench,
       CI run of commit ea799de); step_12_18 is met over the 20 samples (4.857 to 7.050 dB).
   * - 30
     - About 77 mA peak on output trees of about 11 ohm a side, VSS on
       Metal1 only, single-cut stacks to the unit drivers, and no
       resistance in the extraction.
     - high
     - TopMetal or wide Metal5 with via arrays, at most 1 ohm to the
       farthest unit and 0.1 ohm on each supply, lumped at the driver's
       pins in the top level.
     - layout document, ``pulse`` bench with the resistors
     - Gone: at most 0.515 ohm to the farthest unit and 0.070 ohm on a
       supply, computed in ``doc/driver_layout.rst`` and placed at the
       driver's pins in the top level and the driver bench.
   * - 31
     - A drive track couples 29.3 fF to OUTN and 5.9 fF to OUTP.
     - medium
     - Shield tracks on both sides of the output band, imbalance at most
       2 fF.
     - extracted netlist
     - Gone: VSS shields on both sides of the output band, largest
       imbalance 0.13 fF (N2), from the extraction in
       ``doc/driver_layout.rst``.
   * - 32
     - Each single unit sits 75 um off the array centre, the end dummies
       are 25 um from the matched devices, and the layout script carries
       a device library, a generator and a router.
     - medium
     - Split single units or a document that gives the distances, dummies
       beside the matched devices, a literal script.
     - layout document, GDS
     - Partly gone: the script is literal, and the document gives the
       single units' distance (140 um from the centre, point-symmetric).
       Open: the dummies stand 11 to 41 um from the end units' outer
       devices and none are beside the matched stack.
   * - 33
     - The extracted driver swings -4.5 to +13.6 % against its schematic
       with no recorded cause, and the tank is not retuned for it.
     - medium
     - Trace the difference and retune the tank to within 2 % of 6.5 GHz
       at tt.
     - ``driver`` bench, ``pulse`` bench
     - Gone: the kit's estimate of junction areas in the schematic slows
       the pre-drivers (``doc/failures.rst`` 1.46), and the tank with
       32 um MIM capacitors gives a pulse peak at 6.44 GHz at tt (pulse bench, extracted driver, CI run of commit ea799de).
   * - 34
     - The follower pair sums the ring power of both halves, so a die with
       OUTN held at the supply reads twice a good die's rise and passes.
     - high
     - Half select in the detector and the sequencer, a 0 dB pass for
       each half.
     - ``testmode`` bench, weak_outn_caught
     - Open (test path).
   * - 35
     - After 6 entry pulses the hold node is 11.1 mV short at the first
       strobe at ss_cold, so the pulses-off trip can come out 2.4 mV low.
     - medium
     - A 12-pulse entry wait, separate from the 5-pulse code wait.
     - ``testmode`` bench, ``detect`` bench
     - Open (test path).
   * - 36
     - Decisions after 8 ns came from the bench's own read of CMP_OUT,
       while the sequencer samples about 10 ns after the strobe.
     - low
     - The bench reads the sequencer's pass bit.
     - ``testmode`` bench
     - Open (test path).
   * - 37
     - ``make frame`` on a fresh clone stops at once, because the frame
       target does not build the extraction that the configuration lists.
     - medium
     - The frame target builds the merged extraction.
     - a fresh-clone run of ``make frame``
     - Gone in the Makefile; the fresh-clone run is recorded in the README.
   * - 38
     - CI took 71.5 minutes and 24,073 CPU seconds, and three testmode
       samples ran a second deck.
     - medium
     - CI at 45 minutes, no run above 15 CPU minutes, no retry deck.
     - CPU table in the README
     - Partly gone: no retry deck, and no testmode run above 15 CPU
       minutes (740 to 829 s); open: CI took 59.8 minutes, and the pulse,
       steps and ripple benches are over their budgets (CI run of commit
       08fa695, README section 2.3).
   * - 39
     - With the switches below the source, the source's own source node
       floats between pulses and kicks VB at each pulse, so a test-rate
       pulse comes out about 0.8 dB above a mission pulse.
     - high
     - That stack is ruled out. Peaks after 20 ns and 2 us of idle, and at
       50 MHz and 500 kHz, must agree within 0.3 dB.
     - ``pulse`` bench memory figures
     - Open: that stack is not used, and the pulse bench prints the
       memory figures, which miss at 1.37 to 1.91 dB through the keeper
       level VR (pulse bench, extracted driver, CI run of commit ea799de; ``doc/failures.rst`` 1.45).
   * - 40
     - In the same stack STOP no longer ends the current, and about 28 %
       of a half's charge reaches OUTN during the lag.
     - high
     - Ruled out with row 39.
     - ``pulse`` bench share
     - Gone: that stack is not used.
   * - 41
     - A pair slice of 400 to 600 um still takes 0.64 to 0.67 V of Vgs,
       and 900 um adds four and a half times the drain capacitance.
     - high
     - Close the stack sum at both temperatures first, with less current
       for the same antenna swing as the first lever.
     - ``pulse`` bench at 1.08 V and 85 C
     - Open with row 25: a 400 um pair gave 356.7 mV against 324.6 mV at
       ss_cold on the schematic and lowered the OUTP share
       (``doc/failures.rst`` 1.44), so it was not kept.
   * - 42
     - A 0.5 ohm supply limit alone drops 38.5 mV at 77 mA.
     - high
     - Supplies at most 0.1 ohm, local decoupling from a charge count.
     - layout document, row rail_loss
     - Partly gone: the supplies have 0.057 and 0.070 ohm and each unit
       has its decoupling; the rail loss misses at ff_hot (row 27).
   * - 43
     - A half select that turns one follower off lowers the pulses-off
       level by 20 to 28 mV, so each half would need its own trip search.
     - high
     - The select grounds the deselected follower's gate ring to its bias,
       so one pulses-off trip serves both halves.
     - ``testmode`` bench CPU time
     - Open (test path).
   * - 44
     - Fingers merged with ng lose the kit's fringe capacitance, which hid
       a detector that the supply's droop pulled below its pulses-off level.
     - high
     - m = N; hold capacitor on VDD; filtered test supplies.
     - merge_swing, ``testmode`` bench
     - Gone (``doc/failures.rst`` 1.49 to 1.51).
   * - 45
     - Group 1's drawn tracks carry twice u0's wiring, so u1 fired 28 ps
       late and the 0 dB code lost coherence at ss_cold.
     - high
     - Group 1's gating scaled for its tracks.
     - rows steps_corners_0_6, crossing_offset
     - Gone for the step (``doc/failures.rst`` 1.54).
   * - 46
     - The model scaled the source current by the pair's share, but the
       pair current peaks higher and ends sooner: the peak lay 1.1 to
       1.3 dB off.
     - medium
     - Pulse taken from the pair current.
     - row model_agreement
     - Gone (``doc/failures.rst`` 1.55).
