# bpf_ctrl flow: ABC mapped for a clock period of zero

The first constraint file of the flow named its period in a variable of its own (`set period 1000.0`, then `-period $period`). The platform's makefile takes the period for ABC from the SDC text, from a line `set clk_period VALUE` or a literal `-period VALUE`, and found neither, so synthesis ran `abc ... -D 0` (1_2_yosys.log) and mapped every path for the shortest delay. The routed block still met timing, because the period is 1 us. The variable is now called clk_period, as the platform expects, and ABC gets a target of 1000000 ps.
