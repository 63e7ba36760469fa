# ratios: comparisons in the control section

The ratios testbench prints its figures only when every step arrived and every branch moved at least one unit of charge. A first version formed that test as `let moved = abs(charge_c1) > 0.05 & ...`, and ngspice stopped with "ambiguous output redirect" because it reads `>` on a `let` line as a redirect of the output. The vector function min() takes one vector only, so it cannot stand in either.

The testbench now keeps the smallest branch charge in a vector that a chain of `if` statements updates, and compares it inside an `if` condition, where `>` and `<` are comparisons. A copy of the array whose C_in transfer gate never closes (typical corner) prints no figure, as intended.
