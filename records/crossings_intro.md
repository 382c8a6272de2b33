# Crossing corners

The crossings run each block's shortest bench once, outside CI, at four corners where the
specification's ranges of process, supply, temperature and passives cross and which the five
locked corners do not cover. The locked corners (tt, ss_cold, ss_hot, ff_cold and ff_hot)
are judged by CI with every row and are not repeated here. ss_hot, a crossing until it was
locked, left this record then. At every corner vmid is half the supply.

| corner | process | supply (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

The last two corners set the passives against the transistors.

## Blocks and benches

The blocks are the leaf cells of the `[library]` list in `signoff/olotail.toml`. Each bench
was timed once at tt with `signoff sim signoff/olotail.toml BENCH --corner tt -j 1`, one at a
time, on revision 6c5169a. For each block the shortest bench whose figures depend on that
block's function, and which has a specification row, is run. Offset and trim were timed
with `--samples 2` and their time is halved, for this reason:

tool: `signoff sim` takes `--samples` of 0, or 2 or more, and stops with an error on 1.

| bench | wall time at tt (s) | run here for |
|---|---|---|
| startup | 2.2 | olotail_bias |
| offset | 2.6 a sample | not run, see below |
| stability | 2.9 | olotail_dualpre, olotail_cdummy (the second loop's phase margin) |
| power_down | 2.9 | olotail_hold, which holds both preamplifier inputs and outputs only while powered down |
| power | 3.0 | not run, its row is set at typical and it measures only supply current |
| tail | 7.7 | olotail_shaper, olotail_driver (residue at the driver output) |
| noise | 9.3 | not run, stability covers the preamplifier in less time |
| gain | 10.4 | not run, tail covers the same blocks in less time |
| linearity | 15.6 | not run, tail covers the same blocks in less time |
| trim | 17.7 a sample | not run, see below |
| wake | 23.2 | olotail_limiter, olotail_disc (early firings and the test hit) |
| walk | 25.1 | olotail_dac |
| channel | 27.8 | not run, walk covers the DAC in less time |

A second timing of tail, gain, wake, walk and channel kept the same order. The wake bench
also covers the hold's function, since its baseline 2 us after enable depends on the held
levels.

Two short benches are left out although they contain the timing path:
- The offset bench runs the whole channel, but its only row is the project's 3-sigma
  limiter offset over 20 mismatch samples, which a single run cannot give.
- The trim bench trims at 27 C and 1.2 V and checks at -20 C and 85 C, each at 1.08 V and
  1.32 V, whatever the corner, so it cannot run at a crossing's supply and temperature.

The wake bench is not used for the DAC. Its 100 fC pulse is twenty times the 5 fC
threshold, so its figures hardly move with the DAC current. The 10 fC pulse of the walk
bench crosses the threshold on its rising edge, so the walk depends directly on the DAC.

The injector (olotail_inject) is not covered. Every bench holds inj_en low, so the injector
is present only in its disabled state, and no bench with a specification row injects
through it.

## Limits

The rows are the specification's rows of these benches, with the same limits, and the
project's rows wake_hit and wake_hit_delay. The configuration includes no locked limits, so
signoff notes that its limits are its own. The power_down row is binding at ff_hot_low and
ff_hot_wcs, the fast corner at 85 C where the specification sets it. At the two slow
crossings the same limit is printed as the stretch row power_down_slow. The walk row stays a
stretch row, as in the specification. A stretch row is printed and gates nothing.

A block that stops working or misses a row at a crossing is to be mended, and the case kept
as a row, or listed in `signoff/pending`.
