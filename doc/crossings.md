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

The full run waits for the final tank, so no crossing is recorded yet. The target was checked
with the one case below (schematic core, the working tree on top of commit 9b14574, before the
body-bias divider's bottom leg went from 55 to 33 um, so these figures are not the current
design's).

| bench | corner | figures |
|---|---|---|
| bias | ff_hot_lv_low | running VBS 0.258 to 0.259 V, well current 0.34 uA, load-step overshoot 0.60 %, supply-step overshoot 0.95 % |
