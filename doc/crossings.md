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

Every figure below comes from `make crossings` on commit 9705a35 (the drawn core from Magic's
extraction with its fingers combined, every other block on its schematic), with no mismatch.
The tune figures were read from the same run folders by `scripts/post_tune.py`, because signoff
prints only the first thirty figures of a bench. The target exited with a failure, because the
startup bench is void at two crossings.

| bench and figure | ss_cold_hv | ff_hot_lv_low | ff_hot_lv_high | fs_hot_lv_high | ss_hot_lv_low | tt_cold |
|---|---|---|---|---|---|---|
| tune: lowest frequency (GHz) | 2.6736 | 2.8359 | 2.5948 | 2.5825 | 2.8343 | 2.7723 |
| tune: highest frequency (GHz) | 3.5581 | 3.6070 | **3.4664** | **3.4219** | 3.6259 | 3.6156 |
| tune: gap, sign changes | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tune: split ratio | 1.439 | 2.023 | 1.423 | 1.405 | 2.939 | 1.888 |
| gm: start-up ratio, lowest band | 3.000 | 2.629 | 1.641 | 1.698 | 2.843 | 3.680 |
| gm: coil resistance (Ohm) | 2.542 | 2.335 | 3.515 | 3.515 | 2.335 | 2.147 |
| gm: coupling-inductor mode (mS) | 11.81 | 12.13 | 10.77 | 12.69 | 13.59 | 12.12 |
| startup: tank before the kick (uV) | **36.6, void** | 9.21 | 6.22 | 5.91 | 6.28 | **38.2, void** |
| startup: t90 both polarities (ns) | | 9.08, 9.05 | 11.25, 11.23 | 10.85, 10.87 | 8.72, 8.71 | |
| startup: tail at the kick (%) | | -18.4 | -8.0 | -10.0 | -20.7 | |
| buffer: swing at the divider (mV) | 816.7 | 594.5 | 572.9 | 611.1 | 644.0 | 774.9 |
| bias: running VBS (V) | 0.227 | 0.221 | **0.186** | 0.221 | 0.260 | 0.230 |
| bias: well current (uA) | 0.024 | 0.356 | 0.112 | 0.203 | 0.622 | 0.016 |
| bias: load-step overshoot (%) | 1.08 | 0.68 | 1.70 | 1.70 | 0.60 | 0.71 |
| stress: largest device voltage (V) | 1.960 | 1.636 | 1.505 | 1.505 | 1.638 | 1.808 |
| tankbias: varactor junction forward (V) | 0.059 | 0.235 | 0.253 | 0.274 | 0.214 | 0.073 |

Every locked limit holds where a figure was measured. The misses, in bold, are these:
- The top of the range keeps less than the 2 % margin that the design aims at (3.47 GHz) at
  fs_hot_lv_high (3.4219 GHz, 0.6 % above 3.4 GHz) and ff_hot_lv_high (3.4664 GHz). Both have
  the capacitors high and the coil at its highest loss. They are listed in `signoff/pending`
  (`crossing_range_margin`); a smaller fixed MIM would buy the margin, but it changes the drawn
  tank and its balance plates.
- The running VBS at ff_hot_lv_high is 0.186 V, under the project's 0.2 V of `body_bias_min`.
  The fast process at 1.5 V with the resistors high lowers the replica's shift. It is listed
  (`crossing_body_bias`).
- The startup run is void at ss_cold_hv and tt_cold, as at tt and ff_hot, because the enable
  edge seeds the tank (see `startup_time` in `signoff/pending`).

The start-up ratio at the two crossings with the capacitors and resistors high (1.64 and 1.70,
no mismatch) is the lowest of the whole set, below the 1.707 that the slow corners give at mean
less 3 sigma. The specification holds that row only at the slow corners, where it is met.
