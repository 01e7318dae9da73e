# Fine unit pair cell

# Draw it with the cap_array generator, as wide as cap_array so that the block stacks both in one column
set array_cell cap_fine
set array_width 17.60
source layout/cap_array.tcl
