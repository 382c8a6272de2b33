# Wake over mismatch

The wake bench runs outside CI over 20 mismatch samples at three of the locked corners (tt,
ss_cold and ff_hot). The seeds are signoff's fixed defaults, so a rerun draws the same samples. CI
judges the same rows at the same corners without mismatch.

The bench starts with the channel powered down, enables it at 200 ns, and injects 100 fC at 2.2 us and
again at 5.2 us, when the channel has settled. Every sample must meet each row's limit.

| row | figure | limit |
|---|---|---|
| wake_baseline | output baseline just before the first pulse, from the settled one | at most 3 mV |
| wake_peak | first peak from the settled peak | at most 5% |
| wake_fires | hits between enable and the first pulse | 0 |
| wake_hit | hits from the first pulse | exactly 1 |
| wake_hit_delay | delay of that hit from the settled hit's delay | at most 1 ns |

The first three rows are the specification's. wake_hit and wake_hit_delay are the
project's rows, from `signoff/olotail.toml`. The configuration includes no locked limits,
so signoff notes that its limits are its own.
