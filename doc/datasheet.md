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

The core stacks a Colpitts pair (M3/M4) on a cross-coupled pair (M1/M2), so one 4.2 mA tail
serves both. The cross-coupled gates are driven from the opposite tank node through 2.9 pF MIM
coupling capacitors, so M3/M4 act as the lower pair's cascode and the lower pair's full
transconductance reaches the tank. Two 0.4 nH coupling inductors between the pairs resonate out
the capacitance of the node between them. The Colpitts p-well (PW) is forward biased by about
0.2 V from a source follower that takes its reference from a replica of M3, which lowers M3's
threshold and gives the lower pair its headroom at 1.5 V. The pairs sit in a deep n-well, in two
isolated p-wells.

The tank is 1.18 nH a side to VDD, a fixed MIM across it, a binary bank of 1, 2 and 4 MIM units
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
| target | input, 13 bits | wanted frequency as a count of VCO/64 over eight windows (f / 0.78125 MHz, 4096 at 3.2 GHz) |
| vco_div64 | input | the chip divider's VCO/64 |
| band | output, 3 bits | the band code for B2..B0; 011 after reset |
| hold_vtune, busy, done | output | search in progress, search ended |
| fault | output | a window got no VCO/64 answer within 300 reference cycles; `band` keeps its last code |
| count | output, 13 bits | the last sum of eight windows (the lower neighbour's when the search compared two bands) |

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
after EN brings it to 90 % of its final amplitude within @@T90@@ ns at every corner. With
minimum-size enable inverters the tail takes 0.5 to 2 ns to come on after EN, which is what
keeps the enable edge from seeding the tank.

To pick a band, hold VTUNE at 0.75 V, set `target` and pulse `start`. The search waits 400
reference cycles for VLO to settle after each band change, counts VCO/64 over 256 reference
cycles (one count is 6.25 MHz), decides the code from the MSB down, then compares the result
with the next band down over eight windows each and keeps the nearer. A search takes
about 7,000 reference cycles (280 us). After a band change VLO needs about 15 us to settle, which the settle time
covers.

The PLL's charge pump must follow the tuning sign: the frequency falls as VTUNE rises. The
varactors' diffusions sit on VTUNE, so the loop filter sees a capacitive node with a small leak
(the diffusions are up to 0.23 V forward of their well at VTUNE = 1.2 V at ss_hot). The
varactor gates settle through 18 kOhm over about 100 ns after a VTUNE step, so a slow part of
the tuning response follows the fast one by about 0.2 to 0.5 % of the frequency.

## Results

@@RESULTS_INTRO@@

@@RESULTS_TABLE@@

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

@@MODEL_TEXT@@

![model error at every table point](datasheet_model_error.png)

## Layout

The core is 270.8 um by 892.8 um. The pairs sit in common centroid in a deep n-well with an
n-well ring on VDD, the tank above them is mirrored about the axis down to 0.03 fF against every
common-mode net, and the varactors sit in their own n-wells on VMID. The inductors, the bias,
the tank bias and the buffer are not drawn. The band search is placed and routed on its own
through the kit's stock OpenROAD flow on sky130hd.

![layout of nesvo_core](nesvo_core_layout.png)

![band search after routing](nesvo_band_search_layout.png)

## Changes from the published circuit

The hybrid cross-coupled and Colpitts core with coupling inductors and forward body bias was
published at 24.25 GHz in a 0.18 um CMOS process ("Design and simulation of a
voltage-controlled oscillator with improved start-up conditions and low phase noise for K-band
applications", sections 2 and 3, Tables 1 to 3). What we changed for SKY130 and this PLL:

| item | published | NESVO | why |
|---|---|---|---|
| frequency | 24.25 GHz | 3.0 to 3.4 GHz in eight bands | the accelerator's core clock; the band bank covers process and temperature |
| pairs | M1 to M4 50 um / 0.18 um | M1/M2 200 um, M3/M4 100 um, both 0.15 um nfet_01v8 | a ratio of 1.5 at ss_hot at 1.5 V with a Q-10 coil at 3.2 GHz takes about 28 mS from the lower pair |
| supply and bias | VDD 1.5 V, Vb 1.8 V, Vbulk 0.4 V | VDD 1.5 to 1.95 V, VG 0.96 VDD, PW about 0.2 V forward of the Colpitts source | one supply; VG must stay inside it. A fixed 0.4 V bulk would reverse or overdrive the junction over the supply and temperature range, so the follower tracks a replica of M3 |
| body bias level | 0.4 V | 0.21 to 0.25 V running | the hot well current stays under 1 uA with the drawn source junctions |
| tank | L1,2 310 pH, C1,2 282 fF, varactor 93 to 122 fF | Lt 1.18 nH, C1 10 x 10 um MIM, 3-bit MIM bank, 680 um varactors through 3.9 pF | the lower frequency, and a band bank for coverage at every corner |
| coupling inductors | L3,4 127 pH | Lc 0.4 nH | the SP/XP node capacitance at 3.2 GHz |
| coupling to the lower pair | cross-coupled from the pair's own nodes | from the opposite tank node through 2.9 pF Cc | taking the gates from XP/XN left a start-up ratio near 1.3 at ss_hot |
| varactor | MOS varactor, frequency rising with tuning voltage | inversion-mode pfet_01v8, n-well on VMID, diffusions on VTUNE | with the well on VTUNE the gate's swing accumulated the device and reversed the tuning gain below 0.4 V; the sign of the gain is now negative |
| coil model | ideal in the simulations | lumped L with the kit's met5 resistor, Q 10 at 3.2 GHz and 27 C | the loss follows temperature and the res corner (Q about 6.8 at 100 C, res high) |
| power, phase noise | 15.92 mW, -120 dBc/Hz at 1 MHz, FoM -195.67 | @@POWER@@ mW at tt with the buffer; @@PN_TT@@ dBc/Hz at 1 MHz (estimate) | a lower frequency and a larger tank at the same Q |
| area, start-up | 0.335 mm2, about 1 ns | 0.242 mm2 core without inductors; t90 within @@T90@@ ns | |

The measured share of each path at ss_hot, lowest band at 0.3 V (`parts` bench, schematic,
`make report`): the whole core gives a start-up ratio of 2.026, the cross-coupled path alone
1.998, the Colpitts path alone 0.041, and the core with the coupling inductors shorted 2.003.
At 3.2 GHz in SKY130 the Colpitts path and the coupling inductors add little; the cross-coupled
pair driven through Cc carries the start-up. We kept both because they cost little (the
Colpitts devices are the lower pair's cascode, and the coupling inductors resonate out the node
between the pairs) and because the forward body bias on the Colpitts well is what gives the
lower pair its headroom at 1.5 V.
