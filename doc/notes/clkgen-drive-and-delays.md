# clkgen: first sizing of drivers and delays

The first drivers had 4 um NMOS and 8 um PMOS in four fingers. Into about 170 um of switch gate and 100 fF of routing they gave 0.27 ns edges at the typical corner (clkgen testbench), several times faster than the 1 to 2 ns wanted at the slow corner, with the supply spikes and charge injection that such edges bring. The drivers are now 1.2 um and 2.4 um in two fingers, which gives 1.1 ns at slow, 0.75 ns at typical and 0.61 ns at fast.

Both delays first used a pair of inverters with a 3 um channel. The early-to-late delay came out at 6 ns, more than needed, while the non-overlap of 3.9 ns at the fast corner left little margin over 3 ns. The early-to-late pair now has 2.5 um (4.2 to 4.5 ns) and the non-overlap pair 3.5 um (5.0 to 5.2 ns). The long-channel delays move little over the corners because the lower mobility at 85 C offsets the larger overdrive of the fast corner.
