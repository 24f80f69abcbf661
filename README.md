# NESVO

NESVO is a 3.0 to 3.4 GHz LC VCO, hard IP for the core-clock PLL of an inference accelerator
on SKY130 (sky130A). Its core stacks a Colpitts pair on a cross-coupled pair, so one 4.2 mA tail
serves both. The cross-coupled gates are driven from the opposite tank node through MIM
coupling capacitors, two coupling inductors sit between the pairs, and the Colpitts p-well is
forward biased by a follower referred to a replica of the Colpitts device. A 3-bit MIM bank
sets the band, inversion-mode PMOS varactors on a fixed well tune within it, and a resistively
loaded CML buffer drives a CML divide-by-two. Everything is hand-written SPICE on the kit's
devices. The inductors are lumped models whose series resistance is the kit's met5 resistor,
sized for a Q of 10 at 3.2 GHz at 27 C.

The core (pairs, tank and tail) is drawn by a klayout.db script and every row that the
specification marks "extracted core" is judged on Magic's extraction of it. The bias blocks,
the buffer, the inductors and the divider stay schematic. A band search in synthesisable
SystemVerilog picks the band from VCO/64 and a 25 MHz reference, and a real-number
SystemVerilog model of the VCO, tabulated from the transistor runs at each corner, stands in for
the transistors in logic simulation. `doc/datasheet.md` is the datasheet.

## Block diagram

```
 VDD ── Lt 1.18 nH ──┬── OUTP ──[ varactors, 3-bit MIM bank ]── OUTN ──┬── Lt 1.18 nH ── VDD
                     │                 (nesvo_tank)                   │
                     M3 (gate VG, p-well PW)               M4 (gate VG, p-well PW)
           C1 OUTP-SP│                                                 │C1 OUTN-SN
                     SP ── Lc 0.4 nH ── XP          XN ── Lc 0.4 nH ── SN
                                        │            │
            OUTN ── Cc ── gate of M1 ───┤            ├─── gate of M2 ── Cc ── OUTP
                          (VGX through  └── TAIL ────┘    (p-well at TAIL)
                           res_high_po)  nesvo_tail: cascode mirror from IBIAS, switched by EN

 nesvo_bias: VG and VGX dividers, M3 replica and the PW follower (always on)
 nesvo_tankbias: VMID (varactor wells, off bank switches) and VLO (varactor gates, on switches)
 nesvo_buffer: AC-coupled CML pair, res_high_po loads ── CKP/CKN ── nesvo_div2 (bench load)
```

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V | 1.8 V nominal |
| VTUNE | input | 0.3 to 1.2 V | driven through 1 kOhm; frequency falls as VTUNE rises |
| B2, B1, B0 | input | VSS or VDD | band code, B2 is the MSB, 000 is the highest band |
| IBIAS | input | 50 uA | sourced by the bench into the block's reference diode |
| EN | input | VSS or VDD | high runs the core and buffer tails; the bias stays on while EN is low |
| CKP, CKN | output | at least 400 mV peak differential | into the CML divider's clock inputs |

The varactors' diffusions sit on VTUNE, so the PLL sees a capacitive, slightly leaky node
(the diffusions are up to 0.23 V forward of their well at VTUNE = 1.2 V, see
`varactor_junction`). After a band change VLO needs about 15 us to settle, an estimate from
the 3 us time constant of its filter that no bench has simulated.

## Results

Every figure comes from the CI run of commit 0b2cf2d (`bash .ci/run` on a clean clone, empty
HOME, 928 s on 8 cores), whose `signoff run` printed SIGNOFF PASS for both `signoff/nesvo.toml`
and `signoff/nesvo_core.toml`. The tables are written by `scripts/results_table.py`
(`make results`) from that run's `values.csv`. "Worst" is the value nearest its limit over the
four corners and "margin" its distance from the limit. "Extracted core" means the drawn core
from Magic's extraction with the other blocks on their schematics; signoff's own table calls
these rows "met on the schematic" because the bias, buffer, inductors and divider have no
layout. The logic bench, reset test and flow run once, listed under tt.

| row | limit | worst (where) | margin | tt | netlist |
|---|---|---|---|---|---|
| function_typical | at least 1.98 and at most 2.02 | 1.99994 (tt) | +0.01994 | 1.99994 | extracted core |
| function | at least 1.98 and at most 2.02 | 1.99993 (ff_hot) | +0.01993 | 1.99994 | extracted core |
| range_low | at most 3 GHz | 2.8823 (ff_hot) | +0.1177 | 2.7893 | extracted core |
| range_high | at least 3.4 GHz | 3.5514 (ss_hot) | +0.1514 | 3.6737 | extracted core |
| range_gapless | at most 0 MHz | 0 (tt) | +0 | 0 | extracted core |
| startup_margin | at least 1.5 | 1.73563 (ss_hot, 3sigma of 30 samples) | +0.2356 |  | extracted core |
| startup_time | at most 20 ns | 10.732 (ss_cold) | +9.268 | 7.088 | extracted core |
| phase_noise | at most -108 dBc/Hz | -115.29 (ss_hot) | +7.29 | -119.28 | extracted core |
| phase_noise_typical (stretch) | at most -115 dBc/Hz | -119.28 (tt) | +4.28 | -119.28 | extracted core |
| buffer_swing | at least 400 mV | 598.3 (ff_hot vdd=1.5) | +198.3 | 741.2 | extracted core |
| power | at most 13 mW | 12.019 (tt) | +0.981 | 12.019 | extracted core |
| pushing (stretch) | at most 60 MHz/V | 33.83 (tt) | +26.17 | 33.83 | extracted core |
| well_current | at most 1 uA | 0.6911 (ff_hot temp=100) | +0.3089 | 0.4104 | extracted core |
| bias_stability | at most 10 % | 2.302 (ss_hot) | +7.698 | 1.717 | extracted core |
| model_agreement | at most 1 % | 0.071 (ss_cold) | +0.929 | 0.0479 | model against the extracted core |
| search | at most 0 | 0 (tt) | +0 | 0 | model against the extracted core |
| logic_bench | at most 0 | 0 (tt) | +0 | 0 | RTL and model |
| logic_reset | at most 0 | 0 (tt) | +0 | 0 | RTL and model |
| flow_slack_slow | at least 0 ns | 1.541 (tt) | +1.541 | 1.541 | routed layout |
| flow_slack_fast | at least 0 ns | 0.177 (tt) | +0.177 | 0.177 | routed layout |
| flow_violations | at most 0 | 0 (tt) | +0 | 0 | routed layout |
| device_voltage | at most 2 V | 1.9568 (ff_hot) | +0.0432 | 1.8075 | extracted core |
| tuning_sign | at most 0 | 0 (tt) | +0 | 0 | extracted core |
| tuning_split | at least 1 | 1.4208 (ss_cold) | +0.4208 | 2.1706 | extracted core |
| varactor_junction | at most 0.3 V | 0.2327 (ss_hot) | +0.0673 | 0.1064 | extracted core |
| phase_noise_total | at most -108 dBc/Hz | -110.12 (ss_hot) | +2.12 | -114.68 | extracted core |
| body_bias_min | at least 0.2 V | 0.2203 (ff_hot) | +0.0203 | 0.2289 | extracted core |
| body_bias_max | at most 0.45 V | 0.2492 (ss_cold) | +0.2008 | 0.2292 | extracted core |
| lc_mode_conductance | at least 0 mS | 11.834 (ff_hot) | +11.83 | 12.011 | extracted core |
| divided_phase | at most 10 deg | 0.035 (ss_hot) | +9.965 | 0.009 | extracted core |

| row | limit | worst (where) | margin | tt | netlist |
|---|---|---|---|---|---|
| core_startup_margin | at least 1.5 | 1.73563 (ss_hot, 3sigma of 30 samples) | +0.2356 |  | extracted core |

The start-up ratio meets the specification's 1.5 but not the design's own aim of 1.8 at mean
less 3 sigma (1.736 at ss_hot on the extracted core). The tank coil's met5 resistance is
2.54 Ohm at ss_cold and 3.52 Ohm at ss_hot in the gm runs (`coil_ohm`), for 1.18 nH.

The phase noise is a Leeson estimate, not a periodic noise analysis, which ngspice lacks. It
takes the noise factor from `.noise` of the biased core against the tank's loss, the loaded Q
and loss from AC with the tail off, and the amplitude from a transient, in the band that runs
nearest 3.2 GHz at 0.75 V. The project's row `phase_noise_total` adds the FM from the noise of
VLO and VMID (their `.noise` densities times their measured frequency sensitivities), which
costs 4 to 5 dB: -110.1 dBc/Hz at ss_hot against -115.3 dBc/Hz for the Leeson figure alone.

The startup run is valid at every corner: the tank holds at most 8.8 uV before the kick
(ff_hot), under the 10 uV at which a run is void, and the two kick polarities agree within
0.012 ns. The enable inverters are minimum size, so the tail comes on over 0.5 to 2 ns after EN
and is still well short of its current at the kick at tt and the slow corners.

The five planted faults are all caught in this run: `centroid_swap` by LVS of the core,
`fbb_divider_halved` by `well_current`, `follower_gate_on_ref` by `body_bias_max`,
`bank_bits_reversed` by `search` through the model, and `window_255` by `logic_bench`.

### Drawn core

The core is 270.8 um by 892.8 um (241,736 um2) in the CI run of commit 0b2cf2d. It passes the kit's
KLayout DRC deck and Magic's full rules with no error, and LVS matches 108 devices and 22 ports.
Extraction (capacitance only) adds 7,125 fF of wiring in all, most of it the bottom plates of
the large MIMs over the substrate. It adds 115 fF on each of OUTP and OUTN, 79 fF on each
cross-coupled gate net and 109 fF on each varactor gate net, and these reach the tank almost
whole through the large series MIMs. The range was recentred on the extraction by cutting the
fixed MIM from 9.5 to 6.5 um, and later to 5.25 um for margin at the crossings.

From the tail at the bottom the core stacks the tail mirror and its hold MIMs, the bit drivers,
then the pairs in their deep n-well (an n-well ring on VDD, two isolated p-wells for PW and
TAIL), with the whole tank above it. M3/M4 run ABBA BAAB and M1/M2 in two rows that share a
centroid, with dummies at the ends. OUTP and OUTN run on short met4 buses either side of the
axis, and the two halves are mirror images down to 0.06 fF against every common-mode net (see
`doc/design_notes.md`). The varactors sit in their own n-wells on VMID, more than 4.5 um from
the deep n-well.

![layout of nesvo_core](doc/nesvo_core_layout.png)

## Set-up

On a fresh machine two commands do it, from the project's root:

```
make sim     # the whole circuit at tt: frequency, amplitude, divided clock, and doc/top_tt.png
make test    # unit tests, layout and extraction of the core, signoff run on every configuration,
             # the open list, the datasheet plots in build/plots and the results tables
```

Both install the Python packages of `requirements.txt`. They need ngspice, Magic, Netgen,
KLayout's Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with OpenSTA and
OpenROAD-flow-scripts (`$FLOW_HOME`), the sky130A kit under `$PDK_ROOT` and the `signoff`
command. `signoff` is the project's sign-off tool: only its last line, SIGNOFF PASS, counts as
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
`.ci/run` installs what is missing and calls `make test`.

![top bench at tt](doc/top_tt.png)

## Benches

All benches are plain ngspice decks in `benches/`, run by signoff at tt, ss_cold (1.5 V,
0 C), ss_hot (1.5 V, 100 C) and ff_hot (1.95 V, 100 C), and most have a post script in
`scripts/` that computes the figures with `scripts/nesvo_measure.py`. They drive the IP through
real source impedances (VTUNE and the band code through 1 kOhm, EN through 1 kOhm with a
100 ps edge, IBIAS from a source with 1 MOhm in parallel), and the buffer always drives
`nesvo_div2`. Frequency benches start from a 0.5 pC kick and read the last 2.5 ns; a run whose
amplitude is under 0.2 V or still moves by 2 % is void and fails its row.

| bench | rows | what it runs |
|---|---|---|
| top | function_typical, function, divided_phase | EN at 0, 1 fC kick at 2 ns, band 011 at 0.75 V, 40 ns |
| tune | range_low, range_high, range_gapless, tuning_sign, tuning_split | every band at 0.3, 0.4, 0.5, 0.75, 1.0 and 1.2 V, 8 ns each |
| gm | startup_margin, lc_mode_conductance | AC at the tank with the tail on and off, lowest band, both tuning ends; conductance between the pairs at the coupling-inductor mode; the coil resistance of the run |
| startup | startup_time | EN high, low for 60 ns, high; 1 fC kick 2 ns after enable in both polarities; bias at the kick against the settled operating point |
| pn | phase_noise, phase_noise_typical | band nearest 3.2 GHz at 0.75 V: AC, `.noise` and a transient |
| buffer | buffer_swing | band 000 at 0.3 V and band 111 at 1.2 V, at 1.5 V |
| power | power | band 011 at 0.75 V, supply current with the bias input |
| pushing | pushing | band 011 at 0.75 V, VDD at 1.7 and 1.9 V |
| bias | well_current, bias_stability, body_bias_min, body_bias_max | band 000 oscillating, well current from the PW strap; a 10 uA load step on PW; a 20 mV supply step |
| stress | device_voltage | bands 000 and 111 at both tuning ends, every terminal of every MOS in the core |
| tankbias | varactor_junction | VMID and VLO against the supply; varactor junction bias at VTUNE = 1.2 V |
| model | model_agreement, search | eight band transients with VTUNE stepped through 0.3, 0.4, 0.5, 0.6, 0.75, 0.9 and 1.2 V (12 ns a step) and a kicked start-up, on the extracted core; the table without 0.75 V; the model against the transistors at every point; then Icarus runs the band search against the model for 17 targets from 3.0 to 3.4 GHz |
| logic | logic_bench, logic_reset | the band search RTL against the model in Icarus on the cases `tests/cases/logic_*.txt`, and the reset test (no corners) |
| flow | flow_slack_slow, flow_slack_fast, flow_violations | the band search through the stock OpenROAD flow on sky130hd, then OpenSTA at ss_n40C_1v44 and ff_n40C_1v95 with a 5 % derate (no corners) |
| oppoint, caps, parts | none | design figures (`make report`, schematic) |

The core's own configuration, `signoff/nesvo_core.toml`, runs the gm bench at ss_cold and
ss_hot with 30 samples for `core_startup_margin`, with DRC, LVS and extraction of the core.

Wall time per bench and corner in the CI run of commit 0b2cf2d, on 8 cores, as printed by
`scripts/bench_times.py` (the whole `.ci/run` took 928 s; the logic bench and the flow run
once, listed under tt, and the four faults of `signoff/nesvo.toml` took another 309 s):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias | 35 s | 35 s | 34 s | 44 s |
| buffer | 13 s | 12 s | 11 s | 13 s |
| flow | 310 s |  |  |  |
| gm | 3 s | 68 s | 62 s | 3 s |
| logic | 15 s |  |  |  |
| model | 267 s | 249 s | 253 s | 252 s |
| pn | 59 s | 66 s | 59 s | 60 s |
| power | 8 s |  |  |  |
| pushing | 14 s |  |  |  |
| startup | 92 s | 68 s | 67 s | 89 s |
| stress | 32 s | 31 s | 28 s | 32 s |
| tankbias | 20 s | 18 s | 13 s | 13 s |
| top | 17 s | 22 s | 22 s | 21 s |
| tune | 183 s | 195 s | 185 s | 195 s |

## Files

| path | contents |
|---|---|
| `spice/nesvo_pairs.spice` | M1/M2 and M3/M4, C1, Cc, the VGX gate resistors |
| `spice/nesvo_tank.spice` | varactors, fixed MIM, bank units and their bit drivers |
| `spice/nesvo_tail.spice` | cascode mirror, EN switching, buffer tail bias |
| `spice/nesvo_core.spice` | the drawn core: pairs, tank and tail |
| `spice/nesvo_bias.spice` | VG and VGX dividers, M3 replica, PW follower |
| `spice/nesvo_tankbias.spice` | VMID reference and the VLO divider and filter |
| `spice/nesvo_buffer.spice` | CML buffer |
| `spice/nesvo_ind.spice` | lumped inductor with its met5 series resistor |
| `spice/nesvo.spice` | top level, with the well-junction estimates of the core |
| `spice/nesvo_div2.spice` | CML divide-by-two, the bench load |
| `layout/nesvo_core.py` | the core's layout, drawn with klayout.db (`make layout`) |
| `layout/render.py` | the layout picture |
| `layout/nesvo_core_extract.toml` | input of `make extract` |
| `scripts/merge_fingers.py` | combines the parallel fingers of Magic's extraction into devices |
| `signoff/nesvo.toml` | the whole-circuit configuration; it includes the locked `nesvo.limits.toml` |
| `signoff/nesvo_core.toml` | the drawn core's configuration; it includes the locked `nesvo_core.limits.toml` |
| `signoff/pending` | every row, part and fault not met or not built, with its reason |
| `crossings/nesvo_crossings.toml` | the corners of `make crossings`, outside CI |
| `tests/` | tests of the measurements, post scripts and finger merge, cases, and the planted faults |
| `doc/design_review.rst` | the reviews' findings and what covers each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | the figures of `make crossings` |
| `doc/datasheet.md` | the datasheet, with its plots from `scripts/plot_datasheet.py` (`make datasheet`) |
| `model/nesvo_model.sv` | the real-number model of the VCO |
| `rtl/nesvo_band_search.sv` | the band search |
| `tb/nesvo_logic_tb.sv`, `tb/nesvo_reset_tb.sv` | the logic bench and the reset test |
| `tb/nesvo_model_search_tb.sv` | the band search against a corner's model, run by the model bench |
| `scripts/model_bench.py`, `scripts/nesvo_model_table.py` | the model bench: transistor runs, table, comparison and search judgement |
| `scripts/logic_bench.py` | runs Icarus on the logic cases and the reset test, and prints their figures |
| `flow/` | the OpenROAD flow script, its configuration and constraints, the STA and route checks, and the report reader |
| `scripts/results_table.py`, `scripts/bench_times.py` | the results and bench-time tables of a signoff run |

`benches/caps.sp` is written by `scripts/make_caps_deck.py`.

The simulated core is Magic's extraction (capacitance only) with its parallel fingers combined
by `scripts/merge_fingers.py`: devices with the same four nets, model and length become one
device with their widths, finger counts and junction areas added. Alike devices on the same
nets (the two varactor arrays) share their junctions equally, because Magic puts the whole
VTUNE diffusion on one of them. This cuts about 930 fingers to 48 devices and each transient by
a factor of about 18. In one trial transient (band 000 at 0.3 V, ss_hot, on the extraction of
an earlier floor plan) the merged netlist oscillated 0.06 % higher and swung 4.5 % less than the
unmerged one. signoff checks that this netlist matches the schematic and holds at least half of
Magic's capacitance.

## Open items

`signoff/pending` is empty: every row of both configurations is met and every planted fault is
caught. What remains below the design's own aims is written down in `doc/datasheet.md` and
`doc/design_notes.md`: the start-up ratio (1.736 against an aim of 1.8), and the reset of the
band search's VCO/64 domain, which no bench case tells apart from its absence
(`doc/design_review.rst`, N3).
