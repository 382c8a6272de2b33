# Gain budget

The budget testbench, `benches/budget.py`, sends 10 fC in 1 ns through the whole channel and
takes the peak of the differential signal at each block's output. Each block's gain is the
ratio of the peaks at its output and its input, so the gains multiply to the channel's gain,
and the preamplifier's gain is its peak per charge. The same run prints each resistive
load's drop from vdd and the worst Vds - Vdsat of each block's devices at rest. The
drawn preamplifier is simulated from its extraction, and its devices are found by their nets.

It runs at typical process at both temperature ends and both supply ends, and at the five
locked corners. vmid is half the supply at every point.

| point | process | supply (V) | temperature (C) | res, cap |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| tt_m20 | tt | 1.2 | -20 | typical |
| tt_85 | tt | 1.2 | 85 | typical |
| tt_108 | tt | 1.08 | 27 | typical |
| tt_132 | tt | 1.32 | 27 | typical |
| ss_cold | ss | 1.08 | -20 | wcs |
| ss_hot | ss | 1.08 | 85 | wcs |
| ff_cold | ff | 1.32 | -20 | bcs |
| ff_hot | ff | 1.32 | 85 | bcs |

Every row is reported without a bound but the channel gain, the product of the blocks' gains, which is held to the gain row's 1.7 to 2.3 mV/fC. The design notes
explain the figures.
