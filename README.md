# bobsled-pulse

bobsled-pulse is the output stage of an impulse-radio UWB transmitter for a wearable ECG patch, on IHP SG13G2 with sg13_lv MOS devices only. Each rising clock edge whose data bit is 1 makes one tail pulse of about 85 ps in a differential current-mode driver. The first half of the pulse is steered into OUTP and the second half into OUTN, so the output current is a bi-phase doublet with no charge at DC. The doublet rings an off-core LC band-pass at 6.5 GHz (loaded Q of 10) into a 100 ohm differential antenna. A test mode detects the output amplitude on chip and compares it with a DC threshold from the tester. The supply is 1.08 to 1.32 V, shared with the patch logic, over -20 to 85 C.

## 1 Block diagram

The chain is shown below. Leaf cells are xschem schematics in `xschem/`, and the top level `spice/bobsled_tx.spice` is hand-written SPICE that also holds 151 pF of MOS supply decoupling.

```
 IBIAS --> bias --IDL--> delay_line --CLKH, CLKD--> edge_combiner --PULSE, STEER--> tail_drive --G, P, N--> driver ==> OUTP/OUTN --> tank (off core) --> 100 ohm
            |  \--ITAIL-----------------------------------------------------------------------------------^                |
 CLK -------+-------------------------------------> (XOR, AND, OOK)                 AMP[3:0]                                 |
 DATA --------------------------------------------------^                                                                  |
 TEST_EN, CLK --> window --WIN--> detector (gated source follower, hold capacitor) <--------------------------------------+
                                     | VDET
                       VTH, CMP_CLK --> comparator (StrongARM, SR latch) --> CMP_OUT
```

The edge-combining pulse generator is the design's technique: XOR(CLK, CLKD) marks both clock edges, an AND with CLK keeps the rising one, and an AND with DATA applies on-off keying. The same combination with the mid tap CLKH gives STEER, which is high for the first half of PULSE.

The amplitude codes add tail groups of 1, 1, 2 and 4 unit cells.

| AMP[3:0] | Units on | Step |
|---|---|---|
| 1111 | 8 | 0 dB |
| 0111 | 4 | -6 dB |
| 0011 | 2 | -12 dB |
| 0001 | 1 | -18 dB |

## 2 Results

RESULTS

## 3 Use

The project needs the tools below on the machine. `signoff` is the project's sign-off command, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration in `signoff/` |
| ngspice 45 | all simulation, through signoff |
| xschem | netlists of the leaf schematics |
| IHP SG13G2 kit under `$PDK_ROOT` | devices, models and xschem symbols |
| Python 3 with numpy, scipy, matplotlib and pytest | spectrum code, tester procedure, plots, tests |

Two commands do all the set-up themselves. The first runs the main job, the 10-bit frame at typical, prints its figures and writes `build/frame_tt.png` with the output and the spectrum of its first pulse. The second runs the tests.

```
make frame
make test
```

`make signoff` runs the whole sign-off, as CI does in `.ci/run`. `make crossings` runs each block bench at the crossings of the ranges (ss at 85 C, ff at 1.08 V and 85 C, ff at -20 C, tt with both passive corners), outside CI.

## 4 Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cell schematics |
| `spice/bobsled_tx.spice` | top level with supply decoupling |
| `models/tank_inductor.spice` | the tank inductor, which the kit does not model |
| `benches/` | whole-chain benches and the bench board, block benches in `benches/blocks/` |
| `bobsled/` | spectrum, step and chain figures, tester procedure, plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |
| `tests/` | pytest cases, with inputs written here in `tests/cases/` |
