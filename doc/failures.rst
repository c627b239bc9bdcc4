..  --------------------------------------------------------------------------
..  failures.rst    Design failures met while building, with cause and fix
..  --------------------------------------------------------------------------

1 Design failures
=================

Each failure below was seen in a simulation of the schematic. The run that
showed it is named, together with the cause and the fix. Runs named
"debug deck" are copies of a deck that signoff wrote, cut to the first
nanoseconds after one clock edge and run with ngspice on one thread.

1.1 Tail pulses lost in the gating chain
----------------------------------------

Run: pulse bench at tt (``signoff sim signoff/tx.toml pulse --corner tt``)
on the first whole-chain cut, which followed the architecture: PULSE and
STEER from the edge combiner, G = PULSE·AMP, P = PULSE·STEER·AMP and
N = PULSE·not STEER·AMP through the tail drive and two inverters in each
unit. No output pulse came out, and the gate of the tail switch rose to
0.6 V only.

Cause: the 93 ps PULSE and its halves (about 45 ps) crossed eight gates
before they reached the switch and pair gates. An inverter of the kit with
a fanout of four switches in about 45 ps at tt (a ten-stage inverter chain
run by hand in ngspice), so a pulse narrower than about two of these delays
shrinks at every gate and dies.

Fix (first step): no half-width pulse travels any more. STEER rises well
ahead of PULSE, P = STEER·AMP, and N = not STEER·AMP·(PULSE + PULSEL),
where PULSEL is PULSE delayed, so only the full pulse is narrow. The chain
then worked at tt, with PULSE widened to 145 ps at the combiner.

1.2 Tail pulse too wide, and lost at ss_cold and in supply dips
---------------------------------------------------------------

Runs: pulse bench at tt, ss_cold and ff_hot, and ripple bench at tt, after
the first step of fix 1.1. The gate pulse was 170 to 180 ps at tt and
186 ps at ff_hot (the row allows 70 to 100 ps), no pulse came out at
ss_cold, and the pulse sent 1 to 2 ns after a falling ripple edge lost
16.8 dB of its peak at tt.

Cause: the same erosion as in 1.1. The combiner's NAND3 and three
inverters, and the four gates to the switch, pass a pulse cleanly only from
about 130 to 140 ps at tt, so the pulse had to start wide. At ss_cold, or
when the supply dips by 50 to 75 mV, the gates slow down and the same pulse
becomes a runt.

Three attempts to narrow the pulse in that structure, each a debug deck at
tt:

1. Starving sink of the CLKD stages at 3.8 um instead of 3.5 um (PULSE of
   108 ps at the combiner): PULSE peaked at 0.96 V and no unit switched.
2. G gated by PULSE and PULSEL together, to cut the front of a wide
   PULSE: their overlap of 51 ps did not pass the NAND3.
3. Sink at 3.65 um, a stronger combiner output stage and a unit inverter
   skewed to fall faster: the four-unit group reached 85 ps, but the
   one-unit group peaked at 0.71 V, and a 75 mV lower supply killed the
   pulse in all groups.

Fix: the tail pulse is no longer carried by any signal. Each unit has two
series switches, and the tail conducts only while both are on. The START
switch closes at the rising clock edge (START = CLK·DATA), and the STOP
switch opens at the end tap (STOP = not CLKD). This is the same
edge-combining AND, CLK·not CLKD, formed by the switches themselves. Every
signal on the way is now at least 130 ps wide, the width is set by the
delay-line tap alone, and the two switches share the 0.1 V that one switch
had (200 um each). With the sink at 3.55 um the pulse bench gave 92.6 ps at
tt, 99.2 ps at ff_hot and 91.9 to 94.1 ps at ss_cold, with no pulse error
at any of the three corners.

1.3 Steering halves overlapping
-------------------------------

Run: debug deck at tt, first cut of fix 1.2. The pair gate NG rose 108 ps
before PG fell, so both halves of the pair conducted for the whole tail
pulse and the output was mostly common-mode.

Cause: NSTEER rose straight from CLKH through a NAND3 and an inverter,
while PSTEER fell through an extra inverter (CLKHB), and the steering
gates had been sized for a lighter load, so one stage cost about 75 ps.

Fix: NSTEER takes CLKH through the same extra stage (CLKHD), the steering
NAND3 gates are larger, and the CLKH tap was set by rejection. Debug decks
at tt with the CLKH sink at 3.6, 4.0, 4.3 and 4.6 um gave 22.6, 28.8,
31.8 and 33.1 dB. The sink is 4.5 um.

1.4 Supply droop above its budget
---------------------------------

Run: pulse bench after fix 1.2, which prints droop_mv = 62 at tt, 76 at
ff_hot and 45 at ss_cold on the internal VDD, against 40 mV in the
architecture's budget. The two switches of each unit double the gate charge
of the tail. The damping branch of fix 1.6 also holds charge for the
pulse, and with its first 151 pF the droop fell to 52 mV at tt, 63 mV at
ff_hot and 40 mV at ss_cold (pulse bench). No row of the specification
judges the droop. With the branch at 453 pF the sign-off run recorded in the
README gave 51 mV at tt, 39 mV at ss_cold and 62 mV at ff_hot.

1.5 Time step too small at ss_cold
----------------------------------

Run: pulse bench at ss_cold with ``.tran 5n`` (a maximum step of 5 ns, to
save time in the idle stretches). ngspice stopped with "Timestep too small"
at the clock edge at 4.5 us. The pulse bench keeps ``.tran 1n``, with which
the same run completed. The frame, steps and supply benches, which run at
tt only, keep ``.tran 5n``; at tt the step figures moved by at most
0.004 dB against ``.tran 1n``.

1.6 Pulse peak following the supply ripple
------------------------------------------

Runs: ripple bench at tt, ss_cold and ff_hot (``signoff sim
signoff/tx.toml ripple --corner tt``) after fix 1.2. The largest peak shift
was 2.08 dB at tt, 6.57 dB at ss_cold and 1.34 dB at ff_hot, against 1 dB.

Cause: two effects add. The START path has five more static gates than
the STOP path, whose extra delay came from starved stages fed almost
entirely by the bias mirror. Static gates slow down when the supply dips
and the starved stages do not, so the pulse narrowed with the supply (66,
80 and 89 ps at the dip, at rest and at the peak of the ripple, debug deck
at tt), and an 85 ps pulse sits on the steep side of the tank's response.
Then the package loop (1 nH) rings with the decoupling near 0.4 GHz, and a
ripple edge overshoots by 78 %, so the worst phases are 1 to 1.5 ns after
each edge.

Attempts, each a debug deck with one pulse at the worst phases, or the
ripple bench where named:

1. A damping branch of 2.6 ohm and 151 pF across the supply: the worst
   shifts at tt went from +1.54 and -2.07 dB to +1.20 and -1.54 dB. Kept,
   and enlarged in step 4.
2. The START path shortened by four gates and the starved stages sped up,
   so that both edges cross about the same number of static gates: the
   width was 86 ps at tt, but the rejection stayed between 24.6 and
   25.1 dB for any CLKH tap. Not kept.
3. Four more gates in the STOP path and two in the CLKH path, with the
   starved stages at 8 um: at tt a change of the supply by -40 and +40 mV
   moved the swing by 0 and +2 % (before: -9 and +10 %), but the width
   spread to 64 ps at ff_hot and 132 ps at ss_cold. Not kept.
4. Starving current taken partly from VDD, as the architecture asks: the
   kit rppd resistor of the delay line shortened from 1000 to 350 um
   (about 4 uA at 1.2 V, 40 % of the current) and the bias mirror's share
   halved, with the sinks retuned (3.85 um for CLKD, 4.6 um for CLKH).
   A supply change of -40 and +40 mV then moved the swing by -5 and +6 %
   at tt, and the width stayed within 81 to 95 ps over the corners (pulse
   bench). Together with the damping branch at 302 pF the ripple bench gave
   1.07 dB at tt, 4.15 dB at ss_cold and 0.93 dB at ff_hot. Kept, with the
   damping branch at 453 pF.

With the branch at 453 pF the sign-off run recorded in the README gave
0.998 dB at tt, which meets the row by 0.2 %, so the margin at tt is nil,
0.85 dB at ff_hot and 3.80 dB at ss_cold. The row stays on the pending
list for ss_cold, where the tail current itself follows the supply
(a debug deck at ss_cold showed the node between the STOP switch and the
current source near 0.1 V, so the source works in triode at 1.08 V, the
architecture's first risk).
The branch costs 33 MOS capacitors beside the 11 of the decoupling, and
their gate leakage raised the mean supply current from 102 to 116 uA at tt
(supply bench).

1.7 Test mode
-------------

Runs: the detect block bench (``signoff sim benches/blocks.toml detect
--corner tt``) and whole-chain runs of the tester procedure at tt.

- The first tester never ran. It read the comparator output under the
  wrong node name, and it moved VTH 11.5 ns before the next sample through
  a pin filter of 50 ohm and 1 nF (50 ns), so no step settled. Fix: the
  procedure was rewritten with VTH moved right after each read, and the
  bench's pin filter is 50 ohm and 22 pF.
- VDET with pulses off was 251.6 mV at tt, above its 0.25 V budget,
  because the replica resistor was sized without the comparator's load and
  the window's charge sharing. Fix: the replica resistor is 28 um instead
  of 38 um, which gives 200 to 203 mV.
- With reltol of 1e-3 the whole chain overstated the 0 dB rise by 10 mV
  and stopped with "Timestep too small" at the package node. Fix: the test
  mode keeps the project's reltol of 1e-4.
- The detect bench first reported 14.8 mV of kickback, which was the
  chip's VSS bouncing with the package at the strobe edge. Fix: VDET is
  measured against the chip's VSS, which gives 0.70 mV, still above the
  0.3 mV budget (pending under tester_procedure).
- Stepping VTH with ``alter`` of a DC source, or rewriting a PWL source
  between stops of ngspice, cost 47 and 17 s of CPU a search period, and a
  procedure of three whole passes took 60 to 80 CPU minutes. Fix: the
  procedure runs as one transient in which a servo moves VTH right after
  each read, up after a 1 and down after a 0, by the step of the search;
  each pass strobes only its matching code. The threshold before every
  strobe is checked afterwards against a replay of the search. The run at
  tt took 1605 s of CPU (67 clock periods), run on its own with ngspice.
- The detector's rise grows with the square of the ring amplitude (1.4,
  5.3 and 22 mV for a first peak of 50, 100 and 200 mV at OUTP in the
  detect block bench), and the window was 2.25 ns at ss_cold and 1.47 ns
  at ff_hot in the same bench, outside 1.5 to 2 ns. In the whole chain the
  rows still hold: the sign-off run recorded in the README gave rises of
  9.5 and 13.3 mV at ss_cold, the lowest of all corners and samples.

1.8 Drawn driver
----------------

Runs: ``signoff run`` with ``--only drc,lvs`` on a scratch configuration
of the unit and then of the array, and ``signoff sim signoff/driver.toml
driver --corner tt``. These failures were seen on the layout or on its
bench, not on the schematic.

- LVS found the unit's second-stage NMOS of the P and N paths joined to
  VSS only through the substrate. The tap strip under the pair row runs
  between the two well regions, and nothing joined it to the VSS metal.
  Fix: two Metal1 straps join that strip to the top tap, one on each side
  of the pair.
- KLayout reported NW.b (a notch under 0.62 um) along the top of the
  right-hand well. The painted well ended 5 nm short of the generator's
  own well after rounding to the grid. Fix: the painted wells reach
  0.1 um beyond the devices' wells on every side.
- The first array shorted OUTP, OUTN and VDD, with Metal3 area and spacing
  errors at the bottom edge. The channel tracks were placed from the
  array's origin instead of from the top of the bottom row, so the output
  trees landed on the VDD rail. Fix: the tracks start at the row's height.
- KLayout reported V2.c1 where the ITAIL line of the replica met the
  Metal3 line past the left dummy column. The Metal2 line ended at the
  via's centre. Fix: it runs 0.3 um past the via.
- Magic wrote no GDS on a second run ("I/O error in writing file"), and a
  cell loaded from the first run's .mag files would have gained a second
  copy of every shape. Fix: the script deletes the old .mag and GDS files
  in its output folder before it draws.
- The driver bench's first run printed no swing, because ngspice's
  ``meas`` does not take the expression ``v(outp,outn)`` in a control
  block. Fix: the difference is formed with ``let`` first and measured as
  a vector.

The later items were met while drawing the repaired unit (tail keeper,
VB filter and VR generator), on ``signoff run signoff/driver.toml --only
drc,lvs`` and on debug decks of the driver bench at tt.

- LVS of the repaired unit found three devices of the switch rows joined to
  VSS only through the substrate. The keeper's well taps split those rows'
  tap strips, and the middle pieces reached no VSS metal. Fix: a Metal1
  strap beside MSA joins the middle pieces to the pair row's tap, the piece
  under MKN0 and MKIN crosses the inverter's well tap on Metal2 to the
  piece at the edge, and the keeper's well taps rise on Metal1 to the pass
  gate's.
- LVS of the driver found no rppd in the layout while the unit's own LVS
  found its resistor. In the driver's GDS Magic writes the resistor cell
  without its pSD, and neither GDS has the EXTBlock layer. Fix:
  ``tools/gds_extblock.py``, run by ``make layout``, adds EXTBlock over
  every rppd and its pSD where it is missing, both 0.18 um around the poly.
- With the first chain's gate timing (P opening 20 ps before START) the
  bench steered the whole pulse into OUTN. The 55 ps window of P did not
  get through the unit's P path, and PG stayed under 0.05 V against the
  chip's VSS (debug deck of the schematic at tt). Fix: P opens 80 ps ahead
  of START, as PSTEER does in the repaired chain, and N closes 12 ps after
  STOP.
- The bench on the extracted driver stops at its first time step
  ("Timestep too small", trouble with node vdd_pkg) for some extractions
  and options and not for others, at tt. With the source in one row it
  stopped under the project's options and ran with rshunt of 1e12 ohm
  added (``signoff sim signoff/driver.toml driver --corner tt`` and debug
  decks). With the 1000 um source in two rows it stopped with rshunt, also
  with itl4 of 100 added, and ran under the project's options alone
  (debug decks; one with itl4 of 100 alone passed the start and was
  stopped by hand at 2 ns). Not fixed: the configuration keeps
  the project's options, under which the committed layout runs, and a
  change of the layout may need the bench checked again for this.

The passing runs of the drawn driver, with their figures, CPU times and
the driver's area, are listed in ``doc/driver_layout.rst``.
