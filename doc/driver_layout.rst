..  --------------------------------------------------------------------------
..  driver_layout.rst    Drawn driver: floor plan, checks and results
..  --------------------------------------------------------------------------

Driver layout
=============

The driver is drawn by one Magic Tcl script, ``layout/driver.tcl``, which
places the kit's own MOS generators (``magic::gencell``) and paints the
wiring with plain box commands. ``make layout`` writes
``build/layout/driver_unit.gds`` and ``build/layout/driver.gds``, and then
``tools/gds_extblock.py`` adds the EXTBlock layer over the filter resistors,
which Magic leaves out of an rppd (it also restores the resistor's pSD,
which Magic drops from the driver's GDS). The device sizes stand in a
table at the top of the script, so that a change of the schematic's sizes
is one edit there.

.. image:: driver_layout.png

The plot above shows the whole driver. It is made by
``tools/layout_png.py`` from the built GDS (``make layout-plot``).

Unit cell
---------

Each unit is one cell, ``driver_unit``, 120.43 um wide and 69.43 um high.
Its tail stack is drawn as rows of fingers on one axis. From the bottom,
four rows hold the MOS capacitors MDL0 to MDL3 of the unit's VB filter,
two rows hold the current source MCS, folded, and then come the STOP
switch MSB, the START switch MSA, and the steering pair MPP and MPN side
by side. Every device has its drains and sources strapped on Metal2 over
its fingers, and the nodes X, Y and T pass from row to row on Metal3
jumpers. The VSS fingers of the source and of the capacitors drop in
Metal1 straight to the tap under their row.

The inverter pairs of E, G and P sit on the left of the rows that they
drive, with their PMOS in one well, and the pair of N sits on the right of
MPN, so that the two pair gates are driven from mirrored paths. The filter
resistor RB stands beside the VBN lane in the upper source row. VBN comes
down its lane to the top of RB, and a VB lane beside it carries the
bottom of RB to the gates of MCS and of the four capacitors.

The tail keeper fills the right-hand side of the two switch rows. The NAND
of the switch gates (MKP0, MKP1, MKN0 and MKN1) and its inverter (MKIP and
MKIN) stand in the STOP row, where GSB reaches them along the gate level
of MSB and GSA comes down on Metal3 from the end of MSA's gate. The pass
gate MK and MKB stands in the START row beside MSA, with T on the same
Metal2 band as the drain strap of MSA and VR on its lower band, which
runs to the VR lane at the right edge. The keeper's taps split the switch
rows' tap strips. The middle pieces reach VSS on a Metal1 strap beside
MSA to the pair row's tap, the piece under MKN0 and MKIN crosses the
inverter's well tap on Metal2 to the piece at the edge, and the well taps
of the NAND and the inverter rise on Metal1 to the pass gate's.

The inputs, VBN, VR and both outputs leave the cell at its top edge on
Metal3. Every row has a substrate tap, VSS also runs down both edges in
Metal1, and VDD comes in on Metal5 from a rail along the bottom edge.

Array
-----

Eight units stand in two rows of four. The top row is mirrored so that
the pins of both rows face a channel between them, and a dummy column of
shorted devices ends each row. The groups are placed as in the table
below, which puts the group of four on the corners and the centroid of
every group at the centre of the array.

.. table::

   ========  ========  ========  ========  ========
   Row       Column 0  Column 1  Column 2  Column 3
   ========  ========  ========  ========  ========
   top       G3        G0        G2        G3
   bottom    G3        G2        G1        G3
   ========  ========  ========  ========  ========

Each group's inputs G, E, P and N run on Metal4 tracks in the channel,
each labelled at the left end of the array. The group of four has the top
tracks and the groups of 0, 2 and 1 follow downwards, so that the stubs of
the two units in one column never cross. ITAIL and VR have the two lowest
tracks, which every column's VBN and VR stubs cross. OUTP and OUTN of
every unit meet a tap on the centre line of the channel, midway between
the rows. From there the taps of columns 0 and 1 and of columns 2 and 3
join at the middle of each pair on Metal4, and the two pair midpoints
join on Metal5 at the array's centre, where the ports are. Every unit
therefore reaches OUTP and OUTN along paths of the same length.

The replica (MRP, MRA, MRB and MRC) sits above the centre of the array,
with its gates tied to the VDD rail and its drain on ITAIL. The VR
generator stands on its right: MRS, with its gate on ITAIL beside MRC,
and MRF, with drain and gate on VDD. VR leaves the generator on Metal2
and comes down on Metal3 past the right dummy column to its channel
track. Below the array, the four MDR devices of VR decoupling take the
first row, with their gates on that riser, and the seven MDC devices of
VBN decoupling take the next two rows, with their gates on ITAIL, which
runs in Metal3 past the left dummy column to the replica and the channel.
The whole driver is 488.92 um by 186.64 um.

Sign-off
--------

``signoff/driver.toml`` is of kind analog, includes the locked
``signoff/driver.limits.toml``, and lists the driver and its unit, each
with its layout. Its bench, ``benches/driver.sp``, drives the extracted
driver alone into the tank and the 100 ohm antenna. G, E, P and N come
from bench sources through 50 ohm with 30 ps edges, in the timing of the
repaired chain: START rises at the clock edge and STOP falls 85 ps later,
P opens 80 ps ahead of START and crosses N high in the middle of the
pulse, and N closes 70 ps after STOP, three gates after the end tap as in
the edge combiner. ITAIL is 20 uA from the bench, and VDD and VSS
come through 0.5 nH and 0.2 ohm each, with the top level's decoupling and
damping branch. Every group is on (the 0 dB code).

The runs below were made on the layout as committed, with the device sizes
of the repaired unit. CPU times are user and system seconds of the whole
command.

.. table::

   ==============================================================================  ====================================  ==============
   Command                                                                         Result                                CPU
   ==============================================================================  ====================================  ==============
   ``signoff run signoff/driver.toml --only drc,lvs,pex,faults``                   drc 2 of 2, lvs 2 of 2, pex 2 of 2    113 s
                                                                                   passed, faults 1 of 1 caught,
                                                                                   driver.area_um2 = 91278,
                                                                                   driver_unit.area_um2 = 8372.9
   ``signoff sim signoff/driver.toml driver --corner tt``                          driver.vpp_mv = 425.4, extracted      319 s
   ``signoff sim signoff/driver.toml driver --corner tt --schematic``              driver.vpp_mv = 537.2, schematic      19 s
   ==============================================================================  ====================================  ==============

The swing of 425.4 mV in the table was made with N closing 12 ps after
STOP. With N closing 70 ps after STOP, as in the chain, the CI run
recorded in the README gave 620.8, 655.2 and 756.2 mV pp at ss_cold, tt
and ff_hot on the extracted driver.

The extracted netlist holds every finger as its own device (about 5,700
device lines against about 300 devices in the schematic), which is why
the extracted run costs about 17 times the schematic's. The extracted
driver swings 21% less than its schematic. The pex run gives 466 fF of
wiring on OUTP and 481 fF on OUTN, of which 31.4 fF per unit lie between
the output and the unit's T, in the side-by-side Metal1 columns of the
pair's 40 fingers of 5 um, and 44 fF between the two outputs. Inside a
unit, T carries 167 fF and the switch gates GSA and GSB 72 and 76 fF. The
bench was not run at ss_cold and ff_hot while drawing, and signoff's
KLayout deck runs neither density nor antenna rules on this cell.

The planted layout fault, ``tests/faults/crossed_steering.patch``, lands
the P and N stubs of the bottom-row unit in column 2 on each other's
tracks, so that unit steers its tail the wrong way. LVS of the driver
fails on it.
