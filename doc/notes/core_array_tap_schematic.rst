Array LVS without the tap cell's subcircuit
===========================================

Design
------

The core's sign-off configuration lists the bitcell, replica_cell, edge_cell and the array.
tap_cell is not listed, because its schematic holds no device, and the sign-off refuses a listed
analog block whose schematic holds none.

Failure
-------

LVS of the array stopped with "the schematic of array has no .subckt tap_cell, which array uses",
while the three listed leaf cells matched.

Cause and fix
-------------

The sign-off reads a cell's subcircuits from that cell's own schematic files and from the listed
cells. The array's entry now names ip/tap_cell.sp beside ip/array.sp as its schematic, and the array
matches with 2060 devices and 53 ports.
