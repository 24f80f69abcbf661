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
the buffer, the inductors and the divider stay schematic.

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
`varactor_junction`). After a band change VLO needs about 15 us to settle.

## Results

Every figure comes from the CI run (`bash .ci/run` on a clean clone of commit 8b38e30, empty
HOME), whose `signoff run` printed SIGNOFF OPEN for `signoff/nesvo.toml` and SIGNOFF PASS
for `signoff/nesvo_core.toml`. "Extracted" means the drawn core from Magic's extraction with
the other blocks on their schematics; "schematic" rows depend on blocks that are not drawn.
signoff's own table calls every row of `signoff/nesvo.toml` "met on the schematic" because the
bias, buffer, inductors and divider have no layout.

| row | limit | worst (where) | tt | netlist |
|---|---|---|---|---|
| function_typical, function: divided over VCO period | 1.98 to 2.02 | 1.9999 (every corner) | 1.9999 | extracted core |
| range_low | at most 3.0 GHz | 2.8525 GHz (ff_hot) | 2.759 GHz | extracted core |
| range_high | at least 3.4 GHz | 3.4789 GHz (ss_hot) | 3.606 GHz | extracted core |
| range_gapless | 0 MHz | 0 MHz | 0 MHz | extracted core |
| startup_margin (mean less 3 sigma, 30 samples) | at least 1.5 | 1.707 (ss_hot) | | extracted core |
| core_startup_margin (`signoff/nesvo_core.toml`) | at least 1.5 | 1.707 (ss_hot) | | extracted core |
| startup_time | at most 20 ns | void at tt and ff_hot (pending); 9.87 ns at ss_hot, 7.44 ns at ss_cold | void | extracted core |
| phase_noise (Leeson estimate) | at most -108 dBc/Hz | -115.75 dBc/Hz (ss_hot) | -119.83 dBc/Hz | extracted core |
| buffer_swing at 1.5 V | at least 400 mV | 594.5 mV (ff_hot) | 736.5 mV | extracted core |
| power at tt | at most 13 mW | | 12.02 mW | extracted core |
| well_current at 100 C | at most 1 uA | 0.548 uA (ff_hot) | 0.284 uA | extracted core |
| bias_stability (10 uA load step at PW) | at most 10 % | 1.58 % (ss_hot) | 0.83 % | extracted core |
| phase_noise_typical (stretch) | at most -115 dBc/Hz | | -119.83 dBc/Hz | extracted core |
| pushing (stretch) | at most 60 MHz/V | | 33.75 MHz/V | extracted core |
| device_voltage (project) | at most 2.0 V | 1.957 V (ff_hot) | 1.808 V | extracted core |
| tuning_sign (project) | 0 sign changes | 0 | 0 | extracted core |
| tuning_split (project) | at least 1 | 1.416 (ss_cold) | 2.173 | extracted core |
| varactor_junction (project) | at most 0.3 V forward | 0.233 V (ss_hot) | 0.107 V | extracted core |
| body_bias_min, body_bias_max (project) | 0.2 to 0.45 V | 0.212 V (ff_hot) to 0.248 V (ss_cold) | 0.227 V | extracted core |
| lc_mode_conductance (project) | at least 0 mS | 11.82 mS (ff_hot) | 11.97 mS | extracted core |
| divided_phase (project) | at most 10 degrees | 0.033 degrees (ss_hot) | 0.007 degrees | extracted core |

The model, band search, logic and flow rows are not built yet and stand in `signoff/pending`.
The start-up ratio misses the design's own aim of 1.8 at mean less 3 sigma on the extracted
core (1.707 at ss_hot; 1.85 on the schematic with its wire-load estimates), though it meets the
specification's 1.5. The tank coil's met5 resistance is 2.54 Ohm at ss_cold and 3.52 Ohm at
ss_hot in the gm runs (`coil_ohm`), for 1.18 nH.

The phase noise is a Leeson estimate, not a periodic noise analysis, which ngspice lacks. It
takes the noise factor from `.noise` of the biased core against the tank's loss, the loaded Q
and loss from AC with the tail off, and the amplitude from a transient, in the band nearest
3.2 GHz at 0.75 V. It leaves out the FM from the tank bias nodes, estimated at about
-122 dBc/Hz at 1 MHz (see `signoff/pending`).

`startup_time` is void at every corner and stands in `signoff/pending`. The run is void when the
tank holds more than 10 uV before the kick, and on the extracted core the enable edge leaves a
seed that the running core grows past that before the kick. Both kick polarities still reach
90 % of the final amplitude well inside 20 ns (7.0 to 9.9 ns over the four corners, the two polarities within 0.05 ns).

### Drawn core

The core is 270.8 um by 892.8 um (241,736 um2) in the CI run's build. It passes the kit's
KLayout DRC deck and Magic's full rules with no error, and LVS matches 108 devices and 22 ports.
Extraction (capacitance only) adds 7,179 fF of wiring in all, most of it the bottom plates of
the large MIMs over the substrate. It adds 116 fF on each of OUTP and OUTN, 79 fF on each
cross-coupled gate net and 109 fF on each varactor gate net, and these reach the tank almost
whole through the large series MIMs. The range was recentred on the extraction by cutting the
fixed MIM from 9.5 to 6.5 um.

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
make test    # unit tests, layout and extraction of the core, signoff run on every configuration, the open list
```

Both install the Python packages of `requirements.txt`. They need ngspice, Magic, Netgen,
KLayout's Python module (`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT` and the `signoff`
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

Wall time per bench and corner in the CI run, on 8 cores (the whole `.ci/run` took 3 min 50 s):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias | 25 s | 27 s | 23 s | 25 s |
| buffer | 7 s | 7 s | 7 s | 8 s |
| gm | 2 s | 41 s | 47 s | 2 s |
| pn | 6 s | 5 s | 6 s | 5 s |
| power | 4 s |  |  |  |
| pushing | 8 s |  |  |  |
| startup | 60 s | 51 s | 44 s | 57 s |
| stress | 17 s | 18 s | 16 s | 16 s |
| tankbias | 6 s | 6 s | 6 s | 6 s |
| top | 17 s | 13 s | 13 s | 15 s |
| tune | 128 s | 131 s | 121 s | 120 s |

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

`signoff/pending` lists what is not built or not met: `startup_time` (void on the extracted
core), the tail's recovery after an enable cycle, the tank bias noise left out of the Leeson
estimate, and the real-number model, band search RTL with its bench and flow, their two faults
and the datasheet.
