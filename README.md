# bobsled-pulse

bobsled-pulse is the output stage of an impulse-radio UWB transmitter for a wearable ECG patch, on IHP SG13G2 with sg13_lv MOS devices only. Each rising clock edge whose data bit is 1 makes one tail pulse of about 90 ps in a differential current-mode driver. The first half of the pulse is steered into OUTP and the second half into OUTN, so the output current is a bi-phase doublet with no charge at DC. The doublet rings an off-core LC band-pass at 6.5 GHz (loaded Q of 10) into a 100 ohm differential antenna. A test mode detects the output amplitude on chip and compares it with a DC threshold from the tester. The supply is 1.08 to 1.32 V, shared with the patch logic, over -20 to 85 C.

## 1 Block diagram

The chain is shown below. Leaf cells are xschem schematics in `xschem/`, and the top level `spice/bobsled_tx.spice` is hand-written SPICE that also holds 151 pF of MOS supply decoupling and a damping branch of 2.6 ohm and 453 pF across the supply. The driver is drawn (section 3).

```
 IBIAS --> bias --IDL--> delay_line --CLKH, CLKD--> edge_combiner --START, STOP,--> tail_drive --G, E, P, N--> driver ==> OUTP/OUTN --> tank (off core) --> 100 ohm
            |  \--ITAIL------------------------------------------PSTEER, NSTEER--------------------------------^  (drawn)      |  |
 CLK -------+----------------------------------------> (edges, OOK)          AMP[3:0]                                              |  |
 DATA ---------------------------------------------------^                                                                        |  |
 TEST_EN, CLK --> window --WIN--> detector (follower pair on OUTP and OUTN, hold capacitor) <-------------------------------------+--+
                                     | VDET
                       VTH, CMP_CLK --> comparator (StrongARM, SR latch) --> CMP_OUT
```

The edge-combining pulse generator is the design's technique. The rising clock edge (START = CLK·DATA) and the end tap of the starved delay line (STOP = (not CLKD)·DATA) each drive one of two series switches in every unit cell of the driver, so the tail conducts only for CLK·not CLKD, from the clock edge to the end tap. STOP is qualified by DATA, so a zero bit switches no driver gate, and a DATA change while CLK is high makes no runt. The mid tap CLKH is a weaker copy of the end tap's output stage, so the crossing of the steering windows follows the STOP edge over the corners. CLKH ends the OUTP window (PSTEER) and opens the OUTN window (NSTEER), which splits the pulse into its two halves. No signal on the way carries the narrow pulse itself, so the width is set by the delay-line tap and not by the gates that buffer it.

Each unit cell holds its current source (2000 um by 1 um, its gate on VBN through a local 1 kohm and 17 pF filter), the START and STOP switches, its own slice of the steering pair, and a keeper. The steering windows are wider than the pulse, so that they survive the pre-drivers, and the keeper holds the unit's tail node at VR, the cut-off level of an open pair slice, whenever the two switches are not both on. The open pair therefore carries no charge before the pulse. VBN comes from a 1:300 replica of one unit, and VR from a follower beside it.

The chain departs from the first plan in one place, for a reason recorded in `doc/failures.rst` (1.1 and 1.2). The plan formed PULSE = XOR(CLK, CLKD)·CLK·DATA in the edge combiner and buffered it to the units. In this technology a gate with a fanout of four takes about 45 ps at tt, so an 85 ps pulse did not survive the eight gates to the switch. The same AND is now formed by the two series switches of each unit, and the edge combiner and the tail drive carry edges and windows only.

The amplitude codes add tail groups of 1, 1, 2 and 4 unit cells. The tail drive gates each group's four edge signals with its AMP bit, in two stages sized by the group's units, except group 1's: the drawn tracks of G1, E1, P1 and N1 carry 100 to 113 fF against 50 to 81 fF for u0's, so group 1's stages are 1.41 to 1.50 times u0's and its unit fires with u0's, about 12 ps after group 3's at tt (`doc/failures.rst` 1.54).

| AMP[3:0] | Units on | Step |
|---|---|---|
| 1111 | 8 | 0 dB |
| 0111 | 4 | -6 dB |
| 0011 | 2 | -12 dB |
| 0001 | 1 | -18 dB |

The production test of the output amplitude runs at 50 MHz with TEST_EN high, entered from mission mode one clock period into the run, and the tester waits 6 pulses before the first strobe. With pulses off the tester finds the comparator's trip on VTH to 0.1 mV by successive approximation, which also cancels the detector's and the comparator's offsets. It then finds the trip with the -6 dB code on. VTH is constant during each pass of codes, each code settles for 5 pulses before its strobe, and each pass keeps only the bit of its matching code: pulses-off must read 0 and -6 dB must read 1 at the pulses-off trip plus 2.5 mV, and 0 dB must read 1 at the -6 dB trip plus 2.5 mV. A die whose group of four never switches shows the code 0111 at the 0 dB step and must read 0 there, and so must a die whose OUTN half is held at the supply (the bench holds the OUTN pin at its supply through 1 ohm). The detector's follower pair takes OUTP and OUTN through matched capacitors, so both outputs carry the same load. Its 0.5 pF hold capacitor sits on VDD, the rail about which OUTP and OUTN ring through the tank's centre tap, so the supply's droop after each pulse does not lower the held level, and the window and the tail of the comparator's StrongARM core run from RC-filtered local supplies, so that their edges do not bounce VDD under the held level at the strobe (`doc/failures.rst` 1.50). The procedure is `bobsled/tester.py`; in the testmode bench it runs as one transient of 49 clock periods, in which a servo on VTH steps up after a 1 and down after a 0, and every threshold is checked afterwards against a replay of the search from the recorded decisions. The deck puts breakpoints through the comparator's regeneration in every period from the first strobe to the last, and a run that stops with a time step too small fails (`doc/failures.rst` 1.47 and 1.51).

## 2 Results

<!-- results: generated by python3 -m bobsled.results, do not edit -->

The tables below are copied from the CI run of commit 08fa695, at the corners and mismatch samples named in the Where column. A row that is not met stands in `signoff/pending` with its reason. signoff marks a chain row "on the schematic" because the chain's other blocks are schematics; the driver in those runs is its extraction.

The chain (`signoff/tx.toml`). Its benches simulate the drawn driver, extracted by Magic with the fingers of each device merged, and every other block on its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -10 dB band of each pulse's energy spectrum, 0 dB code | at least 500 | 1980.2 | MHz | ss_cold | 1980.2 | 2758.4 | met on the schematic |
| lower -10 dB edge | at least 3.1 | 5.0721 | GHz | ss_cold | 5.0721 | 5.5354 | met on the schematic |
| upper -10 dB edge | at most 10.6 | 8.1762 | GHz | tt | 7.1626 | 8.1762 | met on the schematic |
| in-band peak over the highest density in 960 to 1610 MHz | at least 24 | 28.373 | dB | ss_cold | 28.373 | 39.153 | met on the schematic |
| gps_rejection_stretch | at least 30 | 28.373 | dB | ss_cold | 28.373 | 39.153 | missed on the schematic (stretch) |
| differential peak-to-peak at the 0 dB code | at least 300 | 465.6 | mV | ss_cold | 465.6 | 863.88 | met on the schematic |
| differential peak-to-peak at the 0 dB code, 1.08 V and 85 C | at least 300 | 319.08 | mV | ff_hot temp=85 vdd=1.08 | 319.08 | 413.76 | met on the schematic |
| in-band peak over the highest density in 960 to 1610 MHz, 1.08 V and 85 C | at least 24 | 29.221 | dB | ff_hot temp=85 vdd=1.08 | 29.221 | 30.448 | met on the schematic |
| tail current pulse, full width at half maximum, set by the delay-line tap | at least 70, at most 100 | 98.542 | ps | ff_hot | 72.286 | 98.542 | met on the schematic |
| whole chain: slots whose pulse is missing or extra | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 10-bit frame 0110001011, LSB first, 500 kHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 0 dB to -6 dB code, untrimmed, under mismatch | at least 4.5, at most 7.5 | 7.1528 | dB | tt sample 11 | 4.9437 | 7.1528 | met on the schematic |
| step_6_12 | at least 4.5, at most 7.5 | 8.3929 | dB | tt sample 11 | 4.9816 | 8.3929 | missed on the schematic |
| step_12_18 | at least 4.5, at most 7.5 | 7.3514 | dB | tt sample 10 | 4.7952 | 7.3514 | met on the schematic |
| pulse peak moved by a 50 mVpp 20 MHz square ripple on VDD | at most 1 | 4.301 | dB | ss_cold | 1.3532 | 4.301 | missed on the schematic |
| supply_ripple_stretch | at most 0.5 | 4.301 | dB | ss_cold | 1.3532 | 4.301 | missed on the schematic (stretch) |
| detector output, pulses-off to -6 dB, 50 MHz pulse rate | at least 5 | 6.511 | mV | ss_cold | 6.511 | 14.252 | met on the schematic |
| detector output, -6 dB to 0 dB, 50 MHz pulse rate | at least 5 | 12.006 | mV | ss_cold | 12.006 | 39.589 | met on the schematic |
| comparator decisions at the tester's thresholds | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the tester's offset cancellation, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| mean VDD current at 500 kHz PRF, 0 dB, test mode off | at most 200 | 151.96 | uA | tt | 151.96 | 151.96 | met on the schematic |
| real-number model against transistors, pulse peak | at most 1 | 0.575 | dB | ff_hot | 0.047 | 0.575 | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| logic_reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_route | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_setup_slow | at least 0 | 4.9544 | ns | tt | 4.9544 | 4.9544 | met |
| flow_hold_slow | at least 0 | 0.22864 | ns | tt | 0.22864 | 0.22864 | met |
| flow_setup_fast | at least 0 | 5.5117 | ns | tt | 5.5117 | 5.5117 | met |
| flow_hold_fast | at least 0 | 0.09715 | ns | tt | 0.09715 | 0.09715 | met |
| 0 dB pass with AMP[3] held low reads 0 at the -6 dB trip plus 2.5 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 0 dB pass with OUTN held at the bench supply through 1 ohm reads 0 at the -6 dB trip plus 2.5 mV | at most 0 | 1 |  | tt | 1 | 1 | missed on the schematic |
| share of each group's pulse charge that leaves through OUTP | at least 0.4, at most 0.6 | 0.0441 |  | ss_cold | 0.0441 | 0.3736 | missed on the schematic |
| pair charge while the source carries below 5 % of its peak, over the pulse charge | at most 0.1 | 0.0164 |  | ss_cold | 0.0001 | 0.0164 | met on the schematic |
| least Vds - Vdsat of each unit's source while its current exceeds half its peak | at least 50 | -128.83 | mV | ff_hot | -128.83 | -106.24 | missed on the schematic |
| fall of VDD - VSS at each unit's current peak against idle, droop plus bounce | at most 40 | 44.031 | mV | ff_hot | 30.178 | 44.031 | missed on the schematic |
| OUTP-to-OUTN crossing of the pair currents from the middle of the source pulse | at least -8, at most 8 | -18.161 | ps | ff_hot | -18.161 | 1.7818 | missed on the schematic |
| tail current pulse, full width at half maximum, design window inside pulse_width | at least 80, at most 90 | 98.542 | ps | ff_hot | 72.286 | 98.542 | missed on the schematic |
| swing of a 0 dB pulse 20 ns after another, against one 2 us after another | at least -0.3, at most 0.3 | 1.9089 | dB | tt | 1.3795 | 1.9089 | missed on the schematic |
| swing of the sixth 0 dB pulse of a 50 MHz burst, against one at 500 kHz | at least -0.3, at most 0.3 | 1.92 | dB | tt | 1.3864 | 1.92 | missed on the schematic |
| 0 dB to -6 dB code at every corner, nominal | at least 4.5, at most 7.5 | 4.8009 | dB | ss_cold | 4.8009 | 6.1996 | met on the schematic |
| -6 dB to -12 dB code at every corner, nominal | at least 4.5, at most 7.5 | 5.7625 | dB | tt | 5.7625 | 6.0646 | met on the schematic |
| -12 dB to -18 dB code at every corner, nominal | at least 4.5, at most 7.5 | 5.2434 | dB | tt | 5.2434 | 5.6387 | met on the schematic |
| 0 dB swing of one pulse on the merged driver netlist against the extraction of one device a finger | at least -1, at most 1 | 0.324 | % | tt | 0.324 | 0.324 | met on the schematic |
| differential peak-to-peak of the real-number model at the 0 dB code | at least 300 | 444.17 | mV | ss_cold | 444.17 | 937.54 | met on the schematic |
| comparator input noise, rms, estimate from .noise of the sampled inputs and of the input pair over its integration time | at most 400 | 449.54 | uV | ff_hot | 278.23 | 449.54 | missed on the schematic |
| largest move of VDET against the chip's VSS from just before a strobe to the next CLK edge | at most 300 | 387 | uV | ff_hot | 191.6 | 387 | missed on the schematic |
| largest move of VTH from just before a strobe to the next CLK edge | at most 300 | 9.4 | uV | ss_cold | 5.6 | 9.4 | met on the schematic |
| CMP_CLK rising edge to CMP_OUT at VDD/2, 0.1 mV overdrive of either sign | at most 8 | 5.2148 | ns | ss_cold | 1.9243 | 5.2148 | met on the schematic |
| VDET 5 pulses after each code change, from the level that code settles to | at most 500 | 236.9 | uV | tt | 78.9 | 236.9 | met on the schematic |
| width of the detector window at VDD/2 | at least 1.5, at most 2 | 1.5831 | ns | tt | 1.5831 | 1.8579 | met on the schematic |
| VDET with pulses off, settled | at least 150, at most 250 | 185.91 | mV | ss_cold | 185.91 | 213.23 | met on the schematic |
| ring at the follower gate with the -6 dB ring of ff_hot on OUTP | at least 85 | 92.283 | mV | ss_cold | 92.283 | 96 | met on the schematic |
| decisions of the procedure on the model: 0, 1, 1 on a working die, and 0 at the 0 dB pass with AMP[3] held low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Verdict: `SIGNOFF OPEN tx (not signed off): 0 passed; open: spec, faults; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`

The drawn driver alone (`signoff/driver.toml`), extracted by Magic, into the tank and 100 ohm, with its DRC and LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential peak-to-peak at the 0 dB code, drawn driver alone into the tank and 100 ohm | at least 300 | 953 | mV | ss_cold | 953 | 1210.7 | met |

Verdict: `SIGNOFF PASS driver: 5 passed; not applicable: lock, lef, rebuilt, goals`

<!-- results end -->

The chain's benches of this run take the driver netlist with the fingers of each device merged as m = N at their drawn width (section 3). The 0 dB swing is 675.5 mV pp at tt, 465.6 mV at ss_cold and 863.9 mV at ff_hot, and the pulse peaks at 6.43 GHz at tt. The locked rows output_swing_low_hot and gps_rejection_low_hot, which run the pulse bench at 1.08 V and 85 C for each corner's process, are met (319.1 to 413.8 mV pp, 29.2 to 30.4 dB). The stretch rejection misses at ss_cold (28.37 dB against 30 dB), while the locked floor of 24 dB holds. The project rows on the tail stack, drain_margin, rail_loss, crossing_offset and pulse_width_design, and the memory rows pulse_memory_idle and pulse_memory_rate, are printed for a unit of every group. The drain margin misses at every corner (-106 to -129 mV), because the two switches' gate ramps still set the current. The rail loss misses at ff_hot (44.0 mV at worst), the crossing misses at tt and ff_hot, and a pulse 20 ns after another, or at the 50 MHz test rate, swings 1.4 to 1.9 dB more than one after 2 us, through the keeper level VR (`doc/failures.rst` 1.43 to 1.46). Unit u1 still has the narrowest current pulse and the lowest OUTP share at every corner, 72.3 ps and 0.044 at ss_cold, so pulse_width is met and the OUTP share misses at every corner. The three amplitude steps are met at each corner (4.80 to 6.20 dB) and over the 20 mismatch samples, except the -6 to -12 dB step in sample 11 (8.393 dB; analysis and attempts in `doc/failures.rst` 1.56), and the model's pulse peak lies 0.047 dB (tt), 0.124 dB (ss_cold) and 0.575 dB (ff_hot) from the chain's (`doc/failures.rst` 1.55).

The detector holds its level on VDD (section 1). VDET rises 6.5 to 14.3 mV from pulses off to -6 dB and 12.0 to 39.6 mV from -6 dB to 0 dB over the corners, and 9.2 to 14.7 mV from pulses off to -6 dB in the 8 samples, and the tester's procedure decides every pass correctly at the three corners and in the 8 samples (`doc/failures.rst` 1.50).

The chain's run ended in SIGNOFF OPEN: every row that it missed and both planted faults that it did not judge or catch stand in `signoff/pending`. Under the narrow tail-mirror fault the model swings 479.3 mV (tt), 303.4 mV (ss_cold) and 707.9 mV (ff_hot), over model_swing's 300 mV, so no row fails (`doc/failures.rst` 1.55); under the short starving resistor the pulse bench's post stops, since the pair currents never cross. The testmode deck puts breakpoints through the comparator's regeneration in every period from the first strobe to the last and runs no second deck; every testmode run went through on its one deck (`doc/failures.rst` 1.47 and 1.51). The ripple bench runs eight measured phases near the ripple's edges, and the steps bench starts 200 ns after the operating point.

The plot below shows the frame at tt from the frame bench of the same run (674.1 mV pp, 0 pulse errors): the output for the whole frame, the first pulse, and the energy spectrum of the first pulse with the UWB band (green) and the 960 to 1610 MHz band (red). It was made by `python3 -m bobsled.plot` (generated file) from the chain with the extracted driver.

![Frame at tt, output and spectrum](doc/frame_tt.png)

### 2.1 Power

The supply bench of that run sends all ones at 500 kHz with the 0 dB code, and a second section of the same transient stops the clock. The table below splits the mean VDD current at tt into its static part and the part per pulse (chain with the extracted driver).

| Quantity | Value |
|---|---|
| mean VDD current, 500 kHz, 0 dB | 152.0 uA |
| static part, clock stopped | 120.8 uA |
| energy per pulse, (mean - static) x VDD / 500 kHz | 74.9 pJ |

The energy per pulse is about two and a half times the aim of 30 pJ, and stands in `signoff/pending` (pulse_energy). The supply_current row (at most 200 uA) is met.

### 2.2 Crossings of the ranges

`make crossings` ran the pulse bench and the detector block bench at the crossings of the specification's ranges, outside CI, on the circuits of commit 03bcd7c, with every block on its schematic (the driver was not drawn yet, and the delay line's starving devices were 4 % narrower than now). The table below gives the pulse bench's figures; the detector bench held VDET with pulses off at 160 to 189 mV and gave windows of 1.38 to 2.01 ns there.

| Crossing | Swing, mV pp | Width, ps | OUTP share | Rejection, dB | Band, MHz | Drain margin, mV |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 209.1 | 87.5 to 88.2 | 0.17 to 0.25 | 26.2 | 1870 | -162 to -157 |
| ff, 1.08 V, 85 C | 285.1 | 73.6 to 74.5 | 0.19 to 0.24 | 33.4 | 2428 | -152 to -144 |
| ff, 1.32 V, -20 C | 731.0 | 89.4 to 89.6 | 0.47 to 0.48 | 36.2 | 2552 | -90 to -82 |
| tt, bcs passives | 631.0 | 88.4 to 88.6 | 0.38 to 0.39 | 34.2 | 2020 | -116 to -108 |
| tt, wcs passives | 617.2 | 96.0 to 96.4 | 0.45 to 0.45 | 32.3 | 1998 | -110 to -105 |

At 1.08 V and 85 C the swing of those circuits fell below the 300 mV of the output swing row in both processes, and the OUTP share fell to 0.17 to 0.25, because the current source and the switches have even less headroom hot than cold. No pulse error was seen at any crossing. The crossings were not run again on the restacked driver. Its swing at 1.08 V and 85 C is now judged in sign-off by the locked row output_swing_low_hot (section 2), while its OUTP share there, 0.000 to 0.068, stands in `signoff/pending` (share_low_hot).

### 2.3 CPU time and CI wall time

The table below gives the time of one run of each bench on one ngspice thread in the CI run of commit 08fa695, taken from the times of each run folder's first deck or command file and its last file. Eight runs shared the eight cores, so the wall time of a run is close to its CPU time and not below it. The planted faults' reruns are not in the table. The budget is the architecture's.

| Bench | One run in CI | Budget | Runs in CI |
|---|---|---|---|
| pulse (with its 50 MHz burst) | 250 to 309 s | 3 min | 3 corners and 3 points at 1.08 V and 85 C |
| frame | 253 s | 8 min | tt |
| steps | 183 to 262 s | 1.5 min | 3 corners and 20 mismatch samples at tt |
| ripple | 258 to 306 s | 4 min | 3 corners |
| testmode, with the sequencer in Icarus | 740 to 829 s | 15 CPU min (architecture section 9) | 3 corners and 8 mismatch samples at tt |
| detect (detector, window and comparator blocks) | 157 to 170 s | none | 3 corners |
| comparator (budget bench) | 33 to 39 s | none | 3 corners |
| supply | 60 s | 2 min | tt |
| model (one-edge run, block runs, model and tester procedure) | 275 to 301 s | about 5 min | 3 corners |
| extraction (one pulse on the merged and the per-finger driver) | 542 s | none | tt |
| logic (sequencer bench and reset test, Icarus) | 8 s | none | once |
| flow (OpenROAD, sequencer) | 58 s | none | once |
| driver (drawn driver alone, extraction of one device a finger) | 265 to 278 s | none | 3 corners |

That CI run (`.ci/run` on a fresh clone with an empty HOME, 8 cores) took 59.8 minutes of wall time and 345.7 minutes of user CPU (the shell's `time` of the whole run), against the aim of 45 minutes and 12,000 s of CPU and the landing limit of 120 minutes. The run folders of the chain's benches add up to 18,287 s and those of the driver's bench to 812 s; the planted faults' reruns took 577 s of the chain's sign-off and 45 s of the driver's. The testmode runs are within their 15 CPU minutes, and the pulse, steps and ripple benches are over their budgets. The row ci_wall_time stays in `signoff/pending`.

## 3 Drawn driver

The driver is drawn by one literal Magic Tcl script, `layout/driver.tcl`: the kit's MOS generators at written coordinates, a size table, a written placement table for the 2 x 4 array of unit cells and a written track table. The groups of four and of two are centred on the array. The two single units cannot be centred and stand 140 um from the centre, point-symmetric to each other. OUTP and OUTN run on TopMetal1 risers into 14 um TopMetal2 buses with VSS shields on both sides, and the supplies on TopMetal2 plates, TopMetal1 bars and Metal5 rails. Their resistance, computed from the drawn widths and via cuts, is at most 0.515 ohm from an output pin to its farthest unit and 0.070 ohm on a supply, and stands as lumped resistors at the driver's pins in `spice/bobsled_tx.spice` and in the driver bench. Each unit carries MOS decoupling of 2,400 um by 2 um, about 60 pF by the kit's gate capacitance, in 6,690 um² of its 19,053 um², as fingers of 25 um with a substrate tie strip between its two rows, so that no part of the driver's N+Activ lies more than 20 um from a tie (the kit's rule LU.b). `tests/test_layout.py` measures that on the built GDS, because the kit's KLayout deck flags an N+Activ shape only when no part of it comes within 20 um of a tie. The driver is 635.2 um by 308.5 um (196,020 um²), which includes that decoupling but not the 151 pF and the damping branch of the top level. `doc/driver_layout.rst` describes the floor plan, the resistances and the checks, and the plot below is made from the built GDS by `tools/layout_png.py` (`make layout-plot`, generated file).

![Drawn driver](doc/driver_layout.png)

`signoff/driver.toml` checks the drawn driver alone: DRC with the kit's KLayout deck, LVS with Magic and netgen, and its bench on Magic's extraction, which drives the driver's gate inputs from bench sources and prints the 0 dB swing. The chain's configuration takes the same extraction with the fingers of each device merged (`make extracted`, `bobsled/fingers.py`), because Magic writes one device a finger and the chain would run about 20 times slower. Each merged device keeps the drawn finger width and takes m = N, since the kit's MOS parameters divide the outer fringe capacitance by ng, and a switch of 60 fingers written with ng = 60 would carry 28 % less gate capacitance than its fingers (`doc/failures.rst` 1.49). The extraction bench holds the merge to Magic's extraction of one device a finger with one 0 dB pulse of the chain at tt (row merge_swing, within 1 %). On one pulse of the chain from the operating point (plain ngspice runs of that bench's deck as the CI run of commit ea799de wrote it, once with the schematic driver in place of the merged extraction), the drawn driver swings 11 to 19 % less than its schematic: 688.5 against 854.0 mV pp at tt and 467.6 against 524.6 mV pp at ss_cold. The schematic's devices, written with ng, carry less fringe capacitance than the drawn fingers, and the rest of the difference was not traced.

## 4 Model, test sequencer and datasheet

`model/bobsled_tx.sv` is a real-number SystemVerilog model of the transmitter for Icarus. It carries the pair current of each group, the pulse shape, the split of the doublet, the tank as a fixed-step second-order band-pass and the test path, and takes every parameter from block runs of the chain at the same corner. The model bench (`bobsled/model.py`) makes those runs, runs the model, and compares its pulse peak with its own one-edge run of the chain on transistors (row model_agreement). `doc/model.rst` gives its equations and parameters.

`make longframe` sends a random frame of 2059 pulses at 500 kHz through the model with the parameters of the model bench at tt, and compares the antenna's average power spectral density with the FCC indoor UWB mask, with the antenna's gain taken as 0 dBi. It is outside CI. Its run on commit a441970 (`python3 -m bobsled.longframe`, the command of `make longframe`, on the parameters that the model bench wrote at tt in the CI run of that commit, chain with the extracted driver merged with ng) gave the figures below, and all met. It was not run again on the corrected merge. The run before it, on a state of this tree before commit a028efa, gave the same figures.

| Figure | Model, tt | Limit |
|---|---|---|
| highest average EIRP, 3.1 to 10.6 GHz, busiest 1 ms | -74.0 dBm/MHz at 6.31 GHz | -41.3 dBm/MHz |
| highest average EIRP, 0.96 to 1.61 GHz, busiest 1 ms | -108.1 dBm/MHz | -75.3 dBm/MHz |
| peak EIRP in 50 MHz | -33.8 dBm at 6.30 GHz | 0 dBm |

The mask's figures between 1.61 and 3.1 GHz are those of the indoor rule (-53.3 and -51.3 dBm/MHz), which `doc/model.rst` cites.

The tester procedure also runs on the model with a tester's slow threshold source, one sequencer pass a threshold (`bobsled/procedure.py`, `model/procedure_bench.sv`, `doc/tester.rst`). The model bench runs it at each corner on the parameters that it has just written (row model_procedure). The model takes a unit's current at four units from the chain's -6 dB ring, 20 ns after a 0 dB pulse, because that ring lies only 3.2 to 4.1 dB below the 0 dB ring (model bench, CI run of commit ea799de); with the current of the 0 dB edge at every code the model's -6 dB trip lay within the tester's 2.5 mV margin of its pulses-off trip at ss_cold (`doc/failures.rst` 1.37). On `tb/model_tt.params` the procedure made 25 passes with no decision error, and its pulses-off trip came out 185.5 uV above det_vdet0 minus the comparator offset, since the model's comparator noise (228 uV rms, an estimate) makes the levels next to the trip read either way. Its known-answer cases in pytest give the model a comparator of +1.234 mV or -1.234 mV of offset and no noise, and find the trip within 0.1 mV. `make procedure` runs it on `tb/model_tt.params`.

`rtl/test_sequencer.sv` is the synthesisable test sequencer: it steps pulses-off, -6 dB and 0 dB, waits 5 pulses after each code change, strobes the comparator and shifts out three pass bits, and has a hold mode for the tester's trip search. `doc/test_sequencer.rst` describes it. The logic bench runs its self-checking bench around the model and its reset test in Icarus, and the flow bench runs it through the kit's stock OpenROAD flow (`flow/run.sh`). The testmode bench on transistors runs the same RTL in Icarus inside ngspice (d_cosim), with its outputs bridged to the IP's pins through the board's 50 ohm with 50 ps edges.

`doc/datasheet.rst` is the datasheet, with the source and run of each figure. Its curves are drawn from a CI build folder by `make datasheet-curves CURVES_BUILD=BUILD` (`bobsled/curves.py`, generated PNG files in `doc/`).

## 5 Use

The project needs the tools below on the machine. `signoff` is the project's sign-off command, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in `signoff/` |
| ngspice 45 | all simulation, through signoff |
| xschem | netlists of the leaf schematics |
| Magic, netgen and KLayout | layout, extraction, LVS and DRC of the driver |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, models, xschem symbols and Magic technology |
| Icarus Verilog 13, built with libvvp | the model, the sequencer's benches, and the sequencer inside ngspice (d_cosim, `ivlng`) |
| Yosys (with read_slang) and OpenROAD with the flow scripts under `$FLOW_HOME` | the sequencer's flow |
| Python 3 with numpy, scipy, matplotlib, pytest and the klayout module | spectrum code, tester procedure, model bench, netlist merge, plots, tests, the layout's tie distances |

Two commands do all the set-up themselves. The first runs the main job, the 10-bit frame at typical, prints its figures and writes `build/frame_tt.png` with the output and the spectrum of its first pulse. The second runs the tests.

```
make frame
make test
```

On a fresh clone of commit 08fa695 with an empty HOME, `make frame` ran in 5.8 minutes and printed 674.09 mV pp with 0 pulse errors at tt, and `make test` then passed 162 tests with 1 expected failure.

`make all` writes the netlists, the driver's GDS and its merged extraction. `make logic` and `make flow` run the sequencer's benches and flow, and `make longframe` the long frame through the model (section 4). `make signoff` runs the whole sign-off, as CI does in `.ci/run`. `make crossings` runs the pulse bench and the detector block bench at the crossings of the ranges, outside CI (section 2.2). `python3 -m bobsled.results BUILD` copies the row tables of a whole sign-off run into section 2.

## 6 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cell schematics |
| `rtl/`, `tb/`, `flow/` | the test sequencer, its benches on the model, and its OpenROAD flow script |
| `model/` | the real-number model and its benches |
| `layout/driver.tcl` | Magic script that draws the driver |
| `spice/bobsled_tx.spice` | top level with supply decoupling |
| `models/tank_inductor.spice` | the tank inductor, which the kit does not model |
| `benches/` | whole-chain benches and the bench board, the drawn driver's bench, the detector block bench in `benches/blocks/` |
| `bobsled/` | spectrum, step, tail and chain figures, tester procedure, model bench and long frame, logic runner, datasheet curves, extraction merge, plots, the README's results table |
| `tools/` | the GDS fix-up of the kit's rppd and the layout plot |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet and its curves, the model, the sequencer, design review table, design failures, the driver's layout |
| `tests/` | pytest cases, with inputs written here in `tests/cases/`, and the planted faults in `tests/faults/` |
