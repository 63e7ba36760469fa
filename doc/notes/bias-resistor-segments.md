# Bias: resistor drawn in segments

## Symptom

With the schematic still giving the reference resistor as one rsil of 60 um with nine bends (b=9), LVS of the drawn bias_core failed: "xr is rsil W=0.5 L=610.62 in the schematic and W=0.5 L=594.6 in the layout" (`signoff extract signoff/bias.toml bias_core`).

## Cause

The layout draws the resistor as ten straight segments of 59.46 um in series, each an rsil of its own, so that the chain can be ended by dummies of the same shape. The match merges series resistors and compares their summed length (594.6 um), and it reads the bent schematic resistor as 610.62 um. The kit's model gives a bent rsil yet another length, (b + 1) l plus a share for each bend. No straight drawn length could therefore match while the schematic kept its bends.

## Fix

The schematic gives the resistor as the ten segments it is drawn as (xr1 to xr10, 59.46 um each, b=0). The segment length was chosen with the kit's model so that the chain keeps the total of the bent resistor: 8184.2 ohm against 8183.5 ohm at typical (+0.01 %) and 9304.8 ohm against 9326.7 ohm with the slow corner's passives (-0.23 %), from an ngspice operating point of both with cornerRES.lib.
