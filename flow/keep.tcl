# Keep the divided clock's buffer
set_dont_touch [get_cells counter.eights_buffer.buffer_cell]
