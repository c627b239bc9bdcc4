..  --------------------------------------------------------------------------
..  driver_layout.rst    Drawn driver: floor plan, checks and results
..  --------------------------------------------------------------------------

Driver layout
=============

The driver is drawn by one Magic Tcl script, ``layout/driver.tcl``, which
places the kit's own MOS generators (``magic::gencell``) and paints the
wiring with plain box commands. ``make layout`` writes
``build/layout/driver_unit.gds`` and ``build/layout/driver.gds``. The
device sizes stand in a table at the top of the script, so that a change
of the schematic's sizes is one edit there.

.. image:: driver_layout.png

The plot above shows the whole driver. It is made by
``tools/layout_png.py`` from the built GDS (``make layout-plot``).

Unit cell
---------

Each unit is one cell, ``driver_unit``, 92.82 um wide and 31.91 um high.
Its tail stack is drawn as rows of fingers on one axis: the current source
MCS folded into two rows at the bottom, then the STOP switch MSB, the
START switch MSA, and the steering pair MPP and MPN side by side at the
top. Every device has its drains and sources strapped on Metal2 over its
fingers, and the nodes X, Y and T pass from row to row on Metal3 jumpers.
The source's VSS fingers drop in Metal1 straight to the tap under their
row. The inverter pairs of E, G and P sit on the left of the rows that
they drive, with their PMOS in one well, and the pair of N sits on the
right of MPN, so that the two pair gates are driven from mirrored paths.
The inputs, VBN and both outputs leave the cell at its top edge on Metal3.
Every row has a substrate tap, VSS also runs down both edges in Metal1,
and VDD comes in on Metal5 from a rail along the bottom edge.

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
the two units in one column never cross. OUTP and OUTN of every unit meet
a tap on the centre line of the channel, midway between the rows. From
there the taps of columns 0 and 1 and of columns 2 and 3 join at the
middle of each pair on Metal4, and the two pair midpoints join on Metal5
at the array's centre, where the ports are. Every unit therefore reaches
OUTP and OUTN along paths of the same length.

The replica (MRP, MRA, MRB and MRC) sits above the centre of the array,
with its gates tied to the VDD rail and its drain on ITAIL. The seven
MDC devices of VBN decoupling stand in three rows below the array, their
gates on ITAIL, which runs in Metal3 past the left dummy column to the
replica and the channel. The whole driver is 378.48 um by 106.40 um.

Sign-off
--------

``signoff/driver.toml`` is of kind analog, includes the locked
``signoff/driver.limits.toml``, and lists the driver and its unit, each
with its layout. Its bench, ``benches/driver.sp``, drives the extracted
driver alone into the tank and the 100 ohm antenna. G, E, P and N come
from bench sources through 50 ohm with 30 ps edges, in the timing of the
chain: START rises at the clock edge and STOP falls 85 ps later, P opens
20 ps before START and crosses N high in the middle of the pulse, and N
closes 5 ps after STOP. ITAIL is 20 uA from the bench, and VDD and VSS
come through 0.5 nH and 0.2 ohm each, with the top level's decoupling and
damping branch. Every group is on (the 0 dB code).

The runs below were made on the layout as committed, with the unit's
sizes of the first chain.

.. table::

   ==================================================================  ================================  ==============
   Command                                                             Result                            CPU
   ==================================================================  ================================  ==============
   ``signoff run signoff/driver.toml --only drc,lvs``                  drc 2 of 2, lvs 2 of 2 passed,    about 35 s
                                                                       driver.area_um2 = 40288,
                                                                       driver_unit.area_um2 = 2969.4
   ``signoff run signoff/driver.toml --only pex``                      driver 4808 fF of wiring          11 s
   ``signoff sim signoff/driver.toml driver --corner tt``              driver.vpp_mv = 749.1, extracted  170 s
   ``signoff sim signoff/driver.toml driver --corner tt --schematic``  driver.vpp_mv = 777.1, schematic  9 s
   ``signoff run signoff/driver.toml --only faults``                   1 of 1 caught                     25 s
   ==================================================================  ================================  ==============

The extracted netlist holds every finger as its own device (about 3,300
against 170 in the schematic), which is why the extracted run costs about
20 times the schematic's. The wiring adds 363 fF to OUTP and 376 fF to
OUTN. The bench was not run at ss_cold and ff_hot while drawing, and
signoff's KLayout deck runs neither density nor antenna rules on this
cell.

The planted layout fault, ``tests/faults/crossed_steering.patch``, lands
the P and N stubs of the bottom-row unit in column 2 on each other's
tracks, so that unit steers its tail the wrong way. LVS of the driver
fails on it.
