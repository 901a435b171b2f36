# Limits of c2xor2_1 with its contention row left out, for the loop's
# missing-row error

kind = "cells"
kit = "sky130"

[[spec]]
name = "c2xor2_1_delay"
figure = "sizing.c2xor2_1_delay_ps"
max = 450
unit = "ps"

[[spec]]
name = "c2xor2_1_retention"
figure = "retention.c2xor2_1_fmin_mhz"
max = 20
unit = "MHz"
