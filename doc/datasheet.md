# NESVO datasheet

NESVO is a 3.0 to 3.4 GHz LC VCO for the core-clock PLL of an inference accelerator on SKY130
(sky130A). It is hard IP: a drawn core (pairs, tank and tail) with its bias, its four lumped
inductors, a CML buffer and, in every bench, the PLL's CML divide-by-two as the load. A 3-bit
band code picks one of eight overlapping bands and VTUNE tunes within the band, with the
frequency falling as either rises. Its main figure is start-up at a 1.5 V supply over process,
temperature and mismatch: the lowest band's negative conductance is at least 1.5 times the
tank's loss at mean less three sigma of 30 mismatch runs, at 0 C and at 100 C.

A band search in synthesisable SystemVerilog picks the band from the VCO/64 clock and the
25 MHz reference, and a real-number SystemVerilog model of the VCO, tabulated from the
transistor runs at each corner, stands in for the transistors in logic simulation.

## How it works

The core stacks a Colpitts pair (M3/M4) on a cross-coupled pair (M1/M2), so one tail of about 4.7 mA
serves both. The cross-coupled gates are driven from the opposite tank node through 2.9 pF MIM
coupling capacitors, so M3/M4 act as the lower pair's cascode and the lower pair's full
transconductance reaches the tank. Two 0.4 nH coupling inductors between the pairs resonate out
the capacitance of the node between them. The Colpitts p-well (PW) is forward biased by about
0.2 V from a source follower that takes its reference from a replica of M3, which lowers M3's
threshold and gives the lower pair its headroom at 1.5 V. The pairs sit in a deep n-well, in two
isolated p-wells.

The tank is 1.18 nH a side to VDD, a binary bank of 1, 2 and 4 MIM units
a side with floating NMOS switches, and two AC-coupled pfet_01v8 varactors whose diffusions sit
on VTUNE and whose n-wells sit on VMID, a fixed potential above the gate's peak. EN switches
only the cascode gates of the tail and of the buffer tail. The bias, the body-bias follower and
the tank bias stay on while EN is low.

```
 VDD ── Lt 1.18 nH ──┬── OUTP ──[ varactors, 3-bit MIM bank ]── OUTN ──┬── Lt 1.18 nH ── VDD
                     M3 (gate VG, p-well PW)               M4 (gate VG, p-well PW)
           C1 OUTP-SP│                                                 │C1 OUTN-SN
                     SP ── Lc 0.4 nH ── XP          XN ── Lc 0.4 nH ── SN
            OUTN ── Cc ── gate of M1 ───┤            ├─── gate of M2 ── Cc ── OUTP
                                        └── TAIL ────┘   nesvo_tail: cascode mirror, EN
 nesvo_bias (VG, VGX, PW)   nesvo_tankbias (VMID, VLO)   nesvo_buffer ── CKP/CKN ── divider
```

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V | 1.8 V nominal |
| VTUNE | input | 0.3 to 1.2 V | from the loop filter through 1 kOhm; the frequency falls as VTUNE rises |
| B2, B1, B0 | input | VSS or VDD | band code, B2 is the MSB, 000 is the highest band |
| IBIAS | input | 50 uA | into the block's reference diode |
| EN | input | VSS or VDD | high runs the core and buffer tails |
| CKP, CKN | output | at least 400 mV peak differential | into the CML divider's clock inputs |

| band search port | direction | notes |
|---|---|---|
| clk_ref | input | 25 MHz reference |
| rst_n | input | asynchronous reset, released in step with clk_ref |
| start | input | starts a search; VTUNE must then be held at 0.75 V while `hold_vtune` is high |
| target | input, 13 bits | wanted frequency as a count of VCO/64 over a long window of 2048 reference cycles (f / 0.78125 MHz, 4096 at 3.2 GHz) |
| vco_div64 | input | the chip divider's VCO/64 |
| band | output, 3 bits | the band code for B2..B0; 011 after reset |
| hold_vtune, busy, done | output | search in progress, search ended |
| fault | output | a window got no VCO/64 answer within 300 reference cycles of opening (2092 for a long window); `band` returns to its code from before the search |
| count | output, 13 bits | the last window's count: a short window's during the binary search, the lower neighbour's long window at the end of a search that compared two bands |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.5 to 1.95 V |
| junction temperature | 0 to 100 C |
| process | tt, ss and ff devices; res and cap corners with the process |
| VTUNE source impedance | 1 kOhm |
| load | the CML divide-by-two of `spice/nesvo_div2.spice` |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.5 V, 0 C, res and cap high), ss_hot
(1.5 V, 100 C, res and cap high) and ff_hot (1.95 V, 100 C, res and cap low). Six crossings of
these ranges are run outside CI and recorded in `doc/crossings.md`.

## Using it

After EN rises the core starts from whatever seed it has. In the startup bench a 1 fC kick 2 ns
after EN brings it to 90 % of its final amplitude within 13.2 ns at every corner (startup bench,
extracted core, CI run of commit a0f4367). The enable inverters are minimum width with their
NMOS 0.5 um long, so the tail comes on slowly and is still off at the kick. That keeps the
enable edge from seeding the tank (at most 5.9 uV before the kick on the drawn core). EN must
stay low for at least 60 ns before it rises again: the falling edge takes about 116 mV off the
tail cascode's hold node, which recovers at under 1 mV/ns (startup bench at ss_cold, extracted
core, before the soft enable; see the design notes), and the startup bench covers only a 60 ns
low phase.

The sign-off corners are joined by a fifth in the core's own configuration, ff_lv_hot (ff,
1.5 V, 100 C, res and cap high), where start-up is hardest.

To pick a band, hold VTUNE at 0.75 V, set `target` and pulse `start`. The search waits 400
reference cycles after each band change, counts VCO/64 over 256 reference cycles (one count is
6.25 MHz), decides the code from the MSB down, then counts the result and the next band down
over one long window of 2048 reference cycles each (0.78 MHz a count) and keeps the nearer. A
search takes about 6,900 reference cycles (280 us), counted from the RTL's states. After a band
change VLO settles more slowly than its filter's own 3 us time constant suggests, because the
filter also charges the varactor couplers and gates, and it has not settled when the search's
400-cycle (16 us) wait ends.

A band keeps its target only near the temperature and supply at which the search ran. Over the
full temperature range the target can leave the band's 0.3 to 1.2 V tuning range, so the PLL
must run the search again after a large change of temperature or supply.

The PLL's charge pump must follow the tuning sign: the frequency falls as VTUNE rises. The
varactors' diffusions sit on VTUNE, so the loop filter sees a capacitive node with a small leak
(the diffusions are up to 0.23 V forward of their well at VTUNE = 1.2 V at ss_hot, tankbias
bench, CI run of commit a0f4367). The varactor gates settle through 18 kOhm over about 100 ns
after a VTUNE step, so a slow part of the tuning response follows the fast one by about 0.2 to
0.5 % of the frequency (model bench against the tune bench at tt, extracted core, see the design
notes, "Model bench").

## Results

Every figure here comes from the CI run of commit a0f4367 (`bash .ci/run` on a clean clone
with an empty HOME, 8 cores, about 24 minutes while `make crossings` shared the machine), in
which `signoff run` printed SIGNOFF PASS for both `signoff/nesvo.toml` and
`signoff/nesvo_core.toml`. The tables are written by `scripts/results_table.py`
(`make results`) from that run's `values.csv`. "Worst" is the value nearest its limit over tt,
ss_cold (1.5 V, 0 C), ss_hot (1.5 V, 100 C) and ff_hot (1.95 V, 100 C), "margin" is its distance
from the limit in the row's unit, and the tt column gives the typical value. In the netlist
column, "extracted core" means Magic's extraction of the drawn core, with its metal resistors,
its resistor bodies' capacitance moved onto their ends and its parallel fingers merged into
instances of m = mult = N, and the bias, tank bias, buffer, inductors and divider on their
schematics (signoff's own table calls these rows "met on the schematic", because those blocks
have no layout). The logic bench, reset test, flow and wiring bench have no process corner and
run once, listed under tt, and well_current is read at 100 C at every corner. Rows marked
stretch gate nothing. The rows after `flow_violations` are the project's own, from the design
review.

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

The drawn core's own configuration passes the kit's KLayout DRC deck and Magic's full rules
with no error, matches the schematic in LVS, and holds its start-up rows on Magic's own fingers
(not merged) at the two slow corners and at ff_lv_hot (ff, 1.5 V, 100 C, res and cap high):

| row | limit | worst (where) | margin | tt | netlist |
|---|---|---|---|---|---|
| core_startup_margin | at least 1.5 | 1.79601 (ss_hot, 3sigma of 30 samples) | +0.296 |  | extracted core |
| core_startup_margin_fifth | at least 1.5 | 1.67179 (ff_lv_hot, 3sigma of 30 samples) | +0.1718 |  | extracted core |

The same ratio on the merged netlist reads 1.830 at ss_hot in `signoff/nesvo.toml`, 1.9 % above
the unmerged 1.796, both at mean less 3 sigma of 30 samples. The two netlists agree at zero
mismatch, and the difference is in the spread of the samples.

![frequency against VTUNE](datasheet_tuning.png)

![start-up waveform](datasheet_startup.png)

![Leeson estimate against offset](datasheet_phase_noise.png)

The phase noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the pn bench takes the noise factor from `.noise` of the biased core
against the tank's loss, the loaded Q from AC with the tail off, and the amplitude from a
transient, in the band that runs nearest 3.2 GHz at 0.75 V. The curve is Leeson's thermal
region only, with no flicker corner. The dots at 1 MHz add the FM from the noise of VLO and
VMID, whose gains the bench measures by moving each node with a small DC current; they are
added as amplitudes, so they bound any correlation between the two nodes.

## Model

`model/nesvo_model.sv` reads a table that the model bench writes at each corner from eight
transistor transients (one per band, VTUNE stepped through 0.3, 0.4, 0.5, 0.6, 0.75, 0.9 and
1.2 V, 12 ns a step) and one kicked start-up. The table holds every point but 0.75 V, and the
model's frequency is a monotone cubic through them. Its amplitude rises as
A(1 - exp(-t/tau)) after EN, with tau = t90 / ln 10, and the clock runs once it passes 10 %.
`div64` toggles every 32 half-periods of the tabulated frequency. The full-rate clock on
CKP/CKN costs 64 times the events and is generated only with `+nesvo_fullrate`.

Model bench figures from the CI run of commit a0f4367, model against the extracted core:

| corner | error at 0.75 V, worst band (%) | worst error at a left-out point (%) | search misses |
|---|---|---|---|
| tt | 0.038 (band 111) | 0.174 (band 111, 0.9 V) | 0 |
| ss_cold | 0.057 (band 111) | 0.086 (band 000, 0.9 V) | 0 |
| ss_hot | 0.074 (band 001) | 0.719 (band 100, 0.9 V) | 0 |
| ff_hot | 0.041 (band 100) | 0.427 (band 110, 0.9 V) | 0 |

At 0.75 V, which the table never holds, the model is within 0.074 % of the transistors in every
band at every corner (the specification allows 1 %). The model bench also drops each interior
point (0.4, 0.5, 0.6 and 0.9 V) from the table in turn and compares the model at that point.
The model is weakest at 0.9 V, where dropping the point leaves a 0.3 V gap between 0.6 and
1.2 V across the knee of the varactor curve, and the worst of those errors is 0.72 % (ss_hot,
band 100). With the full table, the interpolation error between points is therefore well under
that. The table is read about 0.2 to 0.5 % above the tune bench's own runs, because the
varactor gates settle over about 100 ns after each VTUNE step, and the 0.75 V check carries the
same lag (see the design notes, "Model bench").

The band search against each corner's model chose the nearest band for all 17 targets from 3.0
to 3.4 GHz (25 MHz apart), and every chosen band reaches its target between 0.3 and 1.2 V. The
frequency error at 0.75 V after the search is at most about half a band step (47.5 MHz at tt and
55.9 MHz at ss_hot, the worst corner, in the CI run of 0b2cf2d), and the PLL's loop takes the rest with VTUNE.

![model error at every table point](datasheet_model_error.png)

## Layout

The core is 208.9 um by 575.5 um, 120,225 um2 (`signoff run signoff/nesvo_core.toml` in the CI
run of commit a0f4367), half of the stacked floor plan before it. From the bottom it holds the
bit drivers and the tail rows with the tail's hold MIMs over them, the pairs in common centroid
in a deep n-well with an n-well ring on VDD and the drivers' hold MIMs beside them, then the
tank: C1, Cc and the varactor couplers, the two varactor arrays on either side of the axis, and
the seven bank units. OUTP and OUTN run on 26 um met5 buses over the inner edges of the tank
MIMs, and the coil ports sit on the buses just above the couplers, near the tank's electrical
centre. Every wire that carries tank current is drawn under the kit's metal resistor marker, so
the capacitance-only extraction carries its resistance and temperature coefficient at every
corner:

| wire (tt, 27 C, extracted core's metal resistors, wiring bench in the CI run of a0f4367) | resistance |
|---|---|
| coil port to the farthest tank device (the M3/M4 drains), each side | 0.126 Ohm |
| across the VTUNE strap between the varactor arrays | 0.198 Ohm |
| across the VMID strap | 0.069 Ohm |
| TAIL, mirror to the M1/M2 rows | 0.188 Ohm |

The coil's own series resistance is about 2.4 Ohm at 27 C. The gate fingers of M1 to M4 are
contacted at both ends (about 21 Ohm for each of M1 and M2, estimated from the drawn poly,
since the extraction does not see gate resistance). The two halves are mirror images down to
0.07 fF against every common-mode net. The inductors, the bias, the tank bias and the buffer are
not drawn. The band search is placed and routed on its own through the kit's stock OpenROAD flow
on sky130hd.

![layout of nesvo_core](nesvo_core_layout.png)

![band search after routing](nesvo_band_search_layout.png)

## Changes from the published circuit

The hybrid cross-coupled and Colpitts core with coupling inductors and forward body bias was
published at 24.25 GHz in a 0.18 um CMOS process ("Design and simulation of a
voltage-controlled oscillator with improved start-up conditions and low phase noise for K-band
applications", sections 2 and 3, Tables 1 to 3). What we changed for SKY130 and this PLL:

| item | published | NESVO | why |
|---|---|---|---|
| frequency | 24.25 GHz | 3.0 to 3.4 GHz in eight bands | the accelerator's core clock; the band bank, searched at each condition, covers process and temperature |
| pairs | M1 to M4 50 um / 0.18 um | M1/M2 200 um, M3/M4 100 um, both 0.15 um nfet_01v8 | the lower pair carries the start-up against a Q-10 coil at 3.2 GHz and 1.5 V (gm1 27.8 mS at tt on the first cut, `oppoint` bench, schematic) |
| supply and bias | VDD 1.5 V, Vb 1.8 V, Vbulk 0.4 V | VDD 1.5 to 1.95 V, VG 0.96 VDD, PW about 0.2 V forward of the Colpitts source | one supply; VG must stay inside it. A fixed 0.4 V bulk would reverse or overdrive the junction over the supply and temperature range, so the follower tracks a replica of M3 |
| body bias level | 0.4 V | 0.21 to 0.23 V running | the hot well current stays under 1 uA with the drawn source junctions |
| tank | L1,2 310 pH, C1,2 282 fF, varactor 93 to 122 fF | Lt 1.18 nH, C1 10 x 10 um MIM, 3-bit MIM bank, 680 um varactors through 3.9 pF, no fixed capacitor | the lower frequency, and a band bank for coverage at every corner |
| coupling inductors | L3,4 127 pH | Lc 0.4 nH | the SP/XP node capacitance at 3.2 GHz |
| coupling to the lower pair | gates from the nodes between the pairs | from the opposite tank node through 2.9 pF Cc | taking the gates from XP/XN left a start-up ratio near 1.3 at ss_hot in the plan's review |
| varactor | MOS varactor, frequency rising with tuning voltage | inversion-mode pfet_01v8, n-well on VMID, diffusions on VTUNE | with the well on VTUNE the gate's swing accumulated the device and reversed the tuning gain below 0.4 V; the sign of the gain is now negative |
| coil model | spiral inductors with an equivalent-circuit model (section 2, Figure 7) | lumped L with the kit's met5 resistor as its loss, Q 10 at 3.2 GHz and 27 C, not drawn | the specification's Q-10 coil; the met5 resistor makes the loss follow temperature and the res corner (Q about 6.8 at 100 C, res high) |
| power, phase noise | 15.92 mW, -120 dBc/Hz at 1 MHz, FoM -195.67 | 11.96 mW at tt with the buffer; -120.8 dBc/Hz at 1 MHz (Leeson estimate) and -115.9 dBc/Hz with the tank-bias FM; FoM -180.1 from the Leeson figure | a carrier 7.6 times lower, with the buffer's power counted |
| area, start-up | 0.335 mm2, about 1 ns | 0.120 mm2 core without inductors; t90 within 13.2 ns | |

The NESVO figures in this table are from the CI run of commit a0f4367 (extracted core), and the
published ones from the paper's Tables 1 to 3.

The measured share of each path at ss_hot, lowest band at 0.3 V (`parts` bench in `make report`,
schematic, run after the coil repair and before the core was drawn): the whole core gives a start-up ratio of 2.026, the cross-coupled path alone
1.998, the Colpitts path alone 0.041, and the core with the coupling inductors shorted 2.003.
At 3.2 GHz in SKY130 the Colpitts path and the coupling inductors add little; the cross-coupled
pair driven through Cc carries the start-up. We kept both because they cost little (the
Colpitts devices are the lower pair's cascode, and the coupling inductors resonate out the node
between the pairs) and because the forward body bias on the Colpitts well is what gives the
lower pair its headroom at 1.5 V.
