# clkgen: subcircuit parameter named ln

The inverter of the clock generator first took its channel lengths as parameters `ln` and `lp`. ngspice reads `ln` as the natural logarithm, so every instance failed to expand with "Expression err: ln" and the clkgen testbench stopped before its transient at the typical corner. The parameters are now `lenn` and `lenp`. A parameter of a project subcircuit must not share its name with an ngspice function (`ln`, `log`, `exp`, `sqrt` and so on).
