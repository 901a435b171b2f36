# Well taps

# Place the taps
# tapcell puts a tap every distance in the bottom and top rows and every twice that in the inner
# rows, where the first tap lies one or two distances from the row start by turns. At -distance 7
# (snapped to 15 sites, 6.9 um) every point of every row lies within 13.8 um of a tap in its own
# row, inside the kit's 15 um without leaning on a tap in the row that shares its well.
tapcell -tapcell_master gecas16__tap_1 -distance 7
