..  --------------------------------------------------------------------------
..  failures.rst    Design failures met while building, with cause and fix
..  --------------------------------------------------------------------------

1 Design failures
=================

Each failure below was seen in a simulation of the schematic. The run that
showed it is named, together with the cause and the fix.

