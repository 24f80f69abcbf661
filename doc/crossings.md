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

`make crossings` runs tune, gm, startup, buffer, bias, stress and tankbias at every corner above, one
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

Every figure below comes from `make crossings` on commit a0f4367 (the RF floor plan of the core
from Magic's extraction, its resistor bodies split onto their ends and its fingers merged into
instances of m = mult = N, every other block on its schematic), with no mismatch. The six
corners ran as six `make crossings` processes of one corner each, and every run finished with a
value. The figures were read from each run's post.log and run.log, because signoff prints only
the first thirty figures of a bench.

| bench and figure | ss_cold_hv | ff_hot_lv_low | ff_hot_lv_high | fs_hot_lv_high | ss_hot_lv_low | tt_cold |
|---|---|---|---|---|---|---|
| tune: lowest frequency (GHz) | 2.7111 | 2.8522 | 2.6316 | 2.6182 | 2.8519 | 2.8022 |
| tune: highest frequency (GHz) | 3.6472 | 3.6444 | 3.5554 | 3.5111 | 3.6711 | 3.6721 |
| tune: gap, sign changes | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tune: split ratio | 1.405 | 1.975 | 1.389 | 1.354 | 2.845 | 1.729 |
| gm: start-up ratio, lowest band | 3.203 | 2.802 | 1.769 | 1.804 | 2.993 | 3.946 |
| gm: coil resistance (Ohm) | 2.542 | 2.335 | 3.515 | 3.515 | 2.335 | 2.147 |
| gm: coupling-inductor mode (mS) | 11.05 | 12.19 | 10.50 | 11.87 | 13.49 | 11.86 |
| startup: tank before the kick (uV) | 8.81 | 0.24 | 0.22 | 0.19 | 0.21 | 6.38 |
| startup: t90, both polarities (ns) | 7.70, 7.71 | 10.58, 10.60 | 12.48, 12.47 | 12.37, 12.30 | 11.79, 11.83 | 7.57, 7.58 |
| startup: tail at the kick (%) | -101.3 | -100.4 | -100.5 | -100.2 | -99.9 | -101.3 |
| startup: PW at the kick (%) | 0.04 | -0.00 | 0.24 | 0.32 | -0.02 | 0.01 |
| buffer: swing at the divider (mV) | 681.4 | 486.9 | 519.0 | 563.9 | 539.1 | 640.3 |
| bias: running VBS (V) | 0.208 | 0.215 | 0.206 | 0.221 | 0.232 | 0.214 |
| bias: well current (uA) | 0.0049 | 0.4996 | 0.2783 | 0.2883 | 0.4784 | 0.0242 |
| bias: load-step overshoot (%) | 1.98 | 1.49 | 2.07 | 2.37 | 1.73 | 1.60 |
| stress: largest device voltage (V) | 1.959 | 1.688 | 1.548 | 1.541 | 1.690 | 1.900 |
| tankbias: varactor junction forward (V) | 0.057 | 0.231 | 0.252 | 0.274 | 0.211 | 0.072 |

Every locked limit and every project row holds at every crossing. The startup run is valid at
all six (at most 8.8 uV before the kick, the two polarities within 0.07 ns). The top of the
range keeps the 2 % that the design aims at (3.468 GHz) everywhere, with 3.5111 GHz at
fs_hot_lv_high, and the bottom keeps it too (at most 2.94 GHz), with 2.8522 GHz at
ff_hot_lv_low. The running VBS stays between 0.206 and 0.232 V and the well current under
0.5 uA.

The tail is still off at the kick at every crossing (about -100 %), because the enable
inverters' long NMOS open the cascode gates slowly (design notes, "After the redraw"), and t90
grew by 0.6 to 2.2 ns against the run of 0b2cf2d. The start-up ratio at the two crossings with
the capacitors and resistors high (1.769 and 1.804, no mismatch) is the lowest of the set, as
before, and the core's configuration now holds the ff one at 1.5 V and 100 C as its fifth corner
(ff_lv_hot), with mismatch.

## Earlier runs

On commit 0b2cf2d, the stacked floor plan with no wiring resistance and the first merge, every
run was valid and every row held. The top of the range at fs_hot_lv_high was 3.4909 GHz, the
start-up ratios at ff_hot_lv_high and fs_hot_lv_high 1.672 and 1.729, and the running VBS 0.224 to
0.250 V. On commit 273d517, the RF floor plan with the 3 um fixed MIM, the top of the range at
fs_hot_lv_high fell to 3.4583 GHz, under the 2 % aim, which is why the fixed MIM was removed.

On commit 9705a35, before the soft enable, the smaller fixed MIM and the follower's current
source, the startup run was void at ss_cold_hv (36.6 uV before the kick) and tt_cold (38.2 uV),
the top of the range was 3.4219 GHz at fs_hot_lv_high and 3.4664 GHz at ff_hot_lv_high, and the
running VBS was 0.186 V at ff_hot_lv_high. On commit c6cab0a, with the first two of those
changes, the range and the startup run were as above and the running VBS at ff_hot_lv_high was
still 0.186 V. The design notes ("Range recentring", "Follower current") give the fixes.
