# Trim with the capacitors at their corners

The injector is two cap_cmim plates in series, so its charge per volt moves with the
wafer's MIM capacitance, 0.9 times typical at the best-case corner and 1.1 times at the
worst-case corner. This record runs the trim testbench at typical MOS, 1.2 V and 27 C with
the capacitors at each corner and the resistors typical, outside CI, over three mismatch
samples of the tuning seed base 3. The testbench measures the injector inside each run and
trims with that value, as the slow control does with the wafer's measured MIM capacitance.
The residual on the wire at 27 C shows what the trim leaves with that calibration; the 1% of
the measurement itself adds 0.05 fC, and the design value would leave 0.5 fC.

| corner | process | supply (V) | temperature (C) | res | cap |
|---|---|---|---|---|---|
| tt_cwcs | tt | 1.2 | 27 | typ | wcs |
| tt_cbcs | tt | 1.2 | 27 | typ | bcs |
