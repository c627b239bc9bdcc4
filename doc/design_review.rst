..  --------------------------------------------------------------------------
..  design_review.rst    Faults found in the plan and their cover
..  --------------------------------------------------------------------------

1 Review of the plan
====================

The plan was reviewed against the specification before any circuit was
designed, by working concrete cases through it by hand. Each fault that
held is listed below with its fix and the run that shows it gone or open.
Rows 12 and 13 come from a second reading of the plan. The status column
is taken from the sign-off run recorded in the README.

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
     - Gone on the schematic: every step lies between 5.07 and 6.24 dB over the 20 mismatch samples at tt, worst of both idles (steps bench, sign-off run of the README).
   * - 2
     - A one-sided current pulse keeps its charge at DC and leaves 23.6 to
       26.5 dB of rejection in 960 to 1610 MHz, and the supply scaling of
       the tap widens it past 100 ps at ff_hot.
     - high
     - Bi-phase doublet split at the mid tap CLKH, tap current partly taken
       from VDD through a kit resistor.
     - ``pulse`` bench at every corner (rejection, width); crossings
     - Gone on the schematic: rejection of 32.1, 29.9 and 32.7 dB at tt, ss_cold and ff_hot (pulse bench, sign-off run of the README), against 24 dB.
   * - 3
     - The swing budget took the peak-to-peak as twice the first peak with
       k of 0.8 to 0.9, where the decaying ring gives 0.66.
     - medium
     - Budget from 4·I·X·k with k of 0.66, 360 mV pp at ss_cold on the
       schematic.
     - ``pulse`` bench, vpp at ss_cold
     - Gone on the schematic: 551 mV pp at ss_cold (pulse bench, sign-off run of the README), against the budget's 360 mV.
   * - 4
     - 40 pF of decoupling droops the rails by 130 to 180 mV during a pulse.
     - high
     - 151 pF of MOS decoupling in the top level, damping only in a separate
       R-C branch.
     - ``pulse`` bench prints ``droop_mv``
     - Open: droop of 51 mV at tt, 39 mV at ss_cold and 62 mV at ff_hot (pulse bench, sign-off run of the README), against the budget's 40 mV. No row judges it.
   * - 5
     - 50 mV of current-source headroom at ss_cold is less than the ripple
       low and the droop together.
     - medium
     - Pair slices of 150 um a unit and the larger decoupling.
     - ``ripple`` bench at ss_cold
     - Open at ss_cold: the ripple moves the peak by 4.15 dB there (ripple bench with the 302 pF branch); the current source works in triode at 1.08 V. Pending.
   * - 6
     - VDET up to 0.65 V starves the PMOS input pair of the comparator at
       ss_cold, so decisions take microseconds.
     - high
     - VDET with pulses off at 0.15 to 0.25 V, below 0.35 V at 0 dB.
     - ``testmode`` bench at ss_cold (undecided outputs fail the run)
     - Gone on the schematic: VDET with pulses off is 170, 207 and 235 mV at ss_cold, tt and ff_hot, and every strobe decided (testmode bench, sign-off run of the README). The decision time at ss_cold is not recorded yet (pending under tester_procedure).
   * - 7
     - At ff_hot a 3 ns window gives only 5.6 mV of detector rise.
     - medium
     - Window of 1.5 to 2 ns, coupling of at least 0.85, rise budget at
       ff_hot.
     - ``testmode`` bench at ff_hot, ``detect`` block bench
     - Gone for the rows: the rise off to -6 dB is 9.5, 12.6 and 23.2 mV at ss_cold, tt and ff_hot (testmode bench, sign-off run of the README). The window misses its 1.5 to 2 ns budget at ss_cold (2.25 ns) and ff_hot (1.47 ns) in the detect block bench.
   * - 8
     - The hold node starts high after the operating point, and a trip
       search started early brackets the wrong level.
     - medium
     - Hold node held at VSS while TEST_EN is 0, test mode entered from
       mission mode, 20 pulses before each strobe.
     - ``testmode`` bench, which raises TEST_EN one CLK period into the run
     - Gone on the schematic: the hold node is held at VSS while TEST_EN is 0, and the testmode bench enters test mode one period into the run and finds the trip after 20 pulses, with no decision error at any corner (sign-off run of the README).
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
     - Open: the steps, ripple and testmode benches are over their CPU budgets (README, section 2.1).
   * - 12
     - With the group of four dead, code 1111 drives four units and still
       clears a 0 dB threshold of the trip plus 7.5 mV, so a die 6 dB low
       passes.
     - high
     - The tester finds the -6 dB trip too and sets the 0 dB threshold
       2.5 mV above it. A pass with AMP[3] held low must read 0.
     - ``testmode`` bench, figure ``dead_group_errors``
     - Gone on the schematic: a pass with AMP[3] held low reads 0 at every corner and sample run (dead_group_errors = 0, testmode bench, sign-off run of the README).
   * - 13
     - A sequencer that steps all three codes in one pass gives the tester
       no time to move VTH between codes.
     - medium
     - VTH is constant during a pass. The tester repeats the pass for each
       threshold and keeps only the bit of the matching code.
     - ``testmode`` bench runs its passes this way; the sequencer is not
       built yet (pending)
     - The tester follows it (constant VTH a pass, only the matching bit judged); the sequencer is not built (pending).
