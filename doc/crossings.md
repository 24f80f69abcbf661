# Crossings

The four sign-off corners put the slow process at the low supply and the fast process at the
high supply, and both at their worst temperature. The specification's ranges also allow the
combinations in between, where a block can fail in a way the corners never show: a slow device
with the supply at 1.95 V, a fast device starved at 1.5 V, or the passives drifting against the
transistors. We run the short benches once at each of these crossings, outside CI, and record
the figures here.

## Corners

The corners live in `crossings/nesvo_crossings.toml`, which copies the cells and the short
benches of `signoff/nesvo.toml`, holds no limits and no rows, and is never read by CI. When a
bench or a cell changes in `signoff/nesvo.toml`, the copy must change with it.

| corner | process | supply (V) | temperature (C) | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.95 | 0 | high |
| ff_hot_lv_low | ff | 1.5 | 100 | low |
| ff_hot_lv_high | ff | 1.5 | 100 | high |
| fs_hot_lv_high | fs | 1.5 | 100 | high |
| ss_hot_lv_low | ss | 1.5 | 100 | low |
| tt_cold | tt | 1.8 | 0 | typical |

## Running

`make crossings` runs tune, gm, startup, buffer, bias and stress at every corner above, one
ngspice process at a time, and writes each run's log to `build/crossings/BENCH-CORNER.log`.
Every run is tried, and the target fails at the end if any run failed or gave no value. A
single case runs with, for example:

```
make crossings CROSSING_BENCHES=bias CROSSING_CORNERS=ff_hot_lv_low
```

The figures are judged by hand against the specification's limits and the project's own rows.
A block that stops working or misses a row at a crossing is mended and the case kept as a row,
or listed in `signoff/pending`.

## Results

Every figure below comes from `make crossings` on commit c6cab0a (the drawn core from Magic's
extraction with its fingers combined, every other block on its schematic), with no mismatch.
The circuit, layout and benches of later commits are the same. The six corners ran as three
`make crossings` processes of two corners each, and every run finished with a value. The tune
figures were read from the same run folders by `scripts/post_tune.py`, because signoff prints
only the first thirty figures of a bench.

| bench and figure | ss_cold_hv | ff_hot_lv_low | ff_hot_lv_high | fs_hot_lv_high | ss_hot_lv_low | tt_cold |
|---|---|---|---|---|---|---|
| tune: lowest frequency (GHz) | 2.7046 | 2.8656 | 2.6267 | 2.6135 | 2.8642 | 2.8033 |
| tune: highest frequency (GHz) | 3.6324 | 3.6677 | 3.5374 | 3.4907 | 3.6881 | 3.6842 |
| tune: gap, sign changes | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tune: split ratio | 1.441 | 2.021 | 1.420 | 1.401 | 2.926 | 1.888 |
| gm: start-up ratio, lowest band | 3.051 | 2.666 | 1.669 | 1.726 | 2.882 | 3.739 |
| gm: coil resistance (Ohm) | 2.542 | 2.335 | 3.515 | 3.515 | 2.335 | 2.147 |
| gm: coupling-inductor mode (mS) | 11.85 | 12.16 | 10.81 | 12.74 | 13.63 | 12.16 |
| startup: tank before the kick (uV) | 8.79 | 2.27 | 2.89 | 2.71 | 0.0067 | 6.28 |
| startup: t90, both polarities (ns) | 7.12, 7.12 | 8.90, 8.91 | 10.85, 10.84 | 10.51, 10.52 | 9.61, 9.61 | 6.95, 6.95 |
| startup: tail at the kick (%) | -97.3 | -28.9 | -16.9 | -10.6 | -99.6 | -94.7 |
| startup: PW at the kick (%) | -0.01 | -1.55 | -0.94 | -1.41 | -0.25 | -0.06 |
| buffer: swing at the divider (mV) | 824.3 | 598.0 | 585.0 | 623.0 | 647.9 | 780.2 |
| bias: running VBS (V) | 0.227 | 0.221 | **0.186** | 0.221 | 0.261 | 0.231 |
| bias: well current (uA) | 0.022 | 0.367 | 0.115 | 0.205 | 0.624 | 0.014 |
| bias: load-step overshoot (%) | 1.08 | 0.68 | 1.70 | 1.70 | 0.60 | 0.71 |
| stress: largest device voltage (V) | 1.959 | 1.646 | 1.505 | 1.505 | 1.648 | 1.808 |
| tankbias: varactor junction forward (V) | 0.058 | 0.234 | 0.253 | 0.274 | 0.214 | 0.073 |

Every locked limit holds at every crossing, the startup run is valid at all six (under 10 uV
before the kick, the two polarities within 0.02 ns), and the top of the range keeps the 2 % that
the design aims at (3.47 GHz) everywhere, with 3.4907 GHz at fs_hot_lv_high. The one miss, in
bold, is the running VBS at ff_hot_lv_high, 0.186 V against the project's 0.2 V of
`body_bias_min`. The fast process at 1.5 V with the resistors high lowers the replica's shift.
It is listed in `signoff/pending` (`crossing_body_bias`). Lifting the whole window by the 14 mV
it needs would, at 2.5 times the well current for every 30 mV, take ss_hot_lv_low from 0.62 to
about 0.95 uA and ff_hot (0.56 uA in CI) to about 0.86 uA against the 1 uA of `well_current`, so
the fix is to narrow the spread between the corners, not to raise the bias.

The start-up ratio at the two crossings with the capacitors and resistors high (1.67 and 1.73,
no mismatch) is the lowest of the whole set, below the 1.735 that the slow corners give at mean
less 3 sigma. The specification holds that row only at the slow corners, where it is met.

An earlier run on commit 9705a35, before the soft enable and the smaller fixed MIM, left the
startup run void at ss_cold_hv (36.6 uV) and tt_cold (38.2 uV), and the top of the range at
3.4219 GHz (fs_hot_lv_high) and 3.4664 GHz (ff_hot_lv_high).
