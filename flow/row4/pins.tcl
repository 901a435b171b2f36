# Block pins

# Place the cells once without pins, then the pins beside the cells that they reach
global_placement -skip_io -density 0.7
place_pins -hor_layers met3 -ver_layers met2
