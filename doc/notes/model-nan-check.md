# Model: test for a value that is not a number

The model stops with `$fatal` when an integrator output is not a number. Written as `held_a != held_a`, the test fired in Icarus but never in Verilator 5.046, so a NaN input ran to the end and reached the record. The driver's own check still failed the run, but without the model's message. A small testbench showed that Verilator evaluates `x != x` as 0 for a NaN, while a range test on the same value is true. The cause inside Verilator was not traced further.

The test is now written as a range (`!(x > -1e300 && x < 1e300)`), which is true for a NaN and for an infinity in both simulators, and tests/test_model.py feeds a NaN input to both.
