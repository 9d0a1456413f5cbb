# written by python3 -m tiles.logamp.studies.cells --kit sky130 (make -C doc/studies/cells KIT=sky130); do not edit
# fF added on every node of a class in the sizing's evaluation copy: the capacitance that the
# extracted cells add over the schematic, and the routing between cells

[outputs
in_cell_ff = 69.22
routing_ff = 20.00

[inner]
in_cell_ff = 22.77
routing_ff = 10.00

[outer]
in_cell_ff = 30.44
routing_ff = 10.00

[tails]
in_cell_ff = 18.91
routing_ff = 10.00

[nb]
in_cell_ff = 193.54
routing_ff = 70.00
