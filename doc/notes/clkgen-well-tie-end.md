# clkgen: well tie short of the last driver

The first drawing of the clock generator ended the n-well tie's Metal1 0.95 um inside the row, as in the array. The last pair of the row (the PMOS of the p2b driver) lies closer to the row's end than that, so the rail strap of its right finger rose past the end of the tie and ended in the well. LVS then found 43 PMOS devices against 42 in the schematic, with one finger of the p2b driver between p2b and a net of its own. The row now runs 1.5 um past the outermost pair at both ends, so every rail strap lands on its tie.
