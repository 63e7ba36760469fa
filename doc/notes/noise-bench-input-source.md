# Noise bench: .noise stopped without an AC input

The first run of the noise bench at typical stopped in the .noise analysis with "Noise input source vref has no AC value" followed by "Too many iterations without convergence", although the operating point and the AC measurement of the unit capacitor before it had converged. The input source named in the .noise line (the vcm reference) had no AC value. It now carries `ac 1`, which changes nothing else, because only the total output noise is read and the unit capacitor is measured through its own source. An earlier version also left the next-stage load capacitors on nodes named out_p and out_n, which nothing else connected, and ngspice reported a singular matrix on their inner node. The loads now hang on outp and outn.
