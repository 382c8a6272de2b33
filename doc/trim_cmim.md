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

Made by `signoff run records/trim_cmim.toml -j 3 --seed 3 --out build/records/trim_cmim`
on revision 41d6840 (circuits of 0cd2ae6), outside CI; SIGNOFF PASS in 431 s. The record
writer of the other records does not read per-sample rows, so this table was typed from the
run's `spec/values.csv` and the samples' logs.

| corner | sample | injector measured (fF per V) | code 14 before trim (fC from 5) | residual on the wire at 27 C (fC) |
|---|---|---|---|---|
| tt_cwcs | 30001 | 55.86 | -0.45 | -0.025 |
| tt_cwcs | 30002 | 55.88 | +0.23 | -0.075 |
| tt_cwcs | 30003 | 55.78 | +0.03 | -0.025 |
| tt_cbcs | 30001 | 45.81 | -0.35 | -0.125 |
| tt_cbcs | 30002 | 45.84 | +0.25 | +0.025 |
| tt_cbcs | 30003 | 45.75 | +0.13 | -0.075 |

The injector moves +10.0% and -9.7% from its 50.8 fF at typical, as the capacitors do. With
the measured value every sample is trimmed to within 0.125 fC of 5 fC on the wire at both
corners, where the design value would leave 0.5 fC. The residual is the trim's own half
step and scan grid, as at typical. The row judged here, trim_residual_cmim, is this
record's own bound of 0.5 fC on every sample; the four supply and temperature ends are run
but not judged here.
