# NESVO

NESVO is a 3.0 to 3.4 GHz LC VCO, hard IP for the core-clock PLL of an inference accelerator
on SKY130 (sky130A). Its core stacks a Colpitts pair on a cross-coupled pair, so one 4.2 mA tail
serves both. The cross-coupled gates are driven from the opposite tank node through MIM
coupling capacitors, two coupling inductors sit between the pairs, and the Colpitts p-well is
forward biased by a source follower to lower its threshold at 1.5 V. A 3-bit MIM bank sets the
band, inversion-mode PMOS varactors tune within it, and a resistively loaded CML buffer drives a
CML divide-by-two. Everything is hand-written SPICE on the kit's devices, and the inductors are
lumped models with a Q of 10 at 3.2 GHz.

This is the first cut: every block is transistors, and every transistor row of the
specification has a bench. Nothing is drawn yet, so every figure below is from the schematic.

## Block diagram

```
 VDD ── Lt 1 nH ──┬── OUTP ──[ varactors, 3-bit MIM bank ]── OUTN ──┬── Lt 1 nH ── VDD
                  │                 (nesvo_tank)                   │
                  M3 (gate VG, p-well PW)               M4 (gate VG, p-well PW)
        C1 OUTP-SP│                                                 │C1 OUTN-SN
                  SP ── Lc 0.4 nH ── XP          XN ── Lc 0.4 nH ── SN
                                     │            │
         OUTN ── Cc ── gate of M1 ───┤            ├─── gate of M2 ── Cc ── OUTP
                       (VGX through  └── TAIL ────┘    (p-well at TAIL)
                        res_high_po)  nesvo_tail: cascode mirror from IBIAS, switched by EN

 nesvo_bias: VG, VGX dividers and the PW follower (always on)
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

## Results

Every figure comes from the CI run (`bash .ci/run` on a clean clone of commit f455aad,
schematic, no layout), whose `signoff run signoff/nesvo.toml` printed SIGNOFF OPEN because the
model, band search, flow and one planted fault are still open.

| row | limit | worst (where) | tt |
|---|---|---|---|
| function_typical, function: divided over VCO period | 1.98 to 2.02 | 1.9999 (ff_hot) | 2.0000 |
| range_low | at most 3.0 GHz | 2.868 GHz (ff_hot) | 2.742 GHz |
| range_high | at least 3.4 GHz | 3.442 GHz (ss_hot) | 3.606 GHz |
| range_gapless | 0 MHz | 0 MHz | 0 MHz |
| startup_margin (mean less 3 sigma, 30 samples) | at least 1.5 | 2.12 (ss_hot) | 2.77 (no mismatch; `signoff sim` of `gm` at tt, outside the row's corners) |
| startup_time | at most 20 ns | 8.7 ns (ss_hot) | 7.3 ns |
| phase_noise (Leeson estimate) | at most -108 dBc/Hz | -118.5 dBc/Hz (ss_hot) | -119.3 dBc/Hz |
| buffer_swing at 1.5 V | at least 400 mV | 578 mV (ff_hot) | 730 mV |
| power at tt | at most 13 mW | | 11.77 mW |
| well_current at 100 C | at most 1 uA | 0.0009 uA (ss) | 0.000002 uA |
| bias_stability (PW overshoot) | at most 10 % | 0.19 % (ff_hot) | 0.09 % |
| phase_noise_typical (stretch) | at most -115 dBc/Hz | | -119.3 dBc/Hz |
| pushing (stretch) | at most 60 MHz/V | | 23 MHz/V |

The phase noise is a Leeson estimate, not a periodic noise analysis, which ngspice lacks. At tt
it takes F = 8.9 from `.noise` of the biased core at its resonance (against the tank
inductors' loss alone, which overstates F a little), a loaded Q of 9.2 and 363 Ohm of
differential loss from AC with the tail off, and 1.18 V peak differential from a transient, in
the band nearest 3.2 GHz at 0.75 V.

### First-cut design figures

These come from `make report` (benches `oppoint`, `caps` and `parts`, schematic), run on
commit f455aad.

Operating point, band 011 at 0.75 V:

| node | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| OUTP (V) | 1.796 | 1.496 | 1.496 | 1.946 |
| VG (V) | 1.725 | 1.438 | 1.438 | 1.869 |
| SP (V) | 0.949 | 0.688 | 0.670 | 1.099 |
| VGX (V) | 1.292 | 1.076 | 1.077 | 1.400 |
| TAIL (V) | 0.520 | 0.263 | 0.311 | 0.691 |
| PW (V) | 1.092 | 1.112 | 0.868 | 0.873 |
| VBS of M3 (V) | 0.143 | 0.423 | 0.197 | -0.226 |
| tail current (mA) | 4.26 | 4.20 | 4.20 | 4.26 |
| M1 VDS above VDSAT (V) | 0.34 | 0.34 | 0.24 | 0.30 |
| M3 VDS above VDSAT (V) | 0.74 | 0.70 | 0.69 | 0.73 |

SP sits lower than the plan's 0.85 V at ss_cold because VGS3 at 2.1 mA is 0.75 V there even
with 0.42 V of body bias. The tail cascode reads 0.02 V short of its VDSAT at the slow corners
but still carries 4.20 mA.

Start-up ratio in the lowest band at 0.3 V, tt: 2.87 for the whole core, 2.84 for the
cross-coupled path alone (C1 removed), 0.02 for the Colpitts path alone (Cc removed) and 2.84
with the coupling inductors shorted. At ss_hot the same cases give 2.26, 2.23, 0.04 and 2.23.
At 3.2 GHz the cross-coupled pair carries the start-up, and the Colpitts and coupling-inductor
parts of the technique add about 1 % each (see `doc/design_notes.md`).

Tank capacitance per side at tt, small signal at the DC point (the large swing lowers it, so
the transient frequencies run higher):

| budget line | pF |
|---|---|
| total, band 000 at 0.3 V | 2.15 |
| total, band 111 at 1.2 V | 3.64 |
| cross-coupled gates through Cc | 0.58 |
| fixed MIM across the tank | 1.04 |
| buffer input, inductor shunt | 0.03, 0.02 |
| Colpitts C1 path | -0.01 |
| M3 drain, wiring and the rest | 0.10 |
| bank with every switch off | 0.12 |
| varactor at its minimum (0.3 V) | 0.26 |
| bank step (one unit) | 0.165 |
| varactor span, band 000 | 0.33 |

## Set-up

On a fresh machine two commands do it, from the project's root:

```
make sim     # the whole circuit at tt: frequency, amplitude, divided clock, and doc/top_tt.png
make test    # unit tests, then signoff run on every configuration, then the open list
```

Both install the Python packages of `requirements.txt`. They need ngspice, the sky130A kit
under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool: only
its last line, SIGNOFF PASS, counts as signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. `.ci/run` installs what is missing and calls `make test`.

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
| top | function_typical, function | EN at 0, 1 fC kick at 2 ns, band 011 at 0.75 V, 40 ns |
| tune | range_low, range_high, range_gapless | every band at 0.3 and 1.2 V, 12 ns each |
| gm | startup_margin | AC at the tank with the tail on and off, lowest band, both tuning ends; conductance between the pairs at the coupling-inductor mode |
| startup | startup_time | EN at 0, 1 fC kick at 2 ns, lowest band at 1.2 V, 40 ns; bias at the kick against the settled operating point |
| pn | phase_noise, phase_noise_typical | band nearest 3.2 GHz at 0.75 V: AC, `.noise` and a transient |
| buffer | buffer_swing | band 000 at 0.3 V and band 111 at 1.2 V |
| power | power | band 011 at 0.75 V, supply current with the bias input |
| pushing | pushing | band 011 at 0.75 V, VDD at 1.7 and 1.9 V |
| bias | well_current, bias_stability | band 000 oscillating, then a 20 mV supply step with the core idle |
| oppoint, caps, parts | none | the first-cut design figures above (`make report`) |

Wall time per corner in the CI run, on 8 cores (the whole `.ci/run` took 1 min 42 s):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| bias | 17 s | 16 s | 18 s | 16 s |
| buffer | 7 s | 9 s | 8 s | 11 s |
| gm (30 samples) | | 45 s | 48 s | |
| pn | 5 s | 7 s | 7 s | 6 s |
| power | 4 s | | | |
| pushing | 10 s | | | |
| startup | 17 s | 14 s | 13 s | 15 s |
| top | 11 s | 12 s | 12 s | 12 s |
| tune | 59 s | 59 s | 57 s | 63 s |

## Files

| path | contents |
|---|---|
| `spice/nesvo_pairs.spice` | M1/M2 and M3/M4, C1, Cc, the VGX gate resistors |
| `spice/nesvo_tank.spice` | varactors, fixed MIM, bank units with their switch drivers |
| `spice/nesvo_tail.spice` | cascode mirror, EN switching, buffer tail bias |
| `spice/nesvo_core.spice` | the core to be drawn: pairs, tank and tail |
| `spice/nesvo_bias.spice` | VG and VGX dividers, PW follower |
| `spice/nesvo_buffer.spice` | CML buffer |
| `spice/nesvo_ind.spice` | lumped inductor, Q of 10 at 3.2 GHz |
| `spice/nesvo.spice` | top level |
| `spice/nesvo_div2.spice` | CML divide-by-two, the bench load |
| `signoff/nesvo.toml` | the sign-off configuration; it includes the locked `nesvo.limits.toml` |
| `signoff/pending` | every row, part and fault not met or not built, with its reason |
| `tests/` | tests of the measurements and post scripts, cases, and the planted fault |
| `doc/design_review.rst` | the plan review's findings and what covers each |
| `doc/design_notes.md` | design failures met on the way, with cause and fix |

`benches/caps.sp` is written by `scripts/make_caps_deck.py`.

## Open items

`signoff/pending` lists what is not built or not met: the drawn core and its extraction (the
range and start-up rows are judged on the schematic until then), the real-number model, the
band search RTL with its bench and flow, three of the four planted faults, the runs at the
crossings of the specification's ranges, and the datasheet. The fault that halves the body-bias
divider is planted but not caught by `well_current`, and is listed with its figures.
