# the feedback delay cells are buffers to the resizer: global placement's remove_buffers takes
# two of the four out. Set after the grid, whose global_connect skips dont_touch cells.
set_dont_touch [get_cells {xd1_1 xd1_2 xd2_1 xd2_2}]
