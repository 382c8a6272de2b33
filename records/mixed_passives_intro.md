# Gain and noise with the passives on opposite ends

The locked corners move the resistors and the capacitors to the same end (wcs with ss, bcs
with ff). This record runs the gain and noise benches at ss_hot and ff_cold with the
resistors and the capacitors on opposite ends, outside CI, to show whether the gain leans
on the two moving together. A gain set by Q/Cf and resistor ratios moves with the
capacitors alone: 0.909 times typical with cap wcs and 1.111 times with cap bcs.

| corner | process | supply (V) | temperature (C) | res | cap |
|---|---|---|---|---|---|
| ss_hot_rbcs_cwcs | ss | 1.08 | 85 | bcs | wcs |
| ss_hot_rwcs_cbcs | ss | 1.08 | 85 | wcs | bcs |
| ff_cold_rbcs_cwcs | ff | 1.32 | -20 | bcs | wcs |
| ff_cold_rwcs_cbcs | ff | 1.32 | -20 | wcs | bcs |
