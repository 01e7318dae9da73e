# Group of 2 fine unit pairs

# Draw it with the cap_array generator, as wide as cap_fine so that the block stacks both in one column
set array_cell cap_fine2
set array_width 17.60
source layout/cap_array.tcl
