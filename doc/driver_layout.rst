..  --------------------------------------------------------------------------
..  driver_layout.rst    Drawn driver: floor plan, metals and checks
..  --------------------------------------------------------------------------

Driver layout
=============

1. Drawing
----------

The driver is drawn by one Magic Tcl script, ``layout/driver.tcl``. It
places the kit's MOS generators (``magic::gencell``) at written coordinates
and paints the wiring as written rectangles. A handful of small helpers
paint a rectangle, a pin, a device with its gate strap, the straps or drops
of one parity of a device's columns, a tap strip, and a stack of metals
joined by via arrays. Every device size stands in the size table at the top
of the script, so a change of the schematic's sizes is one edit there (a
change of finger width also moves the rows, whose tops are written).
Devices that the schematic draws as one may be drawn as parallel parts,
which LVS merges: the source MCS as two halves of 1,000 um, and the supply
decoupling MDD as four devices of 600 um, two side by side in each of rows
E1 and E2, each 24 fingers of 25 um.

``make layout`` writes ``build/layout/driver_unit.gds`` and
``build/layout/driver.gds``, and ``tools/gds_extblock.py`` then adds the
EXTBlock layer over the filter resistors, which Magic leaves out of an
rppd. ``make layout-plot`` draws the plot below from the built GDS.

.. image:: driver_layout.png

2. Unit floor plan
------------------

Each unit is one cell, ``driver_unit``, 157.0 um wide (x from -88.5 to
68.5) and 121.25 um high, 19,053 um² as reported by the sign-off run of
section 9. Its devices stand in seven rows, each with its tap strip below
it. The tail stack (source, STOP switch, START switch and pair) is centred
on x = 0, one device above the other, so that X, Y and T pass between rows
on Metal3 jumpers 1.6 um apart. The table below lists the rows from the
bottom.

.. table::

   ===  ============  ==========================================================
   Row  Strip y (um)  Devices, left to right
   ===  ============  ==========================================================
   A    0.00          MDL2, MCS (first half), MDL0
   B    21.75         MDL3, MCS (second half), MDL1
   C1   43.50         ME1N, ME1P, ME2P, ME2N, MSB, MKN1, MKP1, MKP0, MKN0,
                      MKIN, MKIP
   C2   50.25         MG1N, MG1P, MG2P, MG2N, MSA, MK, MKB
   D    57.00         P pre-driver, MPP, MPN, N pre-driver (mirrored)
   E1   63.75         MDD (first and second quarter)
   E2   90.50         MDD (third and fourth quarter)
   ===  ============  ==========================================================

Each switch has its two inverters on its left in its own row, E's for the
STOP switch MSB and G's for the START switch MSA, and the second inverter's
drains meet the switch's gate strap at its left end. The keeper's NAND and
inverter stand right of MSB, where GSB reaches them along the gate level
and GSA comes down on Metal3 from the right end of MSA's gate strap. The
pass gate MK and MKB stands right of MSA, with T on the same Metal2 strap
as MSA's drains and VR on its lower strap, which runs to the VR lane at the
right edge.

The two pre-drivers of the pair are one cell, ``driver_predriver`` (two
inverters, P to PB to PG), placed once as drawn on the left of MPP and once
mirrored on the right of MPN, so that PG and NG are driven by equal paths.
The VB filter resistor RB stands at the left of row E1 between the VBN lane
and the VB lane, which carries VB down to the gate straps of rows A and B,
joined from MDL2 to MDL0 and from MDL3 to MDL1.

The local decoupling MDD fills rows E1 and E2 right above the pair row and
its pre-drivers, 116.3 um by 57.5 um up to the unit's top strip, 6,690 um²
of each unit (35%). Its fingers are 25 um long, and the tap strip between
E1 and E2 brings every part of its diffusion within 20 um of a substrate
tie, as the kit's rule LU.b asks (section 9). The inputs
G, E, P, N, VBN and VR leave the unit at its top edge on Metal3 lanes, and
OUTP and OUTN on TopMetal1 risers over the pair.

3. Array and placement
----------------------

Eight units stand in two rows of four, their origins at x = 92.1, 249.1,
406.1 and 563.1 um. The bottom row's origins are at y = 0, and the top row
is mirrored about y = 147.75 um, so that both rows face the channel between
them. The groups are placed as in the table below.

.. table::

   ==========  ========  ========  ========  ========
   Row         Column 0  Column 1  Column 2  Column 3
   ==========  ========  ========  ========  ========
   top         G3        G0        G2        G3
   bottom      G3        G2        G1        G3
   ==========  ========  ========  ========  ========

The centroids of the group of four (the corners) and of the group of two
(top column 2 and bottom column 1) fall on the centre of the array at
x = 327.6 um, y = 147.75 um. The single units cannot be centred. Unit 0
(top, column 1) and unit 1 (bottom, column 2) stand 78.5 um on either side
of the centre in x, and the middles of their tail stacks (unit y = 31.95 um)
115.8 um above and below it in y, 140.0 um from the centre. The two are
point-symmetric to each other about the centre.

A dummy column, 3.6 um wide, ends each row at both sides. It holds one
shorted device in every row of the unit, with its drains, sources and gate
on VSS, and its tap strips continue the unit's. Inside the array every
unit is the same cell, so every source, switch and pair has the same
neighbours at the same distances, 1.5 um to the next device in its row.
The dummies set the surroundings of the end units' outer devices only, 11
to 41 um away from them depending on the row. They are not adjacent to the
matched stack, which sits 34 to 54 um inside the unit's edges, and the
layout has no dummy fingers at the ends of the source, the switches or the
pair.

Below the bottom row a band holds the seven MDC devices (ITAIL
decoupling), the four MDR devices (VR decoupling), the replica MRP, MRA,
MRB and MRC, and the VR follower MRF with MRS. ITAIL rises to its channel
track on Metal3 at the left end of the array, VR at the right end.

4. Channel tracks and shields
-----------------------------

The inputs of the groups run on Metal4 tracks in the channel, each 0.3 um
wide and labelled at the left end of the array, with Metal3 stubs from the
units' lanes. The track table below gives the lower edge of each track.
The groups of the bottom row's inner columns take the low tracks and those
of the top row's the high ones, so that the stubs of two units in one
column never meet.

.. table::

   ========================  =====================  ===============
   Tracks                    y (um)                 Metal
   ========================  =====================  ===============
   ITAIL, VR                 122.25, 122.95         Metal4
   G1, E1, P1, N1            123.65 to 125.75       Metal4
   G2, E2, P2, N2            126.45 to 128.55       Metal4
   VSS shield                129.55 to 130.55       Metal4
   OUTP bus                  131.55 to 145.55       TopMetal2
   OUTN bus                  151.05 to 165.05       TopMetal2
   VSS shield                166.05 to 167.05       Metal4
   G0, E0, P0, N0            168.05 to 170.15       Metal4
   G3, E3, P3, N3            170.85 to 172.95       Metal4
   ========================  =====================  ===============

No drive track runs under the output band. The shields are tied to VSS at
both ends of the array. Every stub that reaches past the band crosses both
buses, and every track crosses the OUTP and OUTN risers of the columns it
passes in pairs. In Magic's extraction of the drawn layout (``make
extracted``, capacitance only), the largest difference between a drive
track's capacitance to OUTP and to OUTN is 0.13 fF, on N2 (1.22 fF to OUTP,
1.09 fF to OUTN). The limit is 2 fF.

5. Outputs and supplies
-----------------------

OUTP and OUTN leave each unit's pair on a 3.1 um drain strap of Metal2 and
rise through via arrays of Via2, Via3, Via4 and TopVia1 to a TopMetal1
riser 19.7 um wide, which crosses the channel. TopVia2 arrays join each
column's risers to a TopMetal2 bus 14 um wide, and the pins sit at the
middle of the buses.

VSS comes from a TopMetal2 plate over rows A and B of each unit row, 29.5 um
high, under the 30 um that the slit rule allows. Inside each unit a
TopMetal1 plate over rows A and B is joined to it by a TopVia2 array, and
the source's VSS straps (8.8 um and 6.75 um of Metal2 over its two halves)
rise to that plate through full via arrays. VDD comes from three TopMetal2
plates over rows C1 to E. Inside each unit, TopMetal1 bars join the plates
to two VDD rails on Metal5, which are stacked down at every well tap strip
and every decoupling gate strap. TopMetal1 straps in every column join the
two rows' plates, 23.5 um wide for VSS and 17.4 um wide for VDD. The pins
sit at x = 327.6 um on the bottom row's plates.

6. Path resistances
-------------------

Each path below is computed from the drawn widths and the cut counts of
its via arrays. The cuts were counted with ``tools/via_count.py`` in the
GDS that ``make layout`` writes from the committed script, and the sheet
and via values are the kit's extraction table (typical, and worst in
brackets, where the table gives one). Extraction is capacitance only, so
no simulation sees these resistances unless they are placed by hand.

The farthest unit from the OUTP pin is the top unit of column 0. Its path
is given in the table below.

.. table::

   ====================================  ==========================  =================
   Part                                  Drawn                       Resistance (ohm)
   ====================================  ==========================  =================
   TopMetal2 bus, pin to column 0        246.5 um by 14 um, 17.6 sq  0.194 (0.264)
   TopVia2 array at the column           54 cuts                     0.020
   TopMetal1 riser to the unit's pair    95.8 um by 19.7 um, 4.9 sq  0.087 (0.102)
   TopVia1 array on the drain strap      66 cuts                     0.033
   Via4, Via3 and Via2 arrays            234 cuts each               0.115 (0.256)
   Via1 on the 20 drain columns          140 cuts                    0.064 (0.143)
   Total                                                             0.513 (0.818)
   ====================================  ==========================  =================

OUTN's farthest unit is the bottom unit of column 3, whose riser is 96.9 um
long, and its path comes to 0.515 ohm (0.819). Both are within the 1 ohm
limit.

For the supplies, the figure is the drop from the pin to the farthest unit
over the driver's whole current, with all eight units drawing equal shares
(the 0 dB code). Each segment's resistance is weighted by the share of the
current that crosses it. For VSS, the farthest unit is the top unit of
column 0. Its path runs along the bottom plate (0.373 mohm for each um,
weighted length 778.5 um), up the column's TopMetal1 strap (11.3 sq) with a
TopVia2 array of 143 cuts at each end, along 75 um of the top plate, and
down the unit's own stack (819 TopVia2, 1,458 TopVia1, 4,544 Via4, 3,228
Via3, 3,228 Via2 and 962 Via1 cuts). For VDD it runs along the lowest plate
(0.386 mohm for each um, weighted length 534 um), up the column's strap
(11.3 sq) with 90 TopVia2 cuts at each end, and along 31 um of the top
plate to the unit's bars. The sums are given in the table below.

.. table::

   ======  ==================  ============================  ==================
   Supply  Farthest unit       Drop over unit current (ohm)  Equivalent (ohm)
   ======  ==================  ============================  ==================
   VSS     top row, column 0   0.556 (0.726)                 0.070 (0.091)
   VDD     top row, column 0   0.453 (0.566)                 0.057 (0.071)
   ======  ==================  ============================  ==================

Both are within the 0.1 ohm limit. The VDD figure ends at the unit's
TopMetal1 bars. Below them, the paths to the devices are the unit's local
supply, which its decoupling serves. The tap strips are 0.3 um of Metal1,
and the rails reach them through stacks of 6 to 23 cuts a level. The strips
that wells cut off reach VSS on Metal4 (the switch rows' middle strips,
through 29 and 15 cuts a level) or through stacks between the T jumpers and
a Metal5 spine (the pair row's, 25 cuts a level), each about 1 to 3 ohm.

The computed values stand as lumped resistors between the top level's
nets and the driver's pins in ``spice/bobsled_tx.spice`` (0.513 ohm on
OUTP, 0.515 on OUTN, 0.057 on VDD, 0.070 on VSS), and in the same way in
the driver bench, ``benches/driver.sp``.

7. Local decoupling
-------------------

The decoupling is counted from the charge that the unit's gate edges draw
from VDD before the current peak. With the bench's timing, PG rises 80 ps
ahead of START, GSA rises at START, and NG rises at the middle of the
pulse, at the peak; GSB is already high and falls only at STOP. The count
uses 2.0 fF of gate for each um of width at 0.13 um (12.6 fF/um² of thin
oxide, as in the top level's decoupling, plus overlap) and 0.6 fF for each
um of drain junction, with the wiring taken from Magic's extraction of the
drawn layout. The count is given in the table below.

.. table::

   ====  ================================================  ===========  ===========
   Node  Load                                              C (pF)       Q at 1.2 V
   ====  ================================================  ===========  ===========
   GSA   MSA 300 um, MKP0 and MKN0 20 um of gate;          0.85         1.02 pC
         MG2P and MG2N 230 um of drain; 73 fF of wiring
   PG    MPP 200 um of gate; MP2P and MP2N 168 um of       0.55         0.66 pC
         drain; 48 fF of wiring
   NG    as PG                                             0.55         0.66 pC
   ====  ================================================  ===========  ===========

The three edges draw 2.3 pC. Held to 80 mV of local droop, they need
2.3 pC / 0.08 V = 29 pF. The schematic's MDD, 2,400 um by 2 um, gives
4,800 um² of gate, 60.5 pF at 12.6 fF/um², and holds the count to 39 mV.
The count leaves out the first inverters and crowbar current, and was not
checked against a simulation of the unit's supply.

8. Area
-------

The whole driver is 635.2 um by 308.5 um, 196,020 um² as reported by the
sign-off run of section 9, including the units' decoupling (8 x 6,690 um²
= 53,520 um², 27%) and the band of ITAIL and VR decoupling below the
array.

9. Checks
---------

``signoff/driver.toml`` is of kind analog, includes the locked
``signoff/driver.limits.toml``, and lists the driver and its unit, each
with its layout. CPU times are user and system seconds of the whole
command. The first two runs and ``make extracted`` were made on the layout
as committed (decoupling fingers of 25 um); the run with ``-j 2`` was made
on an earlier layout with 384 decoupling fingers of 50 um and a bench with
no pad capacitance, and the CI run names its commit.

.. table::

   =========================================================  ========================================  =========
   Command                                                    Result                                    CPU
   =========================================================  ========================================  =========
   ``signoff run signoff/driver.toml --only drc,lvs``         drc 2 of 2, lvs 2 of 2 passed,            150 s
                                                              driver.area_um2 = 1.9602e+05,
                                                              driver_unit.area_um2 = 19053
   ``signoff run signoff/driver.toml``                        SIGNOFF PASS: lock, pex, lvs, drc, spec   1,036 s
                                                              and faults passed; driver.vpp_mv at
                                                              worst 953.0 mV over the three corners
   ``signoff run signoff/driver.toml -j 2``                   SIGNOFF FAIL: lock, drc, lvs, pex and     637 s
                                                              faults passed; spec gave no value at
                                                              tt, ss_cold and ff_hot (ngspice: time
                                                              step too small at vdd_pkg)
   ``.ci/run``, driver configuration, commit 08fa695          SIGNOFF PASS: pex, lvs, drc, spec and     see README
                                                              faults passed; driver.vpp_mv at worst
                                                              953.0 mV over the three corners
   ``make extracted``                                         5,683 fingers merged into 253 devices     45 s
   =========================================================  ========================================  =========

The kit's KLayout deck, which drc runs, flags an N+Activ shape under LU.b
(at most 20 um from a pSD-PWell tie) only when no part of the shape comes
within 20 um of a tie. ``tests/test_layout.py`` (``make test``) measures
each part of N+Activ in PWell in the GDS of both cells against a 64-gon
inside the 20 um circle around every tie, and finds no part farther.

On the netlist that signoff simulates (Magic's extraction, one device a
finger), ngspice first stopped in a timestep collapse at the package node
vdd_pkg within the first 7 ps at all three corners, while the merged
extraction (``make extracted``) ran through. The driver bench now gives
each package node 1 pF of pad capacitance and every node a 1 Gohm shunt.
With both, a plain ngspice run of the bench at tt ran through and gave
vpp_mv = 1077.43, and without the shunt it stopped at once. The CI run of
commit 4ffbd2e signed the driver off on that bench (driver.vpp_mv at
worst 954.68 mV), and so does the CI run of commit 08fa695 on the layout
with fingers of 25 um (table above).

Hand runs of the bench at tt before that narrowed the cause to the
decoupling fingers.
With the decoupling drawn as 1,536 fingers of 12.5 um (four rows a unit),
the per-finger netlist stopped at 1.07 ns, and a 1 Gohm shunt on every
node carried it only to 3.04 ns. Trapezoidal integration and ``itl4=200``
stopped at once. The same netlist with its 1,536 decoupling fingers
replaced by one device of the same total size ran through, and gave
vpp_mv = 916.7 (extracted, per finger apart from the decoupling, pins'
resistors of 0.513, 0.515, 0.057 and 0.070 ohm, 336 s). Redrawing the
decoupling as 384 fingers of 50 um did not help. In every extraction one
decoupling finger carries all of VSS's diffusion (13,512 um² and 95 mm of
perimeter in the layout with 384 fingers of 50 um), but that layout's
netlist with that finger's area and perimeter set to zero stopped as well,
at 23 fs (87 s). What in the many decoupling fingers stops ngspice was not found. The bench on the merged extraction
of the four-row decoupling gave vpp_mv = 825.0 at tt (pins' resistors of
0.594, 0.595, 0.055 and 0.066 ohm, 16 s).

The planted layout fault, ``tests/faults/crossed_steering.patch``, lands
the P and N stubs of the bottom-row unit in column 2 (group 1) on each
other's tracks, so that unit steers its tail the wrong way. LVS of the
driver fails on it.
