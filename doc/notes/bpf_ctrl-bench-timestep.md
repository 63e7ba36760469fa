# bpf_ctrl testbench: timestep too small on the clock pin

The reset release testbench first ran with `tran 10n 44u uic` and no capacitance on the clock pin. At the slow and fast corners ngspice stopped with "Timestep too small" on node clk during a rising clock edge (at 11.0 us slow, 16.0 us fast), while the typical corner, run with a 1 ns step, passed. A 1 ns step alone did not help at the fast corner, where the run failed at the same edge. The clock and rst_n pins now carry 50 fF of routing (cparasitic), and the transient runs with a largest step of 2 ns (`tran 10n 44u 0 2n uic`), which completes at all three corners.
