# Ring-down: timestep too small on clock edges

The first whole-filter ring-down stopped with "Timestep too small ... trouble with node vdd" at a rising clk edge after the reset release, at every corner (typical at 30.0 us, slow at 16.0 us, fast at 3.0 us). Neither the integration method (trapezoidal, gear, backward Euler), a 2 ns largest step, KLU, looser tolerances, more iterations per step, slower or smooth clock edges, nor a stiffer or softer supply network removed it. Each change only moved the failure to another edge.

Cutting the circuit down showed the cause. bpf_ctrl alone, with the bench supply, fails the same way once its counter runs, and the same flip-flops with the counter held pass. Inside the kit's sg13g2_dfrbpq_1, the nodes between stacked transistors that are both off float, and coupling leaves them 20 to 50 mV beyond the rails (net7 at 1.22 V, net9 at -0.052 V). Only the devices' junctions load them, and the PSP devices of the kit add no gmin, so gmin has no effect. When the next clock edge switches such a stack, Newton fails to converge on these near-singular nodes at any step size.

The kit's standard-cell netlists carry no parasitic capacitance, while every such node has some wiring and overlap capacitance in silicon. The ring-down therefore runs with `cshunt=1e-14`, which places 10 fF from every node to ground, in the manner of the estimated wire loads elsewhere. This is small against every node that sets a figure (the summing nodes carry about 0.2 pF of wiring and 10 pF of capacitors). With it the ring-down ran to its end at typical.
