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

1.8 Weak OUTN half read as a good 0 dB step
-------------------------------------------

Runs: debug decks made from the detect bench, in which a current doublet
of 48 mA (42 ps into OUTP, then 42 ps into OUTN) drove the tank model and
its 100 ohm antenna, with 150 pF of decoupling and the damping branch on
the chip supply, and the testmode bench at ss_cold (``signoff sim
signoff/tx.toml testmode --corner ss_cold --samples 0``). In the weak OUTN
case the bench holds the OUTN pin at its supply through 1 ohm.

With OUTN held, the whole doublet current develops across the OUTP half:
OUTP rang 594 to 602 mV pp against 295 to 300 mV pp in normal operation at
0 dB, OUTN 23 mV pp, and the chip's VSS bounced by up to 0.19 V, since the
OUTN current then returns through the package without the decoupling
(debug decks at tt). Every detector tried read the weak case above the
-6 dB level, so the 0 dB decision at the -6 dB trip plus 2.5 mV reads 1.

The table below gives the four detectors tried in those debug decks.

=======================================================  ==========  ==================
Detector (debug deck at tt)                              -6 dB rise  weak over -6 dB
=======================================================  ==========  ==================
one follower on OUTN, 20 uA sink                         2.8 mV      4.5 mV
follower pair on OUTP and OUTN, shared source            14.1 mV     9.0 mV
gate on OUTP, source coupled to OUTN                     23.1 mV     23.5 mV
follower on OUTP under a PMOS on OUTN, limiting current  13.6 mV     9.4 mV
=======================================================  ==========  ==================

The cell keeps the follower pair, which loads both outputs alike. In the
testmode bench at ss_cold (first cut of the pair, 40 kohm gate resistors)
the weak case read 169.8 mV against 165.1 mV at -6 dB and 175.4 mV at
0 dB, so weak_outn_errors is 1 and the row weak_outn_caught is not met.
With the final cell (1.10, attempt 2) the testmode bench read the weak
case at 158.4 mV against a threshold of 156.1 mV at ss_cold, and at
234.3 mV against 214.7 mV at ff_hot, so the row stays unmet. A detector
that reads the smaller of the two halves (two held halves and a minimum),
or an OUTN-only path with the package bounce rejected, is the next step;
neither is built.

1.9 Hold-node entry slower than the tester's wait
-------------------------------------------------

Run: testmode bench at ss_cold with an entry wait of 3 pulses (command as
in 1.8). VDET rose from VSS through 92, 118 and 134 mV at the first three
strobes against 157.4 mV settled, so the second bit of the pulses-off
search read 0 at 151.2 mV. The search never recovered, its trip came out
at 151.2 mV, and the pulses-off pass read 1 (decision_errors of 1).

Cause: when TEST_EN rises, BIAS must charge both coupling capacitors
(0.27 pF each) through the gate resistors from the replica's 10 uA, and
the BIAS node sees the replica resistor of 20 kohm, so the gates settle
with a time constant near 30 ns.

Fix: gate resistors of 10 kohm (their corner with the coupling capacitor
stays near 60 MHz), the replica at 20 uA with its resistor halved, and an
entry wait of 6 pulses. In the detect bench at tt the hold node then stood
32 mV short of its final level at the first strobe after 3 pulses,
against 75 mV before. With the sink of 1.10 (attempt 2) the testmode bench
at ss_cold had VDET 1.9 mV short of its settled 146.3 mV at the first
strobe and within 0.1 mV from the fifth; at ff_hot it still rose by 0.1 to
0.3 mV a period through the whole pulses-off search, and the decisions
held with 1.9 mV to spare at the pulses-off pass.

1.10 Hold node set by charge sharing at ff_hot
----------------------------------------------

Runs: testmode bench at ff_hot (``signoff sim signoff/tx.toml testmode
--corner ff_hot --samples 0``) and a debug deck of the detect bench at
ff_hot that also saved the follower gates, BIAS, REPS and the follower
source. In the testmode bench VDET was still rising by 0.3 to 0.5 mV a
period 15 periods after entry, the pulses-off search bracketed wrongly
(trip 202.4 mV against 207.2 mV settled) and the pulses-off pass read 1.
After the change to -6 dB, VDET still moved by 2.8 mV between the strobe
after 5 pulses (216.8 mV) and the end of the search 10 periods later
(219.6 mV). The detect bench gave 1.57 and 4.04 mV of settling after
5 pulses at -6 dB and 0 dB, against 0.5 mV.

Cause: the gates and BIAS settle within two periods, but between windows
the follower source floats up to 326 mV while REPS sits at 147 mV, and
each window shares that charge and the injection of the 12 um hold switch
onto VDET. VDET settles near 200 mV, well above the replica, where the
followers carry about 3 uA against the 10 uA sink, so the restoring
current is small and the hold node settles with a time constant of four
to five periods.

Attempts, in the detect bench at the corners named:

1. The window sink doubled to 20 uA, with the replica resistor at 16 um.
   The hold node settled within 0.05 and 0.14 mV at ff_hot, but at
   ss_cold the rises fell to 2.0 and 5.7 mV and VDET with pulses off to
   137.6 mV, below 0.15 V. Not kept.
2. The sink left on through the whole test mode, so that it holds the
   follower source at the follower's own level between windows, and the
   hold switch alone is windowed. The rises stayed within 0.8 mV of the
   windowed sink's (3.96 and 12.54 mV at ss_cold, 6.47 and 19.92 mV at
   ff_hot), the settling after 5 pulses fell to 0.11 and 0.46 mV at
   ss_cold and to 0.68 and 2.07 mV at ff_hot, and VDET with pulses off was
   145.7 mV at ss_cold. Kept, with the replica resistor at 15 um to lift
   VDET at ss_cold. The settling at ff_hot still misses 0.5 mV.

1.11 CPU time of the testmode bench
-----------------------------------

Runs: the testmode bench at ss_cold with a breakpoint at every clock
period (a copy of the procedure's deck with ``stop`` and ``rusage`` at
each period, 46 periods, the single-ended detector and the default
solver), and two copies cut to the first seven periods,
run with ngspice on one thread. The whole deck took 632 s of transient
CPU: 8 to 11 s for each pulses-off period and 13 to 22 s for each
pulses-on period, the -6 dB search being the dearest. Each period holds
about 820 time points with pulses off and 1,320 to 1,390 with pulses on;
the rising and the falling clock edge each take about 350 of them, the
ring and the window another 550, and the strobe and the threshold move
about 70.

The old procedure spent 20 periods on entry and 10 on each code's
settling, 67 in all. The plan now holds 49 periods (entry 6, searches of
11 and 10 bits, 5 settling pulses for each code, and the weak OUTN case),
and the deck uses KLU, which cut the seven-period copy from 60.4 to
51.8 s at the same number of time points. The bench ran in 571 s at
ss_cold with an entry of 3 pulses. With the final cell and an entry of
6 pulses it took 657 s at ss_cold, 669 s at tt and 703 s at ff_hot
(``/usr/bin/time`` around ``signoff sim``, two runs at a time). Those runs
shared the machine with up to twelve other ngspice processes (load near
4 to 5 on 8 cores), and a period cost about 20 % more CPU than in the
first run, so the 10 CPU minutes a run are not shown met.

1.12 Steering windows lost at the pair gates
--------------------------------------------

Runs: one-edge debug decks at tt and ss_cold after the STOP switch was
qualified by DATA. P was opened by START . P and N closed by STOP . N in the
unit itself, first with a NAND and an inverter, then with a single NOR
driving the pair gate, so that P opened with the START switch and N closed
with the STOP switch. Each half window is about 42 ps wide, and the pair
gates never crossed VDD/2 at ss_cold. At tt the best case reached 0.77 V on
PG and 0.88 V on NG (NOR stage, 200 um pair).

Cause: a window of 40 to 60 ps does not survive even one or two stages
loaded by a 150 to 300 um gate in this kit. A window of 56 ps died through a
NAND and an inverter at tt, and windows of 76 to 87 ps died at ss_cold.

Fix: P and N keep wide windows (P from CLK2 to the mid tap, N from the mid
tap to three stages after the end tap), and the tail node is held instead.
A keeper (transmission gate, off only while both switches conduct)
connects T to VR, the cut-off level of a pair slice with its gate at VDD,
made by a 200 um follower with a 6 uA sink. The open pair then carries no
charge before the pulse. After the pulse the open N side still recharges T,
which is the charge that the outside figure counts.

1.13 Drain kick on the long source
----------------------------------

Run: one-edge debug decks at tt and ss_cold with the source at 1000 um by
1 um and a shared VBN. VBN rose from 0.44 V to 0.54 V during the pulse at
tt, and the unit current reached 9.7 mA instead of 6 mA.

Cause: between pulses the source drain X sits at 0 V with the source in
deep triode. When X rises to its pulse level the channel charge falls by
about a third of Cox W L Vov (1 pC for 1000 um²), which the gate gives back
to VBN. With all eight units on a shared VBN the kick grows with the code,
so the top step would be compressed.

Fix: the source is 1000 um by 1 um (first 500 um, see 1.16), and each unit
filters VBN through 1 kohm (kit rppd) into 17 pF of local MOS capacitance, so each unit's kick stays on
its own gate and does not depend on the code. The kick is still 75 mV at
tt, and it raises the source's saturation voltage, so the drain margin is
negative (1.15).

The replica's mismatch was estimated from the kit's mismatch parameters
(3.9 mV um of threshold and 0.5 % um of mobility spread), not run with
samples. The 3.33 um by 1 um replica source at 20 uA has a gm/I of 10.8,
9.5 and 8.1 per volt at ss_cold, tt and ff_hot (operating points in
ngspice), so one sigma of the unit current is 2.3, 2.1 and 1.8 %.

1.14 Mid tap tracking over corners
----------------------------------

Runs: one-edge debug decks at tt, ss_cold and ff_hot. With the mid tap on
its own starved chain, sinks of 3.0 to 4.6 um moved the P and N crossing by
200 ps at tt, and no sink placed it at the middle of the pulse at both tt
and ss_cold. At ff_hot the N window closed before it opened.

Cause: the crossing path is static gates, and a starved chain on a fixed
current does not follow them over process and temperature.

Fix: the mid tap CLKH is a weaker copy (5.5 um) of the end tap's output
inverter, driven from the same node, so the crossing follows the STOP edge.
The crossing then sat 5 to 19 ps after the middle of the source current at
all corners (debug decks), with both gates above 0.9 VDD. A
weaker copy (4 um) moves it later, but the N window then closes before it
opens at every corner. Kept at 5.5 um.

1.15 Results of the rebuilt tail with a 500 um source
-----------------------------------------------------

Runs: ``signoff sim signoff/tx.toml pulse --corner X`` on the schematic,
CPU seconds from ``/usr/bin/time``. Figures are the worst over units xu0,
xu1, xu2 and xu4 and the three pulses.

The table below lists the figures of the pulse bench.

============================ ========= ========= =========
Figure                       tt        ss_cold   ff_hot
============================ ========= ========= =========
width, FWHM of source (ps)   86.3-86.7 93.9-95.6 82.4-82.6
OUTP share                   0.37-0.38 0.39-0.47 0.34-0.36
charge outside               0.026     0.225     0.0002
drain margin (mV)            -157      -156      -169
vpp (mV)                     547       414       454
rejection (dB)               33.0      27.2      37.1
band (MHz)                   2033      2414      3016
droop (mV)                   62        53        73
CPU (s)                      159       157       166
============================ ========= ========= =========

The four groups agree within 0.6 ps of width at every corner, so the group
of four now has the timing of the others. The OUTP share misses 0.4 to 0.6
at every corner, because the first part of
each pulse is the discharge of T from VR to its pulse level, which passes
no pair side. The charge outside misses 0.10 at ss_cold, where N closes
210 ps after the STOP switch. The drain margin of the source is negative at
every corner (the drain sits at 0.19 V at the ss_cold peak against a
saturation voltage near 0.35 V, 1.13). The swing is below the 700 mV aim at
every corner. The third pulse, which follows a DATA fall and a DATA rise
while CLK is high, keeps the figures of the second (swing within 0.2 %,
rejection within 0.1 dB) at every corner, with no pulse error. The first
pulse at ss_cold has 2.6 % less swing than the others.

The ripple bench now starts from the supply's mean (the ripple source
begins at zero with a half edge) and sends its pulse two whole ripple
periods into each run. At ss_cold (``signoff sim signoff/tx.toml ripple
--corner ss_cold``, 452 s of CPU) it gave a largest peak shift of 2.82 dB,
against 1 dB, at 26.5 ns, 1.25 ns after the falling ripple edge (3.80 dB in
the sign-off run recorded in the README). The source still works below
saturation at ss_cold, so the tail current follows the supply. The ripple
bench was not run at tt or ff_hot.

The steps bench runs with ``.tran 1n`` at every corner (1.5), and completed
at tt, ss_cold and ff_hot (``signoff sim signoff/tx.toml steps --corner
tt,ss_cold,ff_hot --samples 0``, 673 s of CPU for the three). The table
below gives the worst of both idles for each step.

============= ======= ======= =======
Step (dB)     tt      ss_cold ff_hot
============= ======= ======= =======
0 to -6       5.41    4.93    5.47
-6 to -12     5.68    5.37    5.68
-12 to -18    6.29    5.76    6.38
============= ======= ======= =======

At ss_cold the 0 dB pulse sent 20 ns after another is 17 % larger than the
one sent after 2 us (484 against 414 mV pp). The locked step rows under
mismatch at tt were not run here.

1.16 Results with a 1000 um source
----------------------------------

Runs: one-edge debug decks, then ``signoff sim signoff/tx.toml pulse
--corner X`` on the schematic. Doubling the source to 1000 um by 1 um, with
its replica at 3.33 um, lowered its overdrive and brought the P and N
crossing later in the pulse, so the OUTP share rose into range at tt and
ff_hot. The width at ss_cold then reached 100.75 ps, above the 100 ps limit
of the pulse width row, and the START gate driver MG2P was widened from 150
to 170 um, which brought it back to 98.3 ps. A driver of 110 um widened the
pulse to 102.5 ps and one of 200 um cut the share at ss_cold to 0.33 (debug
decks). The build hazard met on the way is in 1.17.

The table below lists the figures of the pulse bench, the worst over units
xu0, xu1, xu2 and xu4 and the three pulses.

============================ ========= ========= =========
Figure                       tt        ss_cold   ff_hot
============================ ========= ========= =========
width, FWHM of source (ps)   92.4-92.7 96.6-98.3 92.7-93.1
OUTP share                   0.42-0.43 0.39-0.47 0.42-0.43
charge outside               0.0001    0.092     0.0001
drain margin (mV)            -114      -110      -124
vpp (mV)                     631       436       592
rejection (dB)               33.1      27.4      36.7
band (MHz)                   2005      2409      2748
droop (mV)                   65        55        76
CPU (s)                      132       134       132
============================ ========= ========= =========

The share misses 0.4 only in the first pulse at ss_cold in groups 0 and 1
(0.393). The following pulses read 0.406 and 0.407 there. The source still
works below saturation at every corner (the margin is -104 to -124 mV), and
the swing stays below the 700 mV aim. The rejection stretch of 30 dB is met
at tt and ff_hot and missed at ss_cold. The third pulse, after DATA fell and
rose while CLK was high, keeps the figures of the second at every corner
(swing within 0.2 %, no pulse error).

The ripple bench at ss_cold (``signoff sim signoff/tx.toml ripple --corner
ss_cold``, 557 s of CPU) gave a largest peak shift of 3.21 dB, against
1 dB, 1.25 ns after the falling ripple edge, more than the 2.82 dB of the
500 um source. The ripple bench was not run at tt or ff_hot.

The steps bench at every corner (``signoff sim signoff/tx.toml steps
--corner tt,ss_cold,ff_hot --samples 0``, 622 s of CPU for the three) gave
the steps in the table below, the worst of both idles for each.

============= ======= ======= =======
Step (dB)     tt      ss_cold ff_hot
============= ======= ======= =======
0 to -6       5.40    4.85    5.47
-6 to -12     5.69    5.38    5.77
-12 to -18    6.40    5.72    6.44
============= ======= ======= =======

1.17 Stale unit cell in the driver netlist
------------------------------------------

Run: pulse bench at ss_cold after MG2P was changed in the unit cell. The
figures came out identical to the run before the change.

Cause: xschem writes a copy of driver_unit into build/netlist/driver.spice,
and signoff simulates that copy. The Makefile rebuilds driver.spice when
driver.sch or a symbol changes, not when driver_unit.sch changes.

Fix: driver.sch was touched and the netlists rebuilt before the runs of
1.16. A clean build, as in CI, is not affected. The Makefile now rebuilds
every netlist when any schematic changes.

1.18 Drawn driver
-----------------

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

1.19 Extracted driver in the chain
----------------------------------

Runs: ``signoff sim signoff/driver.toml driver --corner tt`` on the first
drawn driver, once with Magic's extraction as signoff writes it and once
with the fingers merged, and ``signoff sim signoff/tx.toml pulse --corner
X`` on the repaired chain with the merged extraction of the drawn driver.

- Magic writes every finger of a device as its own transistor, so the
  extracted driver held 3,326 MOS against 170 in its schematic, and the
  driver bench took 170 s of CPU against 9 s on the schematic. A chain
  bench would have been about 20 times slower. Fix: ``bobsled/fingers.py``
  merges the fingers that share gate, bulk, length and diffusion nets into
  one device with their summed width, areas and perimeters (``make
  extracted``), and the chain configuration takes that netlist as the
  driver's extraction. On the first drawn driver the merged netlist gave
  732.4 mV pp against 749.1 mV pp from the unmerged one (2.2 % lower) at
  tt, in 10 s of simulation.
- Extraction names the nets of the units of groups 0 and 1 only, because
  the units of a larger group are interchangeable, and it drops device
  names, so the pulse bench's unit probes found nothing. Fix: the merge
  traces the first unit of each group from its P input and names its nets
  and its source and pair slices as in the schematic (xu2 and xu4 stand
  for their groups).
- On the extracted driver the pulse widened by 3 to 4 ps. At ss_cold the
  widest unit reached 100.05 ps, above the 100 ps limit of the pulse
  width row, and the OUTP share reached 0.63 (pulse bench at tt and
  ss_cold). Three attempts on the delay line's starving devices, each the
  pulse bench at all three corners: 20 % wider (11.8 um PMOS, 5.9 um
  NMOS) gave 60 to 76 ps and an OUTP share of 0.04 to 0.20, because the
  steering crossing follows the STOP edge and moves by the whole change of
  width. 5 % wider (10.3 um and 5.15 um) gave 81.9 to 91.4 ps and a share
  of 0.33 to 0.54 at ss_cold. 4 % wider (10.2 um and 5.1 um) gave 84.2 to 92.8 ps, an OUTP
  share of 0.47 to 0.50 at tt and ff_hot and 0.37 to 0.56 at ss_cold, and
  a swing of 571, 457 and 603 mV pp at tt, ss_cold and ff_hot. Kept at
  4 %. The share at ss_cold stays outside 0.4 to 0.6 in some units and
  pulses (pending).
- The driver bench on the drawn driver gave 167.2 mV pp at ss_cold
  against the 300 mV of driver_swing, and 705.0 mV pp at ff_hot
  (``signoff sim signoff/driver.toml driver --corner ss_cold,ff_hot``),
  while the chain with the same extraction swung 457 mV pp at ss_cold.
  The bench closed N 12 ps after STOP, a window of 92 ps at its inputs,
  which did not pass the unit's N inverters at ss_cold (as in 1.12), so
  the second half of the pulse had no path. The chain closes N three
  gates after the end tap. Fix: the bench closes N 70 ps after STOP,
  which gave 620.8 and 655.2 mV pp at ss_cold and tt (same command).

1.20 One mismatch sample with every code halved
-----------------------------------------------

Run: steps bench in the CI run recorded in the README (``signoff run
signoff/tx.toml``, 20 mismatch samples at tt, extracted driver). In sample
20 the 0 dB pulse swung 286 mV pp after 2 us of idle against 571 mV pp at
tt nominal, and every code fell by about half (148, 67 and 44 mV pp), so
step_12_18 read 3.69 dB. The other 19 samples gave 5.05 to 6.66 dB for
that step, and 4.59 dB was the lowest of the first step.

Cause, read from short reruns of that sample's deck (the same seed, the
first pulse after 2 us only, gate edges saved). The starving mirror of the
delay line is not the cause: its devices sit within 3 mV of nominal in
that sample. The tail switch gates overlap 57 ps at VDD/2 against 69 ps at
nominal, because CLKD comes 9 ps early and START 5 ps late. The largest
single draw is the NMOS of the second starved stage (1 um by 0.13 um,
-26 mV, 2.4 sigma). With its threshold set back to nominal the swing came
back to 343 mV pp, and with every device of the delay line, edge combiner
and tail drive at nominal to 434 mV pp; the rest comes from the gate
buffers inside the drawn units. The swing follows the overlap at about
5 % a picosecond, because the source's drain starts each pulse at VSS and
its current reaches the plateau only at the end of the overlap (9.6 mA at
tt after about 40 ps), so a few picoseconds of timing mismatch between
units become a step error. The steps compare units whose gate buffers
mismatch on their own, which is why one step misses while the swing of
the top code still meets its row.

Attempts, each on that sample's deck (swing and the three steps) and,
where it passed there, on the pulse bench:

1. Starved-stage switches four times wider (8 um and 4 um, with a wider
   input inverter), halving their threshold spread. The end tap moved
   89 to 410 ps later at tt with the starving current scaled by 1 to 2,
   so more than twice the present starving current would be needed.
   Not kept.
2. Overlap 5 ps wider (starving devices 3 % narrower). Sample 20 gave
   step_12_18 = 4.36 dB. Not kept.
3. Overlap 10 ps wider (starving devices 6 % narrower). Sample 20 gave
   4.83, 5.72 and 5.60 dB, but the pulse bench at ff_hot gave a width of
   100.9 to 102.4 ps against the 100 ps limit (``signoff sim
   signoff/tx.toml pulse --corner ff_hot``). Not kept.

Best figure: 3.69 dB in sample 20 (CI run of the README). The remedy lies
in the unit: a current that reaches its plateau early in the pulse (the
source's drain held near its pulse level between pulses without static
current, or the switches moved below the source) makes the swing follow
the width weakly. That changes the drawn unit, and is not done here.

1.21 Dead group read as a good 0 dB step at ff_hot
--------------------------------------------------

Run: testmode bench at ff_hot in the CI run recorded in the README. The
-6 dB trip came out at 207.1 mV, 6.3 mV above the pulses-off trip, and the
pass with AMP[3] held low, which shows the -6 dB code at the 0 dB step,
read 1 at 209.6 mV (dead_group_errors = 1). It read 0 at tt, at ss_cold and
in the 8 mismatch samples.

Cause, read afterwards from the same run's waveforms (VDET, VTH and
CMP_OUT at each strobe): the hold node had settled. Over the last five
strobes of the -6 dB search VDET rose by 0.07 mV only, and at the
dead-group strobe it stood at 207.61 mV with VTH at 209.60 mV, yet the
comparator read 1. After a decision of 1 the comparator read 0 with VDET
up to 0.5 mV above VTH, and after a decision of 0 it read 1 with VDET
2.0 mV below VTH, so its trip moves by about 2.5 mV with its previous
decision. The dead-group strobe is the only one of the procedure that
follows a 0 with a threshold set 2.5 mV above the level last searched.
During each decision VDET is kicked by 4 to 11 mV (its 0.5 pF hold
capacitor against the 22 pF on VTH), so the history most likely enters
through the comparator's sampling front end. This replaces the cause first
written here (the hold node's settling), which the waveforms do not show.

Fix: a comparator-only deck (ff_hot, VDET through 1 kohm, VTH through
50 ohm and 22 pF, a 5 mV decision before each small one) showed the same
memory, 0.6 mV after a 1 and -0.55 mV after a 0, with every internal node
of the StrongARM reset to VSS in both cases and the sampled inputs equal to
VDET - VTH. Only the set-reset latch kept state, and its input devices load
OP and ON by an amount that depends on it. Reset devices four times wider
cut the memory to 0.35 mV; two inverters between each of OP and ON and the
latch removed it (trip within 0.1 mV after either decision). Kept: the
buffers (xschem/comparator.sch). The testmode bench at ff_hot then gave
dead_group_errors = 0 with the -6 dB trip at 207.7 mV (``signoff sim
signoff/tx.toml testmode --corner ff_hot``, nominal run, extracted driver).

1.22 Sequencer bench skipped its die checks
-------------------------------------------

Run: the sequencer's bench (``tb/tb_test_sequencer.sv``) in Icarus 13
against a stand-in of the model's interface, before the model existed.
Both dies ran their searches and passes and printed no failure, but no die
line came out and the pass with AMP 0111 at the third step never ran.

Cause: the bench left a die early when its pass bits were unknown, tested
with ``$isunknown({low, high})``. Icarus 13 returns 1 for that
concatenation of two known 3-bit values, so every die was left before its
checks, and the bench would have passed any sequencer.

Fix: the test is written as a reduction, ``(^{low, high}) === 1'bx``,
which Icarus evaluates correctly. The bench now prints a line for each die
and catches a strobe one pulse early (the planted fault
``tests/faults/early_strobe.patch``).

1.23 Model pulse peak 1.67 dB above the chain
---------------------------------------------

Run: model bench at tt (``signoff sim signoff/tx.toml model --corner tt``)
on its first cut, in which the model drove the tank with the whole source
current of the eight units, split by the OUTP share. The model's peak was
371.6 mV against 306.6 mV in the chain's one-edge run, 1.67 dB high,
against at most 1 dB.

Cause: only 0.777 of the source's pulse charge leaves through the pair at
tt (6.34 pC of 8.20 pC in the one-edge run). The pair current lags the
source by about 10 ps at the start and runs at about 0.75 of it through the
hand-over, while the tail node takes the rest. The pair currents of the
same run, fed through the model's tank recursion offline, gave a peak of
286.2 mV, so the tank was not the cause.

Fix: the model carries pair_share, the pair charge over the source charge
from the one-edge run, and scales the pair current by it. The error is now
0.524 dB at tt, 0.119 dB at ss_cold and 0.343 dB at ff_hot.

1.24 Test sequencer in ngspice: doubled clock edges and halved time step
------------------------------------------------------------------------

Runs: the sequencer's RTL alone in ngspice through d_cosim with the bridges
of the testmode bench, and the testmode deck cut to nine periods at tt.

- With the input bridges at 0.3 and 0.7 VDD the sequencer strobed after two
  periods instead of five and never raised CMP_CLK. A level between the two
  thresholds reads X, and each CLK edge passed 0, X and 1, which the RTL
  takes as two edges. Fix: both thresholds at VDD/2.
- The RTL held every register at X when the bench's reset was low from
  time 0, because an asynchronous reset needs an edge and the first CLK
  edge came after its release. Fix: the bench starts with the reset high
  and pulls it low after 2 ns, as a tester would.
- ngspice lowers trtol to 1 when XSPICE devices are present. The whole
  testmode run at tt then took 1045.5 CPU seconds against about 550 before
  (``signoff sim signoff/tx.toml testmode --corner tt --samples 0``). With
  ``xtrtol`` at 7, the analog default, the nine periods took 49.6 s
  against 93.4 s and VDET moved by 0.02 mV at most. Kept.

1.25 Planted bias fault not caught by the model bench
-----------------------------------------------------

Runs: the first whole CI run of the merged model (``.ci/run`` on a fresh
clone of commit e4209e8), and ``signoff sim signoff/tx.toml model --corner
tt,ss_cold,ff_hot`` on a copy with the fault patched in.

With the bias block's tail mirror at a tenth of its width (0.4 um in two
fingers) the model bench stopped at ss_cold, because the starved source
current never fell to half of its peak on one side, and signoff counted
the fault as not caught (a bench that stops is no catch). At a quarter of
the width (1 um in one finger) the model's swing fell to 203 mV pp at tt
and 212 mV pp at ff_hot, below the 300 mV of model_swing, and
model_agreement read 3.79 and 3.92 dB, but the bench stopped again at
ss_cold, now with no falling 20 % crossing of the source current.

Cause: the model bench takes the pulse's width and edges from crossings of
the source current at 20, 50 and 80 % of its peak, and a starved tail at
ss_cold gives a current that does not return below those levels within
the window the bench reads.

The fault stayed planted at a quarter width and was listed in
``signoff/pending`` as not caught.

Fix: the model bench reads the source current over the pulse bench's
window of 1.8 ns after the clock edge instead of 1 ns. With the fault at
ss_cold the starved pulse peaks 0.9 ns after the edge and falls below
20 % by 1.1 ns, so the bench now completes and prints a model swing of
250.75 mV pp, below the 300 mV of model_swing (``signoff sim
signoff/tx.toml model --corner ss_cold`` on a patched copy). On the
design at ss_cold the longer window moved the model's OUTP share from
0.584 to 0.517, since the pair's slow recharge after the pulse now
counts as in the pulse bench, and the agreement from 0.119 to 0.193 dB
(same command on the design).

1.26 Trip of the tester procedure more than one step off on the model
---------------------------------------------------------------------

Run: ``signoff sim signoff/tx.toml model --corner tt``, with the tester
procedure on the model (``bobsled/procedure.py``) run on the parameters
that the bench had just written.

The pulses-off trip came out at 176.7 mV, 109.0 uV above det_vdet0 minus
cmp_offset (176.591 mV), against at most 100 uV (row model_trip). Rows
model_procedure, model_agreement and model_swing were met.

Cause: the search reports the lowest level of its 0.1 mV grid that reads
0, so even without noise the trip lies up to one step above the true one.
Here the true trip lay 9 uV below the level of 176.6 mV, where the
comparator noise of the model (233.7 uV rms) makes each strobe read 1 or
0 about equally often. That level read 1 in 12 of 15 strobes, and the
search ended one step higher. With cmp_noise at 0 the same parameters
give 176.6 mV (9 uV). More strobes a decision only narrow the levels that
can read either way, and a true trip just under a grid level stays a coin
toss.

Fix: the trip error stays a printed figure of the model bench
(``model.procedure_trip_err_uv``) and holds no row, since with the
model's comparator noise a search on a 0.1 mV grid ends one step off at
random. The 0.1 mV of the specification is held by the known-answer
cases of ``tests/test_procedure.py``, whose comparator has a known offset
and no noise.

1.27 Hold node too slow for the sequencer's wait
------------------------------------------------

Runs: the detect block bench, rewritten to hold each code until it
settles (``signoff sim benches/blocks.toml detect --corner X``), and a copy
of its ff_hot deck that also saved the follower source, BIAS, the gates and
the comparator's sampling node. With the cell of 1.10 the hold node was
3.76 mV (tt) and 5.01 mV (ff_hot) from its final level 5 pulses after a
code change, against 0.5 mV. The worst change was the return from 0 dB to
pulses off, and every change closed its error by the same factor of about
0.68 a window. BIAS, the gates and the follower source between windows did
not move after entry, so the hold node alone was slow.

Cause: each window closes the error by exp(-T·gm/C), with T the window,
gm the follower pair's transconductance at the 10 uA sink and C the hold
node with the comparator's sampling capacitor and the switch junctions
(about 0.7 pF by estimate). At ff_hot, with a window of 1.47 ns and n·UT
near 45 mV, that is about 0.46 of an e-fold a window, where 5 windows need
about 0.75.

Fix: the sink is 20 uA (MNSK twice the bias diode), each follower 16 um so
that its current density still matches the replica, and the sink switch
twice as wide. The wider followers load their gates more, so the coupling
capacitors grew from 13 um to 19 um square, which holds the gate's share of
the ring near 0.92. The hold capacitor stays at 0.5 pF. The figures of the
final cell are in 1.31.

1.28 Window width over the corners
----------------------------------

Runs: the detect block bench at tt, ss_cold and ff_hot, and debug decks of
the window cell alone (10 uA on IWIN, 30 fF on WIN, CLK and TEST_EN
through 50 ohm), which gave the bench's widths within 0.01 ns. The window
was 1.47 ns at ff_hot and 2.24 ns at ss_cold, against 1.5 to 2 ns. The
starved ramp took 1.26, 1.43 and 1.80 ns at ff_hot, tt and ss_cold, and
the gates after it another 0.21 to 0.44 ns.

Cause: the ramp's first inverter tripped near VDD/2, so the ramp's swing
followed the supply only weakly, and the gate delays after the ramp doubled
from ff_hot to ss_cold.

Fix: the first inverter after the ramp trips near the NMOS threshold (MND1
at 5 um against MPD1 at 0.6 um). The ramp then swings from VDD down to
about VTN, which is widest at ff_hot (high supply, low threshold) and
narrowest at ss_cold, and so makes up for the gates. In the window-only
decks an NMOS of 3 um brought the ratio of the widths at ss_cold and ff_hot
from 1.52 to 1.17, and one of 5 um to 1.09. The width is set back with a
smaller ramp capacitor (2.4 um square) and a starving mirror of 1.3 times
IWIN, which gave 1.58 ns (tt), 1.61 ns (ff_hot) and 1.84 ns (ss_cold) in
the detect bench.

1.29 Rises lost to the wider window
-----------------------------------

Runs: the detect block bench at tt and ff_hot, and two copies of its
ff_hot deck, each with one part of the change undone. With the first cut
of 1.27 and 1.28 (coupling of 15 um, mirror at 1.25 times IWIN) the -6 dB
rise at ff_hot fell from 6.91 to 4.97 mV, with the stand-in ring of 103 mV.
With the old window (1.47 ns) and the new detector it was 6.10 mV, and
with the new window and the old coupling 4.70 mV.

Cause: the hold node takes the mean of the follower current over the
window, and the ring lasts about 1.5 ns of it, so a longer window dilutes
the rise. A window of 1.69 ns at ff_hot cost about a fifth of the rise, and
the wider followers a further tenth through the gate's load.

Fix: the window was set as short as the corners allow (1.58 ns at tt, its
shortest) and the coupling capacitors grew to 19 um, which gave 5.58 mV at
ff_hot in the bench. In the whole chain the rises did not fall (1.31).

1.30 Test-mode entry slower with the larger coupling
----------------------------------------------------

Runs: the detect block bench at ss_cold, a copy of its deck that saved
BIAS, the gates, REPS and the follower source, and the testmode bench at
ss_cold and ff_hot (``signoff sim signoff/tx.toml testmode --corner X
--samples 0``, extracted driver). With 19 um coupling capacitors VDET stood
13.0 mV short of its pulses-off level at the first strobe after the
tester's 6 entry pulses at ss_cold, against 4.3 mV with the cell of 1.10.

Cause: when TEST_EN rises, the replica's 20 uA charges both coupling
capacitors (about 0.55 pF each) to BIAS through the gate resistors, and
BIAS sees the replica resistor and diode, so BIAS closed its error only by
a factor of about 0.4 a period.

Attempt: the replica at 40 uA (MPRM 16 um, MNRP 64 um, so the current
density still matched the followers) with its resistor at 9.5 um. The
entry shortfall at ss_cold fell to 3.5 mV in the block bench, and the
testmode bench at ss_cold passed, but at ff_hot the testmode bench stopped
at 960 ns, the last 0 dB pulse, with "Timestep too small" (cause not
recorded by ngspice), so no row was measured. Not kept, for lack of time to
find the node. With the 20 uA replica the testmode bench decided correctly
at ss_cold and ff_hot (1.31), so the search's first strobes tolerate the
slower entry there, but the shortfall is not covered by a row.

1.31 Results of the detector and window
---------------------------------------

Runs: ``signoff sim benches/blocks.toml detect --corner X`` on the
schematics of the window, detector and comparator, with the stand-in ring
of the ff_hot chain at every corner (first peaks of 103 and 193 mV a side
for -6 dB and 0 dB), and CPU seconds from ``/usr/bin/time``. Settling is
the worst distance from the settled level 5 pulses after a code change
(pulses off to -6 dB, -6 dB to 0 dB and 0 dB back to pulses off), and the
gate figure is the first peak at the follower gate of a -6 dB pulse.

The detect bench's figures at each corner stand in the README's results
table, from the CI run that it names.

1.32 Comparator kickback onto the hold node at the strobe
---------------------------------------------------------

Runs: the comparator bench (``signoff sim benches/blocks.toml comparator
--corner C``), with window, detector and comparator on their schematics,
pulses off and the hold node floating at the strobe. Its first cut, without
the top level's decoupling, moved VDET against the chip's VSS by up to
0.71 mV at tt and left it 0.52 mV low at the end of the period, against
0.3 mV.

Cause: the sampling switch MNSP (0.3 um) puts about half of its channel
charge and its gate overlap onto the 0.5 pF hold node when TRK falls. The
pair's own kick during the decision does not reach VDET, because the
switch is open by then.

Fix: a half-width dummy (0.15 um, source and drain on the input) on each
input takes the charge back, so that only 0.01 mV is left at the end of the
period. Its gate must rise as TRK falls, or the hold node sees the
injection and the take-back as a spike. With the top level's decoupling in
the bench, the attempts gave at tt:

1. Dummy gates from an inverter on TRK, 30 ps late: 370 uV.
2. Dummy gates on CLKI, 40 ps early: 338 uV.
3. As 2, with MNTA at 2 um so that TRK falls sooner: 273 uV.
4. As 3, with the dummy gates (DUMG) from a separate inverter on CLKA whose
   pull-up is 0.15 um wide and 0.4, 0.55, 0.8 or 0.45 um long: 218, 241,
   377 and 216 uV. Kept: 0.45 um.

The bench then gives 215.6 uV at tt, 212.9 uV at ss_cold and 362.8 uV at
ff_hot, and VTH moves by 5.5 to 10.5 uV. The bench also reads the same span
at a CLK fall with no strobe, which is the window's own share: 199.0 uV at
tt, 126.7 uV at ss_cold and 329.6 uV at ff_hot. In a debug deck at ff_hot
(the bench's deck with every node saved), WIN rose by 22 mV and the
follower's source rang by 2.6 mV from 0.2 to 0.4 ns after the CLK fall,
which is when VDET peaks. The comparator's own spike there is 0.30 mV, at
0.13 ns. Not mended: comparator_kickback_vdet is missed at ff_hot. It needs
a window whose output stays quiet at the CLK fall and a dummy drive that
keeps its timing at ff_hot.

1.33 Comparator input noise over budget
---------------------------------------

The noise figure of the comparator bench is an estimate from ``.noise``,
because ngspice has no periodic noise. Each phase is biased at its own
operating point in copies of the comparator's devices at the same sizes.
The sampled part is the noise of the tracking switches on their sampling
capacitors, integrated from 1 kHz to 100 GHz, without the pair's gate
capacitance (which would lower it). The pair's part is the input-referred
noise of tail and pair with the gates at the hold level and the drains held
at half the pair's threshold voltage, integrated from 1 kHz to 1/(2 t_int).
The integration time t_int is read from the same run's transient, from the
tail turning on to the mean of the pair's drains rising by the threshold
voltage at the 0.1 mV strobes. The two parts add in power. The band starts
at 1 kHz, about the pace of the tester's procedure, because slower noise
moves the trip and the later decisions alike and is cancelled with the
offset.

Run: a debug deck cut from the comparator bench at tt on the first cut of
the comparator (pair 4 um by 0.2 um, CXP and CXN 5.2 um square). The pair
gave 475 uV over t_int = 216 ps and the whole estimate 529 uV, against
400 uV. The pair ran at a gm/Id of about 4, and flicker noise gave about
210 uV of the pair's part.

Cause: the integration is short, so the pair's white noise has a wide
band, and the small pair has high flicker noise.

Fix, in part: the pair is 8 um by 0.4 um, which quarters the flicker
power, and the drain capacitors CXP and CXN are 10.4 um square, four times
the area, which slows the integration. This gives 350.5 uV at tt and
282.8 uV at ss_cold, but 463.2 uV at ff_hot (pair 374.4 uV over
t_int = 347 ps, sampled 272.6 uV). The decision at 0.1 mV of either sign
takes 2.81 ns at tt, 4.89 ns at ss_cold and 1.87 ns at ff_hot. The bench
takes 28 to 31 s of CPU a corner (``signoff sim signoff/tx.toml comparator
--corner C``).

Capacitors 16 um square met the noise at every corner (307.5 uV at tt,
250.8 uV at ss_cold, 392.1 uV at ff_hot) with decisions of 4.44, 8.03 and
2.77 ns, but the testmode bench at ss_cold (``signoff sim signoff/tx.toml
testmode --corner ss_cold --samples 0``) stopped with "the sequencer's pass
bit of period 11 differs from CMP_OUT". In that run CMP_OUT fell 8 to 10 ns
after the strobe, at the small overdrives of the servo, and the tester
reads CMP_OUT 8 ns after the strobe, before its threshold moves. The
capacitors went back to 10.4 um. Not mended: comparator_noise is missed at
ff_hot. The input noise and the decision time at ss_cold pull the
integration time in opposite directions, so a fix must lower the pair's
noise at ff_hot alone, for example with a tail that limits the current at
ff_hot, or lower the sampled part with larger sampling capacitors, which
load the hold node.

With the kept comparator the testmode bench at ss_cold (same command, on
the schematic with the extracted driver) gave decision_errors = 0,
dead_group_errors = 0, rise_m6_mv = 11.58 and rise_0_mv = 14.22, with
weak_outn_errors = 1 as before, in 652.2 s of ngspice CPU. At tt it gave
decision_errors = 0, dead_group_errors = 0, rise_m6_mv = 10.17 and
rise_0_mv = 13.91, again with weak_outn_errors = 1, in 641.7 s.

1.34 Threshold that lagged the hold node at ss_cold
---------------------------------------------------

Run: the comparator bench at ss_cold, with the tester's copy of VDET taken
4 to 6 ns after the CLK edge and VTH set from it through the 50 ohm and
22 pF. VDET still crept up after the copy, so the strobes meant for
+0.1 mV and -0.1 mV saw -161 uV and -394 uV. The bench found no decision at
the small overdrive and printed no decision time.

Fix: the copy runs until 0.2 ns before the strobe, and the tester's source
adds the copy's slope times the 1.1 ns of the 50 ohm and 22 pF, so that VTH
follows the copy without lag. The strobes now see 96.5 to 103.2 uV of either
sign at every corner, and the bench prints the overdrives it reached.

1.35 Time step too small in the testmode run
--------------------------------------------

Runs: ``signoff sim signoff/tx.toml testmode --corner ff_hot --samples 0``
and ``--corner tt,ss_cold,ff_hot`` on commit d235148 (a state of this tree before commit a028efa) and on a copy with
``xtrtol`` at 5, and plain ngspice runs of the decks that signoff wrote,
whole or cut at 230 ns, one thread each.

With the comparator of 1.32 to 1.34 in the chain, the testmode run at ff_hot
stopped at 192.24 ns, 2.2 ns after the strobe at 190 ns, with a time step of
1.25e-21 s and no cause recorded; tt and ss_cold ran through. A cut run
that saved the comparator's nodes up to 192.23 ns shows its latch at the
start of regeneration (OP and ON at 0.21 and 0.16 V and rising, XP and XN
at 0.64 and 0.59 V), with VDET 28 mV below VTH; no node had yet moved
fast. Changing the tolerances only moved the stop to another strobe: with
``xtrtol`` at 5 ff_hot and tt ran through and ss_cold stopped at 954.4 ns,
and with a 1e12 ohm shunt on every node ss_cold stopped at 214.6 ns, each
again a few ns after a strobe. The same comparator with the kit's default
sparse solver ran through the cut deck at ff_hot (``xtrtol`` 7) and at
ss_cold (with the shunt), where KLU had stopped, and the comparator of
ab86a84 with KLU ran through the cut deck at ff_hot. KLU keeps its pivot
order from one step to the next, which a latch that turns from balanced
to regenerating seems to defeat; that was not proven.

Fix: the testmode deck uses the default sparse solver, ``xtrtol`` 7. The
three whole runs went through in 786 s (tt), 921 s (ss_cold) and 871 s
(ff_hot) of transient time, against 761 and 768 s at tt and ff_hot with
KLU and ``xtrtol`` 5, with no decision error and the dead group caught at
each corner; the OUTN case still reads 1 (pending).

1.36 Time step too small in three mismatch samples of the testmode run
----------------------------------------------------------------------

Runs: the CI run of commit 60f560b (``.ci/run`` on a fresh clone; that
commit and c452bdc were states of this tree that entered its history
together as commit a028efa), then
``signoff sim signoff/tx.toml testmode`` (3 corners and 8 samples at tt) on a
copy with ``.options cshunt=1e-17`` in the deck, and plain ngspice runs of
the deck of tt sample 2 cut at 330 ns (one thread each).

With the default sparse solver of 1.35, the three corners ran through, but
tt samples 2, 7 and 8 stopped at 313.04, 513.04 and 333.06 ns, each 2.0 ns
after the rise of CMP_CLK at a strobe, with a time step of 1.25e-21 s and
no cause recorded. The cut deck of sample 2 stopped at the same time as it was
(the kit's header sets Gear integration and reltol 1e-4) and with those
options given once more in the deck; trapezoidal integration was not
tried. It ran through with ``xtrtol`` at its default of 1 (221 s
against 115 s of CPU to 330 ns), ran through with 10 aF from every node to
ground, and ran through with the comparator's two input dummies (drain and
source on one node) taken out. A lone dummy of the same size, its gate
ramped over the same range, ran through. With the 10 aF on every node the
whole set ran through at tt, ff_hot and samples 1, 2 and 5 to 8, and
stopped at ss_cold (194.14 ns), sample 3 (573.19 ns) and sample 4
(500.00 ns, a CLK edge): a disjoint set. The cause was not found; the
stop moves with the fine detail of the trajectory, which the shunt and
the truncation tolerance both change.

Fix: a run that stops with a time step too small is run once more with
10 aF from every node to ground (``testmode_shunt.sp`` in the same run
folder), and a second stop fails. Where both settings ran through, they
gave the same trips within 0.1 mV (tt: 204.4 and 204.3 mV pulses off,
217.8 mV at -6 dB in both). The CPU of a run that needs the second deck
is the sum of both. The comparator's dummies stay: taking them out would
bring back the kickback of 1.32.

1.37 Tester procedure on the model at ss_cold
---------------------------------------------

Run: the CI run of commit 60f560b (a state of the tree that entered its
history within commit a028efa), model bench at ss_cold (the first run
of model_procedure at ss_cold and ff_hot; 1.26 ran tt alone).

The working die's -6 dB pass read 0 at the pulses-off trip plus 2.5 mV
(procedure_errors = 1, row model_procedure, at most 0). The model's -6 dB
trip lay 2.4 mV above its pulses-off trip (176.7 and 174.3 mV), below the
tester's 2.5 mV margin; at tt it lay 3.4 mV above (209.3 and 205.9 mV) and
the row was met. The transistor testmode bench of the same run puts the two
trips 14.2 mV apart at ss_cold and 13.4 mV at tt.

Cause, as far as it was followed: the model takes each side's ring as half
the differential ring of its tank, and its held rise is fitted to block
runs of the detector driven by a clean ring on each side (detector rises
of 1.6, 5.0, 10.4 and 17.5 mV at 40, 80, 120 and 160 mV at ss_cold, fitted
within 0.6 mV). The chain's own one-edge run gives 59 mV a side at -6 dB at
ss_cold (half its 0 dB ring), where the model's curve gives 2.5 mV, so the
model is consistent with its inputs; in the testmode bench the chain's
trips lie four to six times as far apart. The one-edge run also shows a
common-mode dip of 78 to 94 mV on both outputs during the 0 dB pulse, which
the model leaves out, but it lowers the mean of each side over the window
by 9 to 15 mV and so does not explain the gap. The detector
block driven by the chain's own OUTP and OUTN of that one-edge run, at tt
and repeated every period (a plain ngspice run of the model bench's
test-path deck with the two waveforms as PWL sources), rose 3.8 mV at half
scale and 15.9 mV at full scale, as the model does (3.4 mV at -6 dB). The
gap therefore lies between the one-edge run and the testmode chain: the
50 MHz pulse train, the supply, or a path other than OUTP and OUTN; this
was not followed further. A wider
fit of the held-rise curve (nUT free up to 0.6 V, where the fit had stopped
at 0.127 V at ss_cold and ff_hot) moved the rise at 60 mV by 0.06 mV.
Further runs, at ss_cold on commit dedb992 with the chain on the extracted
driver: a plain ngspice run of the whole chain in test mode with the codes
held by sources instead of the sequencer (10 periods pulses off, 12 at
-6 dB and 12 at 0 dB, CMP_CLK low, one thread), and four plain runs of the
bias block, window, detector and comparator alone, driven by that run's
OUTP and OUTN and, in two of them, by its on-chip VDD and VSS as PWL
sources. The chain run gave a rise of 10.88 mV at -6 dB and 14.9 mV more
at 0 dB, as the testmode bench does. Its -6 dB ring was 300 mV
peak-to-peak differential, against 534 mV at 0 dB, while the model took
half the 0 dB ring of its one-edge run (456 mV). The table below gives the
-6 dB rise of the detector runs.

=========================================== ==================
Detector inputs and rails                   -6 dB rise (mV)
=========================================== ==================
chain's OUTP, OUTN, VDD and VSS             10.88
chain's OUTP and OUTN, quiet rails          7.23
ring alone (OUTP and OUTN less VDD)         6.07
chain's VDD and VSS, inputs on VDD          7.58
=========================================== ==================

Cause: two effects add up. The chain's -6 dB ring is larger than half its
0 dB ring of the one-edge run, and the supply's droop and rebound after a
pulse (down 54 mV and up 25 mV at -6 dB, the rebound late in the window)
reaches the detector as a common-mode input on both followers. The model
has neither.

Attempts:

1. The one-edge run gets a second edge 20 ns after the first at the -6 dB
   code, and the model takes a unit's current at four units from the source
   current of that edge (8.59 mA against 8.19 mA at eight units at
   ss_cold), linear in the units between four and eight. The model's -6 dB
   peak was 126.7 mV against the chain's 156.5 mV (a step of 5.61 dB
   against 3.58 dB), and procedure_errors stayed 1 at ss_cold
   (``signoff sim signoff/tx.toml model --corner ss_cold``).
2. The four-unit current is set from the -6 dB ring instead, so that the
   model's -6 dB peak has the agreement of its 0 dB peak (10.85 mA at
   ss_cold). The procedure alone on that run's parameters with this
   current (``python3 -m bobsled.procedure``) gave no decision error, with
   the -6 dB trip 4.2 mV above the pulses-off trip (178.5 and 174.3 mV).
   ``signoff sim signoff/tx.toml model --corner tt,ss_cold,ff_hot`` then
   met model_procedure at all three corners (0 errors), with -6 dB peaks
   of 201.2, 160.0 and 202.7 mV against the chain's 214.3, 156.5 and
   211.4 mV, and model_agreement of 0.545, 0.192 and 0.364 dB.

Fix: attempt 2. The model still leaves out the supply's share of the
detector's rise, so its -6 dB trip lies closer to the pulses-off trip than
on transistors (4.2 mV against 14.2 mV at ss_cold), which errs on the side
of reading a working die as failed.

1.38 Comparator input noise at ff_hot, second try
-------------------------------------------------

Runs: ``signoff sim signoff/tx.toml comparator --corner C`` at tt, ss_cold
and ff_hot, and ``signoff sim signoff/tx.toml detect --corner ss_cold``, on
the schematic, before and after each change. The bench's noise copies of
tail and pair were changed with the comparator's sizes. The sizes were chosen
with a plain ngspice deck that held the noise copies of tail and pair at
several sizes and gave their operating points and ``.noise`` at each
corner, with t_int scaled by the tail current.

Before the change the bench gave 449.5 uV at ff_hot (pair 357.4 uV over
t_int = 359 ps, sampled 272.7 uV) against 400 uV, and 351.7 uV at tt and
278.2 uV at ss_cold.

Cause: t_int is the drain capacitance times the threshold voltage over the
current, so the pair's white noise over its band of 1/(2 t_int) goes as
kT/C times Id/gm of the pair over its threshold voltage, whatever the
current. The 4 um by 0.13 um tail acted as a switch, and the pair set its
own current with 0.9 V from gate to source at ff_hot. In the plain deck the
tail carried 445 uA at a gm/Id of 3.2 at ff_hot, against 177 uA at 6.1 at
ss_cold. At ff_hot the pair therefore has both the lowest threshold voltage
and the strongest inversion.

Attempt: a pair twice as wide (16 um by 0.4 um) raises gm/Id at a given
current, and a longer tail keeps the current at ss_cold where it was and
limits it at ff_hot. In the plain deck a 4 um by 0.2 um tail gives 177 uA
at ss_cold, 275 uA at tt and 405 uA at ff_hot, with gm/Id of 8.3, 6.2 and
4.8. The sampled part is unchanged (237.0, 207.5 and 272.7 uV at tt,
ss_cold and ff_hot). The table below gives the comparator bench's figures
for the old sizes and the two attempts, each with the 16 um pair.

================ ========== ========= ========== ============= ============== =============
Tail, corner     noise (uV) pair (uV) t_int (ps) decision (ns) kick_vdet (uV) kick_vth (uV)
================ ========== ========= ========== ============= ============== =============
old, tt          351.7      259.9     676        2.89          218.0          5.6
old, ss_cold     278.2      185.3     1313       5.08          211            9.1
old, ff_hot      449.5      357.4     359        1.91          375.0          7.0
0.25 um, tt      300.8      185.3     969        3.37          218.0          6.1
0.25 um, ss_cold 249.7      139.0     1706       5.75          211            9.2
0.25 um, ff_hot  363.0      239.6     579        2.27          375.3          7.1
0.2 um, tt       303.4      189.5     846        3.12          218.1          6.9
0.2 um, ss_cold  251.7      142.5     1526       5.37          211            9.2
0.2 um, ff_hot   375.0      257.4     493        2.10          375.3          7.1
================ ========== ========= ========== ============= ============== =============

The 0.25 um tail left the most margin on the noise but slowed the decision
at ss_cold by 0.67 ns. The 0.2 um tail was taken further. It meets the noise at every
corner and slows the decision at ss_cold by 0.29 ns, although the tail
current there is unchanged. The wider pair's own drain capacitance would
explain that, but this was not checked. The move of VDET is 0.3 uV higher at
ff_hot with either tail, so the change follows the pair, and 0.1 uV higher
at tt with the 0.2 um tail. That row stays missed at ff_hot by the window's
share (1.32). The detect bench at ss_cold gave 75.1 uV of settling
(77.3 uV before), a window of 1.844 ns (1.844 ns), VDET of 185.68 mV with
pulses off (185.66 mV) and 95.47 mV at the gate (95.51 mV).

The testmode bench with these sizes and the window of 1.39
(``signoff sim signoff/tx.toml testmode --corner tt,ss_cold,ff_hot
--samples 0``) failed at ss_cold with "the sequencer's pass bit of period
17 differs from CMP_OUT". At that strobe of the pulses-off search VDET lay
118.6 uV below VTH, and CMP_OUT fell 8.71 ns after the strobe, after the
sequencer had sampled it, where the strobes before it had decided in 6.2
to 6.5 ns. ff_hot met every figure (decision_errors 0, dead group caught)
in 1208 s of CPU, and tt stopped with a time step too small and was
stopped by hand during its second deck. Not kept: the comparator went back
to the 8 um pair and the 0.13 um tail, and comparator_noise stays missed
at ff_hot. A third attempt must keep the decision within the tester's
8 ns at the smallest overdrives of the search at ss_cold, not only at the
bench's 0.1 mV.

1.39 Hold node kicked by the window at the CLK fall
---------------------------------------------------

Runs: ``signoff sim signoff/tx.toml comparator --corner ff_hot`` and
``signoff sim -j 2 signoff/tx.toml detect --corner tt,ss_cold,ff_hot``
before the change, and with each attempt the same detect run and the
comparator bench at tt, ss_cold and ff_hot (``signoff sim -j 2
signoff/tx.toml comparator --corner tt,ss_cold,ff_hot``), all on the
schematics of the bias cell, window, detector and comparator. Debug decks of the
comparator bench at ff_hot were cut at 186 ns, after the CLK fall at 175 ns
that has no strobe, and at 196 ns, after the strobe at 195 ns. Before the
change comparator_kickback_vdet was 375 uV at ff_hot, against 300 uV.

Cause: the window's output NOR held WIN low at the CLK fall while both of
its inputs switched. CLKB rose, and the XNOR of CLK and CLKD fell for about
0.3 ns, because CLKD follows CLK down only after the ramp's precharge and
three gates. The falling XNOR turned on the pull-up next to WIN, whose
upper node still sat at VDD. That charge and the overlap of the 6 um
pull-ups lifted WIN by 25 mV against 1.5 um pull-downs. The 12 um hold
switch carried the glitch onto the 0.5 pF hold node, and VDET rose by up to
352 uV 0.33 ns after the fall. The detector's dummy does not cancel it,
because WINB does not move for a glitch that small. VSS bounced by 10 mV at
the edge, but the hold capacitor returns to VSS and VDET moved with it.

The debug deck of the CLK fall with only the window's output stage changed
gave the largest moves of VDET in the table below, with the window width at
VDD/2 in the same deck.

========================================= =============== ==========
Output stage                              VDET move (uV)  width (ns)
========================================= =============== ==========
NOR as drawn                              +352, -91       1.49
NOR with its two pull-ups swapped         +322, -72       1.50
NOR of CLKB and CLKD                      +183, -184      1.49
NOR followed by two inverters             +5, -11         1.49
NAND of CLKI and DLY2, one inverter       +24, -33        1.46
NAND of CLK, TEST_EN and DLY2, inverter   +43, -42        1.51
========================================= =============== ==========

With the pull-ups swapped, the one next to WIN turns off as CLKB rises and
puts its channel charge on WIN instead. An output stage helps only when the
gate that drives WIN has no input that moves at the CLK fall.

Attempts:

1. The NOR drives WIN through two inverters (2 and 1 um, then 4 and 2 um).
   kick_vdet_uv was 152.3 uV at tt, 183.6 uV at ss_cold and 305.8 uV at
   ff_hot, with the window's share at 10.9 uV at ff_hot and 4.2 uV at
   ss_cold. The window opened about 40 ps later, which lowered the -6 dB
   rise of the detect bench at ss_cold from 4.13 to 3.68 mV.
2. WIN is CLK and DLY2, formed by a three-input NAND of CLK, TEST_EN and
   DLY2 (node SHUT) and one inverter of 4 and 2 um. The XNOR, the NOR and
   the CLKD inverter are gone. At the CLK fall DLY2 is already low, so SHUT
   stays high, and CLK sits next to SHUT in the pull-down stack, so the
   stack shares no charge with it when DLY2 rises after the fall. WIN again
   changes two gates after CLK and two gates after DLY2. Taken further
   (see below).

The comparator bench with the window of attempt 2 gave the figures below.

=============================== ======= ======= =======
Figure (uV)                     tt      ss_cold ff_hot
=============================== ======= ======= =======
kick_vdet_uv                    153.6   188.5   307.8
kick_window_uv                  40.0    36.8    43.1
kick_vth_uv                     5.8     9.1     6.9
=============================== ======= ======= =======

The detect bench gave the figures below, before the change and with the
window of attempt 2, and every row is met.

=============================== ================= ================= =================
Figure                          tt                ss_cold           ff_hot
=============================== ================= ================= =================
settle (uV)                     227.0, 234.2      77.3, 81.4        224.3, 179.7
window (ns)                     1.575, 1.583      1.844, 1.850      1.607, 1.607
VDET, pulses off (mV)           202.0, 202.4      185.7, 186.2      212.5, 213.1
gate (mV)                       93.0, 95.5        95.5, 93.2        92.0, 92.2
rise at -6 dB (mV)              6.44, 6.76        4.13, 5.57        5.61, 5.86
rise at 0 dB (mV)               15.53, 16.13      10.33, 13.36      14.00, 14.59
=============================== ================= ================= =================

Settling is 7 uV worse at tt and 45 uV better at ff_hot. In the debug
deck at ff_hot the window opened 65 ps earlier than before, nearer the
start of the stand-in ring, which is the likely reason the rises grew.

What is left at ff_hot is the comparator's own spike at the strobe. In the
debug deck of the strobe TRK fell in about 30 ps while DUMG was still
below 0.8 V, and VDET dipped by 0.29 mV 0.13 ns after the strobe. VDD,
VSS, WIN, WINB and the follower's source stayed within 0.5 mV, so the
spike comes through the sampling switch and its dummy alone. With this
window comparator_kickback_vdet would be missed at ff_hot by 7.8 uV. It
needs a dummy
drive that keeps its timing at ff_hot. On the detector's side only a larger
hold capacitor would lower the spike, and it would slow the hold node
(1.27, 1.30), so it was not tried.

The testmode bench with this window and the comparator of 1.33
(``signoff sim signoff/tx.toml testmode --corner tt,ss_cold,ff_hot
--samples 0``) failed at tt with "the sequencer's pass bit of period 16
differs from CMP_OUT". At that strobe of the pulses-off search VDET lay
97.9 uV below VTH and CMP_OUT fell 9.81 ns after the strobe, after the
sequencer had sampled it. ss_cold and ff_hot decided without error, but
took 1326 and 1223 s of CPU, against 921 and 871 s with the old window
(1.35). Not kept: the window went back to the XNOR and NOR of 1.31, and
comparator_kickback_vdet stays missed at ff_hot.

Both this run and the one of 1.38 show that a strobe of the tester's trip
search can land so close to the comparator's trip that the decision takes
longer than the 8 ns before the sequencer samples CMP_OUT. The comparator
bench's decision row is judged at 0.1 mV of overdrive and does not cover
it. The circuits that CI runs decided every strobe in time at every corner
and sample, but a change that moves VDET or the trip can bring such a
strobe back; it stands in ``signoff/pending`` as search_metastability.

1.40 Main job on a fresh clone
------------------------------

Run: ``make frame`` on a fresh clone of commit 7e70fe4 with an empty HOME,
as recorded by the review of the drawn chain.

The frame target built the netlists only, while ``signoff/tx.toml`` takes
the driver from its merged extraction, so signoff stopped at once on the
missing ``build/extracted/driver_merged.spice``. The target now depends on
``extracted`` as well, which draws the driver, extracts it with Magic and
merges its fingers before the frame bench runs.

1.41 Tail stack at 1.08 V and 85 C, extracted driver
----------------------------------------------------

Run: ``signoff sim signoff/tx.toml pulse --corner tt,ss_cold,ff_hot --at
vdd=1.08 --at temp=85`` on the circuits of commit 7e70fe4 with the
extracted driver, and the same bench at the three corners.

The new rows at 1.08 V and 85 C gave the table below. The swing misses
its 300 mV for every process, while the rejection meets its 24 dB. The
source sits about 150 mV below saturation there, against 104 to 129 mV
at the three corners, and the OUTP share falls to 0.11 to 0.31 because
the P window still closes only after STOP while the current has already
fallen. The rail difference at the current peak loses 67 to 109 mV over
all five points, so the droop of the package and decoupling is joined by
a VSS bounce of about the same size. No circuit was changed in this run.
The cause is the triode stack of the design review's row 25, and the fix
is the restack that the review describes.

================ ===== ========= ============ ========= =========
Point            Swing Rejection Drain margin Rail loss Crossing
                 mV pp dB        mV           mV        ps
================ ===== ========= ============ ========= =========
tt, 1.08 V, 85 C 298.7 32.1      -156 to -148 70 to 90  -17 to -5
ss, 1.08 V, 85 C 228.1 29.1      -167 to -158 67 to 90  -21 to -2
ff, 1.08 V, 85 C 268.7 32.0      -157 to -148 73 to 91  -15 to -9
tt               570.0 31.9      -115 to -112 83 to 103 1 to 7
ss_cold          456.2 28.5      -112 to -104 72 to 96  4 to 23
ff_hot           602.4 36.5      -129 to -118 94 to 109 -8 to -6
================ ===== ========= ============ ========= =========

1.42 Capacitive tap in the tank, first lever on the tail stack
---------------------------------------------------------------

Runs: ``signoff sim`` of the pulse bench at ss_cold and tt, each with its
1.08 V and 85 C point, from scratch configurations outside the project
whose tank presents twice (2:1) or four times (4:1) the antenna's
resistance to the driver through series and shunt MIM capacitors, with
ITAIL lowered from 20 to 14 uA. The driver is the merged extraction, the
swing and the spectrum are read across the antenna. Nothing of this
attempt is in the project.

The stack sum was first closed by hand at ss and 1.08 V. Today's stack
lacks 115 mV at -20 C and 143 mV at 85 C to reach Vdsat plus 50 mV at the
current peak. A 2:1 tap with the same antenna swing would leave 19 and
27 mV short, and a 4:1 tap that keeps 300 mV at ss hot about 4 mV short.
The table below gives the runs.

================ ================ ===== ============== ========= ============ ====
Tank             Point            Swing Width          Rejection Drain margin Peak
                                  mV pp ps             dB        mV           GHz
================ ================ ===== ============== ========= ============ ====
as drawn         ss_cold          456.2 84.2 to 90.6   28.55     -112 to -104 5.91
as drawn         ss, 1.08 V, 85 C 228.1 77.4 to 82.9   29.06     -167 to -158 5.88
as drawn         tt               570.0 88.1 to 90.5   31.95     -115 to -112 6.23
2:1 tap, retuned ss_cold          554.0 91.4 to 99.3   27.29     -97 to -82   6.19
2:1 tap, retuned ss, 1.08 V, 85 C 262.8 86.3 to 93.8   26.76     -132 to -130 6.09
2:1 tap, retuned tt               692.9 100.2 to 102.5 31.93     -98 to -95   6.48
4:1 tap          ss_cold          743.9 91.7 to 99.8   28.99     -93 to -85   6.83
4:1 tap          ss, 1.08 V, 85 C 302.1 86.3 to 94.0   23.80     -140 to -126 6.86
================ ================ ===== ============== ========= ============ ====

Neither tap was kept. At 2:1 the drain margin improved by only 15 to
37 mV and stayed near -130 mV hot, the swing at ss hot stayed below
300 mV, and the width at tt rose over the 100 ps of pulse_width because
the current pulse flattened. At 4:1 the swing at ss hot reached 302 mV,
but the rejection fell below 24 dB and the driver's own 1.5 pF a side
became 76 % of the tank's capacitance. The runs also showed that at tt
with the 2:1 tap the source is saturated at the current peak (Vds 320 to
340 mV against 208 mV) while the margin over the span above half the
peak is still -95 mV. The margin is lost on the edges of the current,
while the switch gates ramp, which less current cannot mend. The next
levers are one switch with its pulse formed at its gate, and local
decoupling beside the gate drivers (rail loss 70 to 97 mV at the peak).
Both change the driver unit, so they come with the redraw.

1.43 One switch with its pulse formed by a NOR gate in each unit
------------------------------------------------------------------

Runs: ``signoff sim`` of a one-edge chain bench (one 0 dB pulse, the
schematic driver) at tt, ss_cold and ff_hot, from scratch configurations
outside the project. The unit's two switches were replaced by one 450 um
switch whose gate is a NOR of GB and EB (series PMOS of 340 um each,
NMOS of 60 um each), with the keeper's NAND reduced to an inverter of
that gate. Nothing of this attempt is in the project.

The START and STOP edges reach the units only 28 to 32 ps apart (tt,
ss_cold and ff_hot), and the pulse of the present driver is the overlap
of two slow gate ramps (53 to 78 ps from 10 to 90 %). A fast switch gate
turns that spacing into a pulse of about 30 ps, so STOP must come 55 to
65 ps later. With one more starved stage or one more inverter pair in the
CLKD path of the delay line, and the unit's first inverters widened to
120 and 60 um to drive the NOR, the switch gate stayed high for 142 ps
at ff_hot, 185 ps at tt and 285 ps at ss_cold (GB fall to EB rise 136,
181 and 276 ps). The added delay follows the gate delays of each corner,
while the present pulse width comes from the difference of two matched
paths and stays at 80 to 93 ps. A width inside 80 to 90 ps at every
corner with one fast switch needs a STOP delay that does not follow the
process, such as a starved stage biased for a delay of a fixed RC, which
the delay line does not have. The attempt was stopped there.

1.44 Levers on the two-switch stack, one edge at ss and 1.08 V
----------------------------------------------------------------

Runs: ``signoff sim`` of the same one-edge bench on the schematic driver
at ss_cold and at ss with 1.08 V and 85 C, from scratch configurations
outside the project, each lever alone and then together. The replica in
the driver scales with every unit device. The table below gives the
worst unit of u0 and u4 for each figure.

=================================== ================ ===== ============ =========== ===========
Lever                               Point            Swing Drain margin Rail loss   OUTP share
                                                     mV pp mV           mV
=================================== ================ ===== ============ =========== ===========
none                                ss_cold          324.6 -112 to -105 75 to 85    0.29 to 0.38
none                                ss, 1.08 V, 85 C 213.8 -165 to -159 77 to 83    0.13 to 0.21
decoupling, 1500 um by 2 um a unit  ss_cold          396.7 -125 to -122 35 to 39    0.28 to 0.37
decoupling, 1500 um by 2 um a unit  ss, 1.08 V, 85 C 282.1 -179 to -176 35 to 38    0.13 to 0.20
source 2000 um by 1 um              ss_cold          371.9 -90 to -86   81 to 93    0.31 to 0.41
source 2000 um by 1 um              ss, 1.08 V, 85 C 256.1 -135 to -132 79 to 86    0.14 to 0.23
source 1000 um by 0.5 um            ss_cold          308.4 -88 to -82   71 to 77    0.26 to 0.35
source 1000 um by 0.5 um            ss, 1.08 V, 85 C 198.7 -120 to -117 72 to 77    0.11 to 0.18
switches 450 um                     ss_cold          355.6 -105 to -102 81 to 89    0.18 to 0.26
switches 450 um                     ss, 1.08 V, 85 C 292.5 -156 to -152 82 to 90    0.06 to 0.13
pair 400 um                         ss_cold          356.7 -110 to -100 77 to 85    0.26 to 0.33
pair 400 um                         ss, 1.08 V, 85 C 236.4 -159 to -153 79 to 86    0.10 to 0.16
source 2000 um, decoupling 2000 um  ss_cold          463.2 -108 to -105 32 to 36    0.30 to 0.39
source 2000 um, decoupling 2000 um  ss, 1.08 V, 85 C 340.3 -154 to -153 31 to 34    0.14 to 0.22
=================================== ================ ===== ============ =========== ===========

No lever brought the source into saturation over the span above half its
peak. Every lever that lowers the stack's drops raises the current by
about as much, because the two switches' gate ramps set the current and
the source only limits it near the peak. The decoupling meets the rail
loss and gives the largest gain in swing, and the wider source the
second largest, without the loss of OUTP share that wider switches or a
wider pair bring. The kept unit has the 2000 um source (100 fingers) and
2400 um by 2 um of decoupling in each unit. With 200 fingers the
source's drain junctions added 5 to 9 ps of width at tt and ff_hot, so
100 fingers were kept. On the schematic with one edge it swings 682.6 mV
pp at tt, 463.2 at ss_cold, 850.8 at ff_hot and 330.5 at ss, 1.08 V and
85 C, with a width of 81 to 90 ps and a rail loss of 32 to 40 mV. The
drain margin stays at -105 to -155 mV, and the row stays pending with
attempts 1.42, 1.43 and this one.

1.45 Pulse memory through the keeper level VR
-----------------------------------------------

Runs: ``signoff sim`` of the pulse bench with its 50 MHz burst, and of a
bench with two 0 dB pulses 20 ns apart, both on the schematic driver of
the kept unit at tt, from scratch configurations outside the project.

The pulse after 20 ns of idle swings 1.79 dB more than the one after 2 us,
and the sixth pulse of the 50 MHz burst 1.80 dB more. The cause is the
keeper level VR. After each pulse the keepers recharge every unit's tail
node T from VR, which falls from 0.869 V to about 0.70 V. Its follower
MRF, which carries only the 6 uA of MRS, recovers in subthreshold and is
still 97 mV low 20 ns later, and the next pulse starts from a lower T. The
unit's VB and the shared ITAIL line kick up by about 30 mV during each
pulse and are back within 2 ns, so they add no memory. The table below
gives three attempts on the pair of pulses 20 ns apart.

==================================== ========== ================= ==========
Attempt                              VR dip, mV Swing after 2 us  Memory
                                     at 20 ns   mV pp             dB
==================================== ========== ================= ==========
as kept                              97         684.9             1.79
VR decoupling 8 times (136 pF)       41         689.8             1.10
MRS 5 times (30 uA)                  48         764.6             0.94
both                                 31         776.2             0.75
==================================== ========== ================= ==========

None meets 0.3 dB, and the memory falls more slowly than the dip, about
2.4 dB for each 100 mV by which T starts lower. At the 50 MHz rate the
keepers draw about 160 uA from VR on average, which a follower of a few
microamperes cannot supply without sagging by about 130 mV. A keeper
level that holds at the test rate needs a buffer with a low output
impedance at no more static current than the supply_current row leaves,
or a unit whose pulse does not depend on T's starting level. Neither was
built, and the kept unit has the VR network as drawn.

1.46 Why the drawn driver swings more than its schematic
---------------------------------------------------------

Runs: ``signoff sim`` of a one-edge chain bench at ss_cold on the driver
of commit deba1f4, once with the schematic driver and then with its
merged extraction edited in scratch copies outside the project. The
table below gives the swing, the OUTP share of the four probed units and
the spectrum's peak.

============================================================ ===== ============ =====
Driver                                                       Swing OUTP share   Peak
                                                             mV pp              GHz
============================================================ ===== ============ =====
schematic                                                    324.5 0.29 to 0.37 6.00
merged extraction                                            456.2 0.37 to 0.55 5.91
extraction without the capacitors on PB, NB, PG and NG       445.0 0.20 to 0.45 5.92
extraction without the capacitors on OUTP and OUTN           460.9 0.40 to 0.55 6.09
extraction without the capacitors on the switch gates and T  504.5 0.59 to 0.71 5.95
extraction, kit's estimate of junctions on every device      280.3 0.04 to 0.19 5.80
extraction, kit's estimate on the tail stack only            441.7 0.34 to 0.53 5.87
extraction, kit's estimate on every device but the stack     300.2 0.04 to 0.22 5.84
============================================================ ===== ============ =====

The drawn wiring moves the swing by a few percent, and the junctions of
the gate drivers move it by 40 %. The kit's wrappers estimate each
device's drain and source junctions from its width and finger count when
no areas are given, as in the schematic's netlist, and that estimate is
larger than the drawn diffusion of the pre-drivers. The schematic's P and
N steering gates are therefore slower, the pair hands over later in the
pulse, less of the charge leaves through OUTP, and the doublet's
6.5 GHz content falls. The drawn driver is the one that signs off, so
its figures stand. The schematic runs of 1.43 to 1.45 compare levers with
each other, and their absolute swings are low by about this much.

1.47 Time step too small as the comparator's latch starts to regenerate
------------------------------------------------------------------------

Runs: plain ngspice runs, one thread each, of the testmode deck of tt
sample 2 as the tester wrote it at commit deba1f4, cut at 330 ns, once
with the comparator's nodes saved, once cut at 313.1 ns, once with
``.options itl4=100`` and once with a breakpoint every 50 ps from 312.2
to 315 ns; then the deck of this fix, whole, at the three corners and at
tt sample 2.

The cut deck stopped at 313.035 ns with a time step of 1.25e-21 s and no
cause recorded, as the whole run of 1.36 had. The saved nodes show the
latch at the start of its regeneration. XP and XN had risen together from
0.04 to 0.82 V since the evaluation began near 311.9 ns, OP and ON stood
at 0.337 and 0.344 V, and the steps had grown from 21 ps to 182 ps over
that smooth common-mode rise. The step after the last accepted one, which
enters the regeneration, was refused, and no retry was accepted down to
the minimum step. The stopped run took 67,048 Newton iterations, against
32,302 for the run cut at 313.1 ns, which followed the same 6,943
accepted points and ran through, so about 35,000 iterations went into
the retries at that one point. With ``itl4`` at 100 the run stopped at
the same time after the same 67,048 iterations, so the retries did not
fail on the iteration limit. By the stop times that 1.35 and 1.36 give,
their stops came at the same place in other strobes, 2.0 ns after the
rise of CMP_CLK at tt, 1.2 ns at ff_hot and 3.1 to 3.6 ns at ss_cold. A shunt, a tolerance or another
solver moved the stop, because each changes how long the step has grown
when the latch starts.

Fix: the tester's deck puts a breakpoint every 100 ps from 11.5 to
15.5 ns after the CLK edge of each strobe period, which holds the start
of the regeneration at the three corners. A breakpoint cuts the step
after it to a tenth of the spacing, so the latch never starts on a long
step. With the breakpoints every 50 ps the cut deck ran through 313 ns,
and so did the cut deck with breakpoints every 100 ps in every strobe
period and KLU. The deck now uses KLU. The second deck with 10 aF on
every node is gone, and a stop fails the run.

The table below compares the whole runs at tt before and after the fix
(``signoff sim signoff/tx.toml testmode --corner tt --samples 0``, extracted
driver), and gives the run of sample 2 on the deck of the fix.

=================== ============ ============ ==============
Figure              tt, before   tt, after    sample 2, after
=================== ============ ============ ==============
trip_off_mv         204.4        204.7        194.4
trip_m6_mv          217.8        217.7        206.8
vdet_off_mv         204.538      204.50       192.648
rise_m6_mv          9.467        9.509        9.135
rise_0_mv           14.018       13.997       14.372
decision errors     0            0            0
dead group errors   0            0            0
weak OUTN errors    1            1            1
ngspice CPU, s      1021.6       1048.4       1054.6
time points         72,858       75,744       76,114
=================== ============ ============ ==============

VDET with pulses off moved by 0.04 mV while the pulses-off trip moved by
0.3 mV, so what moved is the comparator's own decision near its trip,
which the breakpoints now resolve in steps below 100 ps. The breakpoints
cost 4 % more time points. The OUTN case still reads 1 (pending). On
the same deck, ff_hot and ss_cold ran through in 936.5 and 936.1 s of CPU
with no decision error and the dead group caught, with trips of 225.4 and
239.6 mV at ff_hot and 173.6 and 187.9 mV at ss_cold. Samples 1 and 3 to
8 were not run on this deck.

1.48 Pulse width of the restacked unit on the drawn driver
------------------------------------------------------------

Runs: ``signoff sim`` of the pulse bench at the three corners on the
circuits of commit ae9358b (extracted driver), then of a one-edge copy of
it at ss_cold and ff_hot with scratch netlists outside the project.

The current pulse of the restacked unit is 95.9 to 100.8 ps wide at
ff_hot, 88.4 to 95.8 ps at tt and 70.9 to 86.6 ps at ss_cold, against
91 to 93, 88 to 91 and 84 to 91 ps on the driver before it. Unit u4 at
ff_hot passes the 100 ps of pulse_width by 0.8 ps, and unit u1 is the
narrowest at ss_cold. The drawn drive nets of u1 (G1, E1, P1 and N1)
carry 103 to 115 fF of wiring against 53 to 83 fF for u0, the other
single unit, and u1 also has the lowest OUTP share (0.24 at ss_cold). The
table below gives two attempts on the one-edge bench.

============================================ ===================== =====================
Attempt                                      ss_cold, u0 to u4, ps ff_hot, u0 to u4, ps
============================================ ===================== =====================
as committed                                 70.9 to 85.6          95.9 to 100.8
group 1 output inverters twice as wide       no crossing in u1     98.7 to 100.8
delay-line starving devices 4 % wider        64.5 to 78.3          89.7 to 95.2
============================================ ===================== =====================

Doubling the group-1 output inverters alone left their first stages too
weak, and u1's N window no longer opened inside the pulse. Widening the
starving devices moves the STOP edge earlier at every corner and narrows
every unit by 5 to 7 ps, which takes u1 below 70 ps at ss_cold. The width
moves about 1.7 ps for each picosecond of START to STOP spacing, because
it is the overlap of two gate ramps. A fix needs u1's drive brought to
u0's, by shorter drive tracks or by first and output stages scaled
together for its load, before the delay line is trimmed. pulse_width and
pulse_width_design stay pending.

1.49 Merged driver netlist lighter than the drawn fingers
----------------------------------------------------------

Runs: ``signoff sim signoff/tx.toml extraction --corner tt`` on the merge
before and after the fix, and a plain ngspice AC run at tt of one switch
of 60 fingers of 5 um by 0.13 um, gate at 0.8 V, drain and source at 0 V.

Every chain bench took the driver from ``bobsled/fingers.py``, which wrote
the fingers of each device as one device of the summed width with ng set
to the finger count. The kit's sg13_lv MOS parameters divide the outer
fringe capacitance per width (cfrw) by ng, so the merged switch carried
310 fF of gate capacitance against 428 fF for the same 60 fingers apart or
written with m = 60 at 5 um. The lighter pre-driver loads made the pulse
faster and larger. On the extraction bench the one-pulse 0 dB swing at tt
was 866.9 mV on that merge against 675.6 mV on Magic's extraction of one
device a finger, +28.3 %, where the row merge_swing allows 1 %.

Fix: each group of fingers is written as one device at the drawn finger
width with m set to the count, and each finger takes the mean of the
diffusion areas and perimeters. A finger with no source area gets the
kit's estimate, so such fingers merge only with each other. The row then
read 678.46 against 675.62 mV, +0.421 %. The comparison of 1.19 (2.2 %),
and the swings of 1.46 and of every CI run before this one, were made on
the merge with ng.

In the CI run of commit bf591ff, on the corrected merge, the 0 dB swing
was 21.9 % lower at tt (667.9 against 855.4 mV pp), 35.9 % lower at
ss_cold (409.1 against 637.9 mV) and 16.0 % lower at ff_hot (855.5
against 1018.8 mV) than in the CI run of commit 22ede68, the energy per
pulse rose from 62.4 to 74.4 pJ, and rows that the old merge met now
miss: steps_corners_0_6 at ss_cold (3.809 dB, eight units swing 409.2 mV
against 263.9 mV for four), step_6_12 in mismatch sample 11 (9.037 dB),
model_agreement at every corner (1.109 to 2.084 dB) and the stretch
rejection at ss_cold (27.58 dB). One pulse of the chain from the operating
point swings 678.0 mV pp at tt and 413.1 mV at ss_cold with the drawn
driver, against 843.8 and 505.5 mV with its schematic (plain ngspice runs
of the extraction bench's deck). These rows stand in the pending list and
were not mended in this change.

1.50 Detector rise lost to the supply's droop
---------------------------------------------

Runs: plain ngspice runs, outside the project and one thread each, of the
whole chain in test mode with the codes held by sources instead of the
sequencer (TEST_EN up after 1.5 periods, pulses off to period 12, -6 dB
from period 13, 0 dB from period 21, CMP_CLK low, KLU), on the corrected
merge of 1.49 and the circuits of commit 9570609, with VDET read 0.5 ns
before the CLK fall; then ``signoff sim`` of the comparator and detect
benches at the three corners with the detector edited, and plain runs of
the comparator bench's deck at tt with scratch edits.

On the corrected netlist the -6 dB code lowered VDET (first two rows of
the table below), and at ss_cold the 0 dB code lifted it by 0.7 mV. The
follower gates take OUTP and OUTN through the coupling capacitors, and
both outputs sit on VDD through the tank's centre tap, so the gates carry
the supply's droop after each pulse. The chip's VDD - VSS fell by a mean
of 13.5 mV over the window at -6 dB and 25.7 mV at 0 dB at tt, while the
hold capacitor held VDET against VSS. Measured against VDD, the outputs'
mean over the window moved by 0.9 and 1.7 mV only. The droop grew with the
gate capacitance that 1.49 restored, and the -6 dB ring shrank to
442 mV pp at tt.

The table gives VDET with pulses off and its rises 5 pulses after each
code change (mV), and the move between 5 and 7 pulses after the change
to 0 dB.

=============================================== ======= ====== ====== =======
Hold capacitor, corner                          off     -6 dB  0 dB   0 dB
                                                        rise   rise   settle
=============================================== ======= ====== ====== =======
0.5 pF on VSS, tt                               205.82  -1.93  8.91   0.07
0.5 pF on VSS, ss_cold                          174.37  -2.06  0.72   -0.05
0.5 pF on VSS, ff_hot                           227.45  -0.02  20.70  0.14
0.5 pF on VSS, tt, merge with ng                205.79  3.18   17.82  0.09
0.5 pF on VDD, tt                               205.95  9.24   23.37  0.13
0.5 pF on VDD, ss_cold                          174.43  5.50   8.82   -0.02
0.5 pF on VDD, ff_hot                           227.63  12.07  39.48  0.22
1 pF on VDD, ss_cold                            175.91  7.23   10.51  0.07
1 pF on VDD, ff_hot                             230.64  14.86  42.81  0.84
1.5 pF on VDD, ss_cold                          176.21  8.07   10.90  0.20
0.5 pF on VDD, sink halved, ss_cold             202.69  8.01   12.61  0.29
0.5 pF on VDD, followers twice as wide, ss_cold 207.19  6.07   9.89   0.00
0.67 pF on VDD and 0.33 pF on VSS, ss_cold      175.86  4.02   6.84   0.14
0.5 pF on VDD and 0.5 pF on VSS, ss_cold        175.85  2.49   5.30   -0.02
=============================================== ======= ====== ====== =======

The rise follows the share of the hold capacitance on VDD. A larger hold
capacitor or a smaller sink lifts the rise, but it slows the return to
pulses off: with 1 pF on VDD the detect bench missed detector_settle at
every corner (1609 uV at tt), and the sink halved lifts VDET with pulses
off out of its range at ff_hot. Twice as wide followers gave 0.6 mV. The
hold capacitor therefore stays at 0.5 pF and moves to VDD.

With the hold on VDD, VDET follows the chip's supply bounce at the CLK
fall and the strobe, and comparator_kickback_vdet read 327.1 uV at tt in
the comparator bench (at most 300, 218 uV with the hold on VSS). The
bounce came from the window's logic at the CLK fall (82.5 fC) and the
comparator's evaluation at the strobe (470 fC), measured by a 0 V source
in each block's VDD. The top level's decoupling 1.3 and 1.6 times larger
lowered the kickback only to 285.2 and 281.9 uV. An RC filter in the
supply of the window alone (200 ohm, 20 pF) removed the bounce at the CLK
fall but raised the kickback at the strobe to 376.8 uV, and one in the
comparator's supply alone (100 ohm, 30 pF) gave 243.0 uV. Both together
gave 201.5 uV.

Fix: the hold capacitor is 0.5 pF on VDD. The window runs from a local
supply behind 358 ohm of rppd and 13.7 pF of MOS capacitance, and the tail
of the comparator's StrongARM core, which carries each evaluation, from one
behind 118 ohm and 27.4 pF. A first cut put the whole comparator on its
filtered supply; the model bench's test-path deck then stopped with a time
step too small as the comparator's set-reset latch flipped, 2.8 ns after
the first strobe at tt (1.52), so the latch, the clock chain and the
output stay on VDD. In the comparator bench the kickback onto VDET is then
216.6 uV at tt, 191.6 uV at ss_cold and 387 uV at ff_hot (pending), and
the decision takes 5.21 ns at ss_cold (plain runs of the bench's deck).
With the first cut, the detect bench met its four rows (settling 73.4 to
229.7 uV), and the testmode bench gave rises of 10.24 and 23.18 mV at tt,
6.25 and 9.39 mV at ss_cold and 13.81 and 38.02 mV at ff_hot with no
decision error, and none in tt samples 1 to 3 and 5 to 8 (rises of 9.47
to 10.98 mV at -6 dB) (``signoff sim signoff/tx.toml testmode``, extracted
driver). Sample 4 stopped, 1.51.

1.51 Time step too small at a strobe outside the step guard
-----------------------------------------------------------

Run: the testmode bench of 1.50, tt sample 4.

The run stopped at 913.05 ns with a time step of 1.25e-21 s, 2 ns after
a rise of CMP_CLK, as in 1.47. The step guard of 1.47 put its breakpoints
only in the periods that the procedure reads, but the sequencer strobes
every period while its hold step stays, and from the weak OUTN pass to the
0 dB pass its step stays at 2 with only the OUTN clamp changing. Periods
42 to 46 were therefore strobed without the guard. The runs before had
passed those regenerations by chance.

Fix: the guard spans every period from the first strobe to the last.

1.52 Model bench's test path stopped at the package node
--------------------------------------------------------

Runs: ``signoff sim signoff/tx.toml model --corner tt,ss_cold,ff_hot``
with the filtered supplies of 1.50, and plain runs of the test-path deck
that it wrote, cut at 33 ns or whole.

With the whole comparator on its filtered supply, the test-path deck
stopped at 32.8 ns at every corner, with a time step of 2.5e-23 s and
"trouble with node vdd_pkg", as the second comparator's set-reset latch
flipped. The top level's decoupling lumped on the deck's VDD did not move
the stop. With only the StrongARM tail on the filtered supply the cut deck
ran through, but the whole deck stopped at 270.05 ns at tt, 635.05 ns at
ss_cold and 0.4 ps at ff_hot, again at vdd_pkg, which has no capacitance
between the package inductor and its resistor.

Fix: 1 pF of pad capacitance at each package node of the deck, as the
driver bench has. The whole deck then ran through at the three corners,
and the model bench gave procedure_errors = 0 at each.


1.53 Planted bias fault not judged at ss_cold
---------------------------------------------

Runs: the whole CI on a fresh clone of commit 88d4367, and plain runs of
the test-path deck that the fault's model bench wrote at ss_cold, cut at
2 ns or whole.

The planted fault that draws the bias block's tail mirror at a quarter of
its width must fail model_swing. Its model bench gave 257.14 mV at tt,
but at ss_cold the test-path deck found no operating point: KLU reported
a singular matrix at an inner node of the comparator's filter resistor,
gmin and source stepping failed, and the run stopped, so the row gave no
value there and signoff could not judge the fault. The same deck ran
through with ngspice's default sparse solver, and so did the three
corners' decks without the fault (190 to 210 s each).

Fix: the test-path deck uses the default solver. The model bench then
gave the same figures as with KLU at the three corners (signoff sim).


1.54 0 dB to -6 dB step compressed at ss_cold
---------------------------------------------

Runs: plain ngspice runs, outside the project and one thread each, of a
one-pulse copy of the steps bench's chain (DATA high, one CLK edge, each
code held from the operating point, 2 ps steps, the swing read from
0.5 ns before the edge to 7 ns after it) at the three corners on the
circuits of commit 69752e8 (extracted driver), with the model bench's
current probes on units u0, u1, u2 and u4; a copy of the steps bench's
deck of tt mismatch sample 11 with more probes; then ``signoff sim`` of
the steps bench at tt with 20 mismatch samples and of the pulse and
ripple benches at ss_cold for the first and third attempts, and for the
third of the pulse bench at tt and ff_hot and the model bench at
ss_cold. A ``signoff sim`` of the steps bench at ss_cold, which ran the
mismatch samples there too, was stopped before it ended and gave no
figure.

At ss_cold eight units swung 409.2 mV pp and four 259.5 mV, a step of
3.95 dB. The current does not compress: each unit's source charge moved
by less than 5 % between the two codes (1.28 against 1.34 pC in u0), and
a package without inductance or resistance raised the step only to
4.33 dB. The units do not fire together. At the 0 dB code the START
switch gate of u1 rose 28 ps after u0's and its pair's N gate 34 ps after
it, and group 3's N gates 31 ps before u0's, so that at 6.5 GHz the eight
contributions spread over 120 degrees, against 40 degrees for the four
of -6 dB, and u1's component at 6.5 GHz was a fifth smaller at 0 dB
than at -6 dB. The cause is the drawn tracks of the group nets, which
the tail drive did not size for:
G1, E1, P1 and N1 carry 100 to 113 fF each, against 50 to 81 fF for u0
and 38 to 60 fF a unit for groups 2 and 3 (Magic's extraction), while a
unit's first inverter on G or E takes 93 fF (charge drawn by a 0 to
1.2 V step at tt) and one on P or N about 70 fF at the same capacitance
per um. Part of that wiring is coupling: N1 has 44 fF to G2 and N0
37 fF to G3, whose rising edges lead them by about 30 ps and help them
rise; moved to ground, these two capacitances took the 0 dB swing at
ss_cold to 336.2 mV.

The table gives the swing at ss_cold (mV pp, one-pulse runs), the
crossing of the pair currents at ss_cold over u0, u1, u2 and u4 (pulse
bench) and step_0_6 over the 20 tt mismatch samples (steps bench). The
first row is the circuit as it was; its crossing and mismatch figures
are from the CI run of commit bf591ff.

============================================ ======= ======= ====== ============ ==============
Tail drive                                   0 dB    -6 dB   Step   Crossing     step_0_6, tt
                                                             dB     ss_cold, ps  samples, dB
============================================ ======= ======= ====== ============ ==============
gating of each group sized by its units      409.2   259.5   3.95   -6.1 to -1.6 4.68 to 6.82
1: every group's gating (both stages)        504.5   283.5   5.01   -8.0 to 8.1  5.28 to 7.73
scaled to its load a unit against group 3's
2: group 1 alone, scaled as in 1             470.0   262.8   5.05   -15.2 (u1)   not run
(G x1.43, E x1.41, P x1.50, N x1.69)
3: group 1 alone, N x1.45                    465.7   265.7   4.87   -5.3 to 1.7  4.72 to 7.37
============================================ ======= ======= ====== ============ ==============

The first attempt made the eight units coherent and gave steps of 5.01,
6.28 and 5.99 dB at ss_cold, but its u1 crossed at -8.0 ps and its u2 at
8.1 ps at ss_cold, where crossing_offset had held, and sample 11 gave a
0 dB to -6 dB step of 7.73 dB, where step_0_6 had held. In that sample
the delay line's pulse is short and at -6 dB the N gates rise only 10 to
28 ps after START, so the -6 dB code swings 222 mV against 355 mV
nominal, while at 0 dB they rise 28 to 39 ps after START (the cause of
that lag was not traced). It was not kept. The second attempt, group 1
alone, put u1's crossing at -15.2 ps at ss_cold (one-pulse run). The third
scales group 1's N path by 1.45 only, which puts u1's crossing within
the others', and is kept: group 1's gating, both stages, is 1.43 (G),
1.41 (E), 1.50 (P) and 1.45 (N) times u0's.

Fix: group 1's gating as in the third attempt. On the runs above it meets
the three nominal steps at every corner (4.87, 5.84 and 5.37 dB at
ss_cold; 5.70, 5.68 and 5.21 dB at tt; 6.19, 6.03 and 5.65 dB at ff_hot,
one-pulse runs), u1's current pulse is 72.3 ps wide at ss_cold against
64.3 ps, and rail_loss is met at tt (39.3 mV). Over the tt samples
step_12_18 is 4.86 to 7.05 dB and step_6_12 5.04 to 8.39 dB (sample 11
misses). Groups 0, 2 and 3 keep their gating, so u0 and u1 still fire
about 12 ps after group 3 at tt and 23 ps after it at ss_cold, and the
eight contributions at 6.5 GHz spread over 59 degrees at ss_cold.

In the CI run of commit ea799de the steps bench gave 4.804, 5.881 and
5.374 dB at ss_cold (steps_corners rows), and over the 20 tt samples
step_0_6 4.718 to 7.368 dB, step_12_18 4.857 to 7.050 dB and step_6_12
5.042 to 8.394 dB; the pulse bench gave pulse_width 72.3 to 98.5 ps and
crossing_offset -5.3 to 1.7 ps at ss_cold. Against the CI run of commit
bf591ff, five listed misses moved the wrong way at one corner or more,
each by less than a tenth: the ripple shift at ss_cold from 3.987 to
4.233 dB (6 %), model_agreement at tt from 1.109 to 1.215 dB (9.6 %,
while its worst corner fell from 2.084 to 1.332 dB), pulse_memory_idle
and pulse_memory_rate by at most 2 % (1.340 to 1.366 dB at ff_hot) and
the drain margin at ff_hot from -126.5 to -127.8 mV. The other listed
misses improved. With pulse_width met, the planted fault of the delay
line's starving resistor is now run against a passing row, but under it
the pulse bench's post stops (the pair currents never cross inside the
shortened pulse), so pulse_width gives no value and signoff does not
count the fault as caught; it stays in ``signoff/pending``.

1.55 Model pulse peak 1.1 to 1.3 dB off the chain on the corrected merge
--------------------------------------------------------------------------

Runs: ``signoff sim signoff/tx.toml model`` at tt, ss_cold and ff_hot on
the circuits of commit 6eab98b, before and after the fix, and the pair
currents of its one-edge run at tt fed offline through the model's tank
recursion (Python, the model's bilinear band-pass at 1 ps).

With the driver merged as m = N, the model's peak lay 1.215 dB (tt),
1.120 dB (ss_cold) and 1.332 dB (ff_hot) from the chain's (CI run of
commit ea799de), where the row allows 1 dB. At tt the chain's pair
currents through the model's tank gave 372.5 mV against the chain's
357.5 mV, so the tank was not the cause; the model's own pulse gave
310.8 mV. The model took its pulse from the source current and scaled it
by pair_share, the pair charge over the source charge (0.773 at tt, 1.23).
On the corrected merge the two currents no longer have one shape: at tt the
pair current peaks at 102.2 mA for the eight units against 93.0 mA in the
source, rises in 14.3 ps (20-80 %) against 24.7 ps, and is cut when STOP
opens, while the source goes on discharging its own drain node for about
100 ps more. Scaled from the source, the model's pulse was 70 % as high
and 89.3 against 69.3 ps wide, and its differential current held 17 %
less at 6.5 GHz (1.58 against 1.90 pC).

Fix: the model bench takes the peak, delay, width, edges and split of the
pulse from the pair current, the sum of the OUTP and OUTN sides of the
four probed units, and pair_share is gone from the parameters. The
parameter files that the tests and the logic benches read
(``tb/model_tt.params``, ``tests/cases/procedure_offset_*.params``) keep
the same model output: their pair share is folded into their two unit
currents. On the runs above the error is now 0.017 dB at tt (358.1
against 357.5 mV), 0.093 dB at ss_cold (236.9 against 239.4 mV) and
0.577 dB at ff_hot (471.6 against 441.3 mV), and the model procedure
made no decision error at any of the three corners.

In the CI run of commit 2c4e0be the planted fault of the bias block's
tail mirror (a quarter of its width), which model_swing is to catch, was
not caught. Under it the model bench stopped at ss_cold: the pair current
rose in 38.0 ps (20-80 %) and began to fall before its rise ended, which
the model's pulse refused. The model now takes the product of its rise
and its fall for such a pulse, which leaves every pulse whose rise ends
before its fall unchanged (the model gives the same peaks on the three
corners' parameters of that run). On the parameters that the bench wrote
under the fault the model swings 480.2 mV (tt), 304.3 mV (ss_cold) and
710.2 mV (ff_hot), and the chain's own one-edge run 315.2 mV at ss_cold:
the fault cuts the source current, but the pair current, which the model
now follows, falls by a third to a half. The fault was caught before
because the model then took the starved source current as its pulse
(99.0 mV, 7.5 dB from the chain). It stays in ``signoff/pending`` as not
caught; no row of the chain's benches was run under it.

1.56 -6 dB to -12 dB step in mismatch sample 11
-----------------------------------------------

Runs: plain ngspice runs, outside the project and one thread each, of
the steps bench's deck of tt mismatch sample 11 as ``signoff sim
signoff/tx.toml steps --corner tt`` wrote it on commit 6eab98b, with more
vectors saved (unit currents, switch gates, group nets) and cut after the
-12 dB code; the same deck with the nominal tt models; the nominal deck
with the delay line's starving resistor at 250 um instead of 350 um; the
model bench's one-edge decks at ss_cold and ff_hot and that of ff_hot at
1.08 V (the output_swing_low_hot point of the ff process); and the steps
bench's decks of all 20 tt mismatch samples. The attempts were edits of
the tail drive in copies of these decks; an attempt that adds or removes
devices draws other random values for the devices after it, so its
samples are new draws of the same spread.

In sample 11 the -6 dB code swings 215.9 mV pp and the -12 dB code
82.1 mV, a step of 8.39 dB against 4.5 to 7.5 dB (5.77 dB on the nominal
models). The delay line's pulse is short in that sample: STOP falls
15.0 ps after START rises against 29.5 ps nominal, and the window between
a unit's START switch gate rising and its STOP switch gate falling is
48.6 to 61.8 ps against 66.5 to 71.2 ps. A unit's source charge then moves
by 2.5 to 2.7 % a picosecond of window, and the windows differ from unit
to unit: at the -6 dB code u0's is 51.6 ps, u1's 48.6 ps and u2's
61.8 ps, so u2 carries 1.12 pC against 0.84 and 0.83 pC for u0 and u1,
and the differential current of group 2's two units holds more at
6.5 GHz than that of u0 and u1 together (0.45 against 0.35 pC). The
spread is not systematic: with the nominal models and a short pulse
(STOP 17.3 ps after START) the three windows lie within 5.6 ps (54.3 to
59.9 ps) and the charges within 14 %. Against the nominal run the windows
move, beyond the 14.5 ps that the delay line takes off every unit,
by -3.6 ps (u0), -3.4 ps (u1) and +5.1 ps (u2). The tail drive's gating
moves the group nets' windows by -1.0 ps (group 0), +1.2 ps (group 1)
and +4.0 ps (group 2), and the units' own inverters the rest. The kit
draws each device's threshold with a deviation that falls with its area,
but its length with 2 nm whatever its width (1.5 % of 0.13 um), so
widening the gating lowers only the first part; which part dominates
here was not separated.

The first table gives the swings of sample 11 (mV pp, each code after
2 us of idle) and the source current's width per unit at ff_hot
(one-edge run) for the attempts that resized every group's gating.

========================================== ======= ======= ======= ====== ====== ==============
Tail drive                                 0 dB    -6 dB   -12 dB  0_6    6_12   width ff_hot
                                                                   dB     dB     ps
========================================== ======= ======= ======= ====== ====== ==============
as it is                                   504.3   215.9   82.1    7.37   8.39   93.4 to 98.5
1: output stage at L = 0.2 um, W x1.54     150.3   75.5    37.2    5.98   6.14   not run
2: input stage at L = 0.2 um, W x1.54      464.5   278.1   141.8   4.46   5.85   106.8 to 112.7
2b: input stage at L = 0.16 um, W x1.23    501.7   362.6   160.4   2.82   7.08   109.0 to 113.0
3: every stage at L = 0.2 um, W x1.54      238.4   153.8   80.1    3.81   5.66   not run
4: every width x2 at L = 0.13 um           245.0   156.1   77.5    3.91   6.08   90.5 to 94.5
========================================== ======= ======= ======= ====== ====== ==============

A slower output stage or a heavier load on START and STOP (attempts 1,
3 and 4) slows the edges that shape every unit's pulse, and the sample's
0 dB swing fell to 150 to 245 mV against 504 mV. A longer input stage
(attempts 2 and 2b) lengthens the window by about 25 ps, which meets the
-6 dB to -12 dB step in sample 11 but puts the pulse at ff_hot at 107 to
113 ps, over the 100 ps of pulse_width, and the sample's 0 dB to -6 dB
step at 4.46 dB or less.

The next attempts took the STOP edge out of the gating, so that one
ungated path drives the E nets of several groups and its own mismatch is
common to their units. The second table gives the three steps over the
20 tt samples (dB; samples outside 4.5 to 7.5 dB in brackets).

========================================== ================ ================ ================
Tail drive                                 0_6              6_12             12_18
========================================== ================ ================ ================
as it is                                   4.72 to 7.37     5.04 to 8.39     4.86 to 7.05
                                                            (11)
5: one STOP path for every group           4.83 to 8.53     5.03 to 7.42     3.08 to 6.85
                                           (11)                              (3, 12, 16)
6: as 5, START, P and N paths of groups    4.31 to 5.66     4.72 to 5.72     4.74 to 6.67
2 and 3 at x0.85 and x0.7                  (4, 8, 10, 17,
                                           18)
7: as 6, group 3 keeps its own STOP path   4.47 to 6.81     4.46 to 5.69     4.76 to 6.76
(16 samples run)                           (10)             (10)
8: every path an ungated inverter and a    4.78 to 7.90     4.90 to 7.59     4.70 to 7.47
NOR with the inverted AMP bit, one STOP    (19)             (7)
path
========================================== ================ ================ ================

With one STOP path the STOP switch gates of all units fell within 0.7 ps
of each other at tt on the nominal models, but the groups' START paths,
which the gated STOP paths had followed, differ by up to 14 ps, so the
windows spread from 54.9 ps (u0) to 68.1 ps (u4) (attempt 5). Attempt 6
brought the START switch gates within 2.1 ps and held step_6_12 in every
sample, but compressed the 0 dB to -6 dB step: START's load changes with
AMP3 through the Miller charge of group 3's gate (its 20-80 % edge takes
37.1 ps at 0 dB and 33.7 ps at -6 dB, nominal tt), and the ungated STOP
path no longer moves with it, so a -6 dB pulse's window is 2 ps longer
than a 0 dB one where it was 3 ps shorter (0_6 of 4.71 dB on the nominal
models against 5.65 dB). Its crossing at tt also moved to -19.0 ps from
-14.0 ps (one-pulse runs). Attempt 7 left the compression to the -6 dB to
-12 dB step (4.98 dB nominal). Attempt 8 makes the loads of START, PSTEER
and NSTEER independent of the code: at tt it brought the START switch
gates within 0.8 ps, swung 717 mV against 679 mV with widths of 83.8 to
85.7 ps and crossings of -13.0 to -7.0 ps, and at ff_hot and at 1.08 V
with the ff process it held the widths (94.3 to 95.6 ps) and the swing
(905.2 and 324.7 mV). At ss_cold, though, the NOR's two series PMOS slow
the START path against the STOP path: the widths fell to 64.7 to 68.1 ps,
below the 70 ps of pulse_width, the pair currents of u0, u1 and u2 never
crossed, and the swing fell to 167.1 mV. Over the 20 samples it missed 0_6
in sample 19 and 6_12 in sample 7.

None was kept. The row stays in ``signoff/pending`` with its best figure,
8.394 dB in sample 11 (the circuit as it is). Holding the step under this
mismatch needs a smaller spread of the units' windows or a longer pulse;
the units' inverters and the delay line, which set part of the spread
and the pulse's length, are kept, and the pulse at ff_hot lies within
1.5 ps of the 100 ps of pulse_width. Sharing the STOP path removes the
gating's share of the spread only if every other edge path's timing
stops moving with the code, and a gate that does so at ss_cold without
slowing the START path was not found.

1.57 Decoupling diffusion more than 20 um from a substrate tie
--------------------------------------------------------------

Run: the measurement of ``tests/test_layout.py`` (``far_from_ties``),
run by hand on the GDS that Magic wrote from the earlier script, which
takes each part of N+Activ in PWell against the kit's rule LU.b (at most
20 um from a pSD-PWell tie). With the supply decoupling MDD drawn as
one row of fingers 50 um long between its own tap strip and the unit's
top strip, the middle 16.5 um of every finger lay more than 20 um from
both strips: two parts in the unit, and twenty in the driver with the
dummy columns' 50 um devices. The kit's KLayout deck, which the sign-off
runs, passed that layout, because it flags an N+Activ shape only when no
part of it comes within 20 um of a tie.

Cause: the decoupling's fingers were drawn 50 um long, and no check that
ran measured the distance of each part of a finger to the ties.

Fix: MDD is drawn as four devices of 24 fingers of 25 um in two rows, E1
and E2, with a tap strip between them, and the dummy column's device of
that row as two devices of 25 um fingers on the same strips; the
schematic's MDD keeps its 2,400 um by 2 um, now as 96 fingers. The unit's
height is unchanged.

In the CI run of commit 08fa695, the first on this layout, the driver
signed off (driver.vpp_mv 953.0 mV at worst, extraction of one device a
finger), and every row of the chain kept its status, its figures moving
by little (0 dB swing 675.5 mV against 678.2 mV at tt in the CI run of
commit 2c4e0be, 465.6 against 465.5 mV at ss_cold and 863.9 against
867.5 mV at ff_hot).
