# clkgen: minimum area at the narrow devices' strips

The kit's MOS generator covers each source and drain strip with Metal1, and with Metal2 where it places a Via1. On the narrowest devices of the clock generator these pieces are below the minimum areas. The 0.3 um NMOS of the phase-off inverter left 0.063 um2 of Metal1 (M1.d, 0.09 um2), and strips that end at a rail kept a Metal2 piece of about 0.13 um2 (M2.d, 0.144 um2), 35 errors in all. Every strip now gets 0.35 um more Metal1 and 0.75 um more Metal2 on the side away from its gate contact, where no other wire runs.
