# NESVO

NESVO is a 3.0 to 3.4 GHz LC VCO, hard IP for the core-clock PLL of an inference accelerator
on SKY130 (sky130A). Its core stacks a Colpitts pair on a cross-coupled pair, so one tail of about 4.7 mA
serves both. The cross-coupled gates are driven from the opposite tank node through MIM
coupling capacitors, two coupling inductors sit between the pairs, and the Colpitts p-well is
forward biased by a follower referred to a replica of the Colpitts device. A 3-bit MIM bank
sets the band, inversion-mode PMOS varactors on a fixed well tune within it, and a resistively
loaded CML buffer drives a CML divide-by-two. Everything is hand-written SPICE on the kit's
devices. The inductors are lumped models whose series resistance is the kit's met5 resistor,
sized for a Q of 10 at 3.2 GHz at 27 C.

The core (pairs, tank and tail) is drawn by a klayout.db script as an RF floor plan, and every
row that the specification marks "extracted core" is judged on Magic's extraction of it. Every
wire that carries tank current is drawn as the kit's metal resistor, so the capacitance-only
extraction carries the wiring's resistance at every corner. The bias blocks,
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
`varactor_junction`). After a band change VLO settles more slowly than its filter's own 3 us
time constant suggests, because the filter also charges the varactor couplers and gates, and
it has not settled when the search's 400-cycle (16 us) wait ends.

## Results

Every figure comes from the CI run of commit a0f4367 (`bash .ci/run` on a clean clone, empty
HOME, about 24 minutes on 8 cores while `make crossings` shared the machine), whose
`signoff run` printed SIGNOFF PASS for both `signoff/nesvo.toml` and `signoff/nesvo_core.toml`.
The tables are written by `scripts/results_table.py` (`make results`) from that run's
`values.csv`. "Worst" is the value nearest its limit over the four corners and "margin" its
distance from the limit. "Extracted core" means the drawn core from Magic's extraction with the
other blocks on their schematics; signoff's own table calls these rows "met on the schematic"
because the bias, buffer, inductors and divider have no layout. The logic bench, reset test,
flow and wiring bench run once, listed under tt.

| row | limit | worst (where) | margin | tt | netlist |
|---|---|---|---|---|---|
| function_typical | at least 1.98 and at most 2.02 | 1.99994 (tt) | +0.01994 | 1.99994 | extracted core |
| function | at least 1.98 and at most 2.02 | 1.99993 (ss_cold) | +0.01993 | 1.99994 | extracted core |
| range_low | at most 3 GHz | 2.8701 (ff_hot) | +0.1299 | 2.7871 | extracted core |
| range_high | at least 3.4 GHz | 3.5747 (ss_hot) | +0.1747 | 3.6638 | extracted core |
| range_gapless | at most 0 MHz | 0 (tt) | +0 | 0 | extracted core |
| startup_margin | at least 1.5 | 1.83011 (ss_hot, 3sigma of 30 samples) | +0.3301 |  | extracted core |
| startup_time | at most 20 ns | 13.164 (ss_hot) | +6.836 | 7.923 | extracted core |
| phase_noise | at most -108 dBc/Hz | -115.79 (ss_hot) | +7.79 | -120.8 | extracted core |
| phase_noise_typical (stretch) | at most -115 dBc/Hz | -120.8 (tt) | +5.8 | -120.8 | extracted core |
| buffer_swing | at least 400 mV | 486.9 (ff_hot vdd=1.5) | +86.9 | 601.3 | extracted core |
| power | at most 13 mW | 11.955 (tt) | +1.045 | 11.955 | extracted core |
| pushing (stretch) | at most 60 MHz/V | 34.39 (tt) | +25.61 | 34.39 | extracted core |
| well_current | at most 1 uA | 0.9286 (ff_hot temp=100) | +0.0714 | 0.3487 | extracted core |
| bias_stability | at most 10 % | 2.315 (ss_hot) | +7.685 | 1.709 | extracted core |
| model_agreement | at most 1 % | 0.0737 (ss_hot) | +0.9263 | 0.0381 | model against the extracted core |
| search | at most 0 | 0 (tt) | +0 | 0 | model against the extracted core |
| logic_bench | at most 0 | 0 (tt) | +0 | 0 | RTL and model |
| logic_reset | at most 0 | 0 (tt) | +0 | 0 | RTL and model |
| flow_slack_slow | at least 0 ns | 1.541 (tt) | +1.541 | 1.541 | routed layout |
| flow_slack_fast | at least 0 ns | 0.177 (tt) | +0.177 | 0.177 | routed layout |
| flow_violations | at most 0 | 0 (tt) | +0 | 0 | routed layout |
| device_voltage | at most 2 V | 1.9567 (ff_hot) | +0.0433 | 1.8132 | extracted core |
| tuning_sign | at most 0 | 0 (tt) | +0 | 0 | extracted core |
| tuning_split | at least 1 | 1.3961 (ss_cold) | +0.3961 | 1.9497 | extracted core |
| varactor_junction | at most 0.3 V | 0.2312 (ss_hot) | +0.0688 | 0.1034 | extracted core |
| tank_bus_resistance | at most 0.15 Ohm | 0.1261 (tt) | +0.0239 | 0.1261 | extracted core |
| varactor_strap_resistance | at most 1 Ohm | 0.1978 (tt) | +0.8022 | 0.1978 | extracted core |
| phase_noise_total | at most -108 dBc/Hz | -111 (ss_hot) | +3 | -115.88 | extracted core |
| body_bias_min | at least 0.2 V | 0.208 (ff_hot) | +0.008 | 0.2119 | extracted core |
| body_bias_max | at most 0.45 V | 0.2272 (ss_cold) | +0.2228 | 0.2122 | extracted core |
| lc_mode_conductance | at least 0 mS | 11.242 (ss_hot) | +11.24 | 11.662 | extracted core |
| divided_phase | at most 10 deg | 0.039 (ss_hot) | +9.961 | 0.006 | extracted core |

`signoff/nesvo_core.toml` judges the core's start-up rows on Magic's own fingers at ss_cold,
ss_hot and a fifth corner, ff_lv_hot (ff, 1.5 V, 100 C, res and cap high), where start-up is
hardest:

| row | limit | worst (where) | margin | tt | netlist |
|---|---|---|---|---|---|
| core_startup_margin | at least 1.5 | 1.79601 (ss_hot, 3sigma of 30 samples) | +0.296 |  | extracted core |
| core_startup_margin_fifth | at least 1.5 | 1.67179 (ff_lv_hot, 3sigma of 30 samples) | +0.1718 |  | extracted core |

The specification's 1.5 holds everywhere. The design's own aim of 1.7 at mean less 3 sigma is
met at the locked corners but not at ff_lv_hot (1.672 on Magic's fingers, 1.69 on the merged
netlist in trial runs). Ninety-six tail units reached 1.728 there but put well_current over
1 uA at ff_hot, and the divider trim that would bring it back leaves the running VBS at the
bottom of body_bias_min; `doc/design_notes.md` ("Start-up at the fifth corner" and "After the
redraw") gives the loss budget and every attempt. The tank coil's met5 resistance is 3.52 Ohm
at ss_hot in the gm runs (`coil_ohm`), for 1.18 nH.

The phase noise is a Leeson estimate, not a periodic noise analysis, which ngspice lacks. It
takes the noise factor from `.noise` of the biased core against the tank's loss, the loaded Q
and loss from AC with the tail off, and the amplitude from a transient, in the band that runs
nearest 3.2 GHz at 0.75 V. The project's row `phase_noise_total` adds the FM from the noise of
VLO and VMID (their `.noise` densities times their measured frequency sensitivities), which
costs about 5 dB: -111.0 dBc/Hz at ss_hot against -115.8 dBc/Hz for the Leeson figure alone.

The startup run is valid at every corner: the tank holds at most 5.9 uV before the kick, under
the 10 uV at which a run is void. The enable inverters are minimum width with long NMOS, so the
tail comes on slowly after EN and is still off at the kick.

The six planted faults are all caught in this run: `centroid_swap` and `bus_marker_missing` by
LVS of the core, `fbb_divider_halved` by `well_current`, `follower_gate_on_ref` by
`body_bias_max`, `bank_bits_reversed` by `search` through the model, and `window_255` by
`logic_bench`.

### Drawn core

The core is 208.9 um by 575.5 um (120,225 um2) in the CI run of commit a0f4367, half of the
stacked floor plan before it. It passes the kit's KLayout DRC deck and Magic's full rules with
no error and matches the schematic in LVS. From the bottom it holds the bit drivers and the tail
rows with the tail's hold MIMs over them, the pairs in their deep n-well (an n-well ring on
VDD, two isolated p-wells for PW and TAIL) with the drivers' hold MIMs beside them, then the
tank: C1, Cc and the varactor couplers, the two varactor arrays either side of the axis, and
the seven bank units. M3/M4 run ABBA BAAB and M1/M2 in two rows that share a centroid, with
dummies at the ends, and every gate finger is contacted at both ends.

OUTP and OUTN run on 26 um met5 buses over the tank MIMs, with the coil ports (the OUTP and
OUTN labels, where the lumped inductors attach) just above the couplers. Every bus piece
between two taps, the straps that join the two varactor arrays' VTUNE and VMID across the axis,
and TAIL from the mirror to M1 and M2 are drawn under the kit's metal resistor markers, and the
schematic carries the same segments with their drawn w and l. From the extraction's metal
resistors at tt and 27 C (`scripts/wiring_resistance.py`, run by `make extract` and by the
wiring bench, extracted core, CI run of a0f4367):

| wire | resistance |
|---|---|
| each coil port to the farthest tank device (the M3/M4 drains) | 0.126 Ohm |
| across the VTUNE strap | 0.198 Ohm |
| across the VMID strap | 0.069 Ohm |
| TAIL, mirror to the M1/M2 rows | 0.188 Ohm |

The coil's own series resistance is about 2.4 Ohm at 27 C. The two halves are mirror images down
to 0.07 fF against every common-mode net (see `doc/design_notes.md`), and the varactors sit in
their own n-wells on VMID, more than 4.5 um from the deep n-well. The p-well to deep n-well
junctions of PW (549.9 um2, 94.7 um) and TAIL (993.8 um2, 127.6 um) are the kit's
diode_pw2dn_noresistor at the top level, sized from the drawn wells that `make layout` prints.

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
| gm | startup_margin, lc_mode_conductance | AC at the tank with the tail on and off, lowest band, both tuning ends; conductance between the pairs at the coupling-inductor mode (the least conductance of the sweep where the wiring damps that mode away); the coil resistance of the run |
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
| wiring | tank_bus_resistance, varactor_strap_resistance | the extracted core's metal resistors at tt sheet resistance and 27 C: each coil port to its farthest tank device, and across the VTUNE and VMID straps (no corners) |
| oppoint, caps, parts | none | design figures (`make report`, schematic) |

The core's own configuration, `signoff/nesvo_core.toml`, runs the gm bench at ss_cold, ss_hot
and ff_lv_hot with 30 samples on Magic's own fingers (not merged), with DRC, LVS and extraction
of the core. There the gm runs take about 90 s a corner on 8 cores, against about 30 s on the
merged netlist.

Wall time per bench and corner in the CI run of commit a0f4367, on 8 cores shared with `make
crossings`, as printed by `scripts/bench_times.py` (the logic bench, the flow and the wiring
bench run once, listed under tt; the four faults of `signoff/nesvo.toml` took another 341 s):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias | 56 s | 56 s | 63 s | 58 s |
| buffer | 16 s | 19 s | 22 s | 20 s |
| flow | 288 s |  |  |  |
| gm | 3 s | 93 s | 86 s | 4 s |
| logic | 18 s |  |  |  |
| model | 281 s | 272 s | 257 s | 267 s |
| pn | 108 s | 112 s | 111 s | 100 s |
| power | 13 s |  |  |  |
| pushing | 21 s |  |  |  |
| startup | 158 s | 120 s | 97 s | 149 s |
| stress | 39 s | 38 s | 43 s | 40 s |
| tankbias | 20 s | 17 s | 18 s | 16 s |
| top | 38 s | 40 s | 35 s | 45 s |
| tune | 323 s | 317 s | 324 s | 324 s |
| wiring | 1 s | 1 s | 1 s | 0 s |

## Files

| path | contents |
|---|---|
| `spice/nesvo_pairs.spice` | M1/M2 and M3/M4, C1, Cc, the VGX gate resistors, the OUTP and OUTN bus segments to them |
| `spice/nesvo_tank.spice` | varactors and their VTUNE and VMID straps, bank units and their bit drivers, the bus segments to them |
| `spice/nesvo_tail.spice` | cascode mirror, EN switching, buffer tail bias, the TAIL segment |
| `spice/nesvo_core.spice` | the drawn core: pairs, tank and tail |
| `spice/nesvo_bias.spice` | VG and VGX dividers, M3 replica, PW follower |
| `spice/nesvo_tankbias.spice` | VMID reference and the VLO divider and filter |
| `spice/nesvo_buffer.spice` | CML buffer |
| `spice/nesvo_ind.spice` | lumped inductor with its met5 series resistor |
| `spice/nesvo.spice` | top level, with the core's well junctions as the kit's diode |
| `spice/nesvo_well_diode.spice` | the corner factors that the kit's diode_pw2dn_noresistor card reads |
| `spice/nesvo_div2.spice` | CML divide-by-two, the bench load |
| `layout/nesvo_core.py` | the core's layout, drawn with klayout.db (`make layout`) |
| `layout/render.py` | the layout picture |
| `layout/nesvo_core_extract.toml` | input of `make extract` |
| `scripts/resistor_bodies.py` | moves the metal resistor bodies' capacitance in Magic's extraction onto the resistors' ends |
| `scripts/merge_fingers.py` | combines the parallel fingers of Magic's extraction into instances of m = mult = N |
| `scripts/wiring_resistance.py` | the wiring's resistance from the extraction's metal resistors (wiring bench) |
| `merge_check/nesvo_merge_check.toml`, `scripts/merge_check.py`, `benches/tune_ends.sp` | `make merge-check`: the merged netlist against Magic's own fingers, outside CI |
| `signoff/nesvo.toml` | the whole-circuit configuration; it includes the locked `nesvo.limits.toml` |
| `signoff/nesvo_core.toml` | the drawn core's configuration; it includes the locked `nesvo_core.limits.toml` |
| `signoff/pending` | every row, part and fault not met or not built, with its reason |
| `crossings/nesvo_crossings.toml` | the corners of `make crossings`, outside CI |
| `tests/` | tests of the measurements, post scripts, resistor bodies and finger merge (one against the kit in ngspice), cases, and the planted faults |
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

The simulated core is Magic's extraction (capacitance only). Magic puts each metal resistor
body's own wire capacitance on a node of its own, so `scripts/resistor_bodies.py` reads Magic's
`.ext` file from the extraction's run folder and moves half of each body's capacitance onto each
end of its resistor (`build/extracted/nesvo_core_raw.spice`). `scripts/merge_fingers.py` then
merges fingers with the same four nets, model, length and width into one instance of the
finger's width with m = mult = N and junctions divided by N, so that each finger keeps the
kit's body network (rbodymod 1) and its share of mismatch; 917 fingers become 48 instances
(`build/extracted/nesvo_core_merged.spice`). Alike devices on the same nets (the two varactor
arrays) share their junctions equally, because Magic puts the whole VTUNE diffusion on one of
them. `signoff/nesvo.toml` simulates the merged netlist and `signoff/nesvo_core.toml` the raw
one. `make merge-check` compares the two at ss_hot and ff_hot: on commit 68b415a the merge is within
0.01 % of Magic's fingers in frequency and 0.58 % in amplitude at the tune ends, and gives the
same gm ratio and coupling-inductor mode. An earlier merge into one instance with nf = N kept only one body network per device and swung
12 % less than Magic's fingers (see `doc/design_notes.md`). signoff checks that both netlists
match the schematic and hold at least half of Magic's capacitance.

## Open items

Every row of both configurations is met and every planted fault is caught. `signoff/pending`
holds the body bias, the buffer and the tank bias, which the locked limits ask to be drawn,
each with a configuration of kind analog and one row on its extracted layout; none is built
yet. What remains below the design's own aims is written down in `doc/datasheet.md` and
`doc/design_notes.md`: the start-up ratio at ff_lv_hot (1.672 at mean less 3 sigma against an
aim of 1.7), and the reset of the band search's VCO/64 domain, which no bench case tells apart
from its absence (`doc/design_review.rst`, N3).
