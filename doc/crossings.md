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

Every figure below comes from `make crossings` on commit 0b2cf2d (the drawn core from Magic's
extraction with its fingers combined, every other block on its schematic), with no mismatch. The
six corners ran as three `make crossings` processes of two corners each, and every run finished
with a value. The tune figures were read from the same run folders by `scripts/post_tune.py`,
because signoff prints only the first thirty figures of a bench.

| bench and figure | ss_cold_hv | ff_hot_lv_low | ff_hot_lv_high | fs_hot_lv_high | ss_hot_lv_low | tt_cold |
|---|---|---|---|---|---|---|
| tune: lowest frequency (GHz) | 2.7047 | 2.8658 | 2.6283 | 2.6146 | 2.8640 | 2.8033 |
| tune: highest frequency (GHz) | 3.6324 | 3.6676 | 3.5380 | 3.4909 | 3.6883 | 3.6842 |
| tune: gap, sign changes | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tune: split ratio | 1.442 | 2.022 | 1.423 | 1.403 | 2.926 | 1.888 |
| gm: start-up ratio, lowest band | 3.052 | 2.667 | 1.672 | 1.729 | 2.880 | 3.739 |
| gm: coil resistance (Ohm) | 2.542 | 2.335 | 3.515 | 3.515 | 2.335 | 2.147 |
| gm: coupling-inductor mode (mS) | 11.85 | 12.14 | 10.75 | 12.70 | 13.66 | 12.17 |
| startup: tank before the kick (uV) | 8.79 | 2.27 | 2.89 | 2.71 | 0.0067 | 6.28 |
| startup: t90, both polarities (ns) | 7.12, 7.12 | 8.90, 8.91 | 10.84, 10.83 | 10.51, 10.52 | 9.63, 9.63 | 6.95, 6.95 |
| startup: tail at the kick (%) | -97.3 | -28.8 | -16.9 | -10.5 | -99.6 | -94.7 |
| startup: PW at the kick (%) | 0.16 | -1.33 | -0.91 | -1.30 | 0.16 | 0.11 |
| buffer: swing at the divider (mV) | 824.3 | 598.3 | 587.3 | 624.8 | 647.3 | 780.1 |
| bias: running VBS (V) | 0.229 | 0.229 | 0.224 | 0.242 | 0.250 | 0.229 |
| bias: well current (uA) | 0.0005 | 0.469 | 0.338 | 0.395 | 0.500 | 0.009 |
| bias: load-step overshoot (%) | 1.99 | 1.50 | 2.08 | 2.36 | 1.71 | 1.62 |
| stress: largest device voltage (V) | 1.959 | 1.647 | 1.508 | 1.505 | 1.647 | 1.808 |
| tankbias: varactor junction forward (V) | 0.058 | 0.234 | 0.253 | 0.275 | 0.214 | 0.073 |

Every locked limit and every project row holds at every crossing. The startup run is valid at
all six (at most 8.8 uV before the kick, the two polarities within 0.01 ns), the top of the
range keeps the 2 % that the design aims at (3.47 GHz) everywhere, with 3.4909 GHz at
fs_hot_lv_high, and the running VBS stays between 0.224 and 0.250 V.

The start-up ratio at the two crossings with the capacitors and resistors high (1.67 and 1.73,
no mismatch) is the lowest of the whole set, below the 1.736 that the slow corners give at mean
less 3 sigma. The specification holds that row only at the slow corners, where it is met.

## Earlier runs

On commit 9705a35, before the soft enable, the smaller fixed MIM and the follower's current
source, the startup run was void at ss_cold_hv (36.6 uV before the kick) and tt_cold (38.2 uV),
the top of the range was 3.4219 GHz at fs_hot_lv_high and 3.4664 GHz at ff_hot_lv_high, and the
running VBS was 0.186 V at ff_hot_lv_high. On commit c6cab0a, with the first two of those
changes, the range and the startup run were as above and the running VBS at ff_hot_lv_high was
still 0.186 V. The design notes ("Range recentring", "Follower current") give the fixes.
