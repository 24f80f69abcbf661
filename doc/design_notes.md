# NESVO design notes

Each note is a failure met while building the design, with its cause and the fix. The first
sections come from the first cut, on the schematic. The later ones come from the repairs after
its review and from the drawn core, and say whether a figure is schematic or extracted. Each
figure names the bench that showed it.

## Core and tank

**Accumulation-mode varactor had a Q of 5.** With the gate biased at mid-supply and the n-well
at VTUNE, a pfet_01v8 varactor (W 100 um, L 0.5 um) read 0.37 pF at a Q of 5.6 at 3.2 GHz and
0.3 V (trial AC run at tt). The accumulation charge comes through the well resistance. We run
the varactor in inversion instead, gate held at VSS through res_high_po and the n-well with the
diffusions at VTUNE, where the holes come from the p+ diffusions. L = 0.35 um gives a Q of 30
at the low end and over 100 at the high end. Note that the capacitance now rises with VTUNE,
so the frequency falls as VTUNE rises, which is the opposite of the plan's sign. The PLL's
charge-pump polarity must follow.

**The first tank ran at 4.4 GHz.** Band 011 at 0.75 V oscillated at 4.40 GHz (trial transient
at tt), about 1.3 pF a side. A 0.5 pF MIM across the tank (1.0 pF a side), a larger varactor
(W 280 um behind 2.6 pF) and 0.17 pF bank units brought the range to 2.74 to 3.61 GHz at tt
(``tune`` bench). The capacitance ended up split differently from the plan's budget lines, by
the ``caps`` bench at tt (small signal at the DC point, a side): 1.77 pF fixed against the
plan's 1.50, 0.26 pF of varactor minimum against 0.13, and 0.12 pF for the off bank against
0.28. The cross-coupled gates through Cc take 0.58 pF of the fixed part. The varactor is larger
than planned because its span shrinks at full swing, from 0.33 pF small signal to about
0.2 pF in the ``tune`` runs. The range still holds at every corner on the schematic, with
49 MHz of margin at the top at ss_hot.

**The Colpitts path and the coupling inductors add little at 3.2 GHz.** The ``parts`` bench at
tt gives a lowest-band ratio of 2.87 for the whole core, 2.84 without C1 and 2.84 with the
coupling inductors shorted, while the Colpitts path alone (Cc removed) gives 0.02. M3/M4 carry
the current that M1/M2 force through the coupling inductors, so their own gm hardly reaches
the tank, and the SP/XP node capacitance (about 0.3 pF) steals little current at 3.2 GHz.
Raising C1 to 2 pF lifted the ss_hot ratio only from 2.25 to 2.36 (trial AC runs). The start-up
margin is carried by the cross-coupled pair. This is open for the next design pass, and the
datasheet must say it.

**The kit's pw2dn diode stalled the transient.** With ``sky130_fd_pr__model__parasitic__diode_pw2dn``
from PW to VDD (600 um2), the transient stopped at its first steps with "timestep too small",
and the operating point showed tens of uA into a pA diode. The model's series resistance scales
with area to about 1e-12 Ohm at these areas and corrupts the solution (the pw2nd diode has the
same flaw). The p-well to deep n-well junctions of PW and TAIL are therefore carried as
estimated capacitors (190 fF and 250 fF) until the core is extracted.

**A tank .ic started the inductors with 125 mA.** Forcing OUTP and OUTN to VDD ± 0.25 V with
``.ic`` makes the operating point drive that voltage through the inductors' 2 Ohm, so the tank
started at 3.8 V and its amplitude still drifted by 2 % at 12 ns, which voided the ``tune``
run. Frequency benches now start from a 0.5 pC differential kick at 100 ps. In a trial transient
at tt, band 111 at 1.2 V was steady to within 0.2 % from 6 ns on.

**The tail cascode was in triode at ss_cold.** With VGX at 2/3 VDD, TAIL sat at 0.19 V at
ss_cold (``oppoint`` bench) because VGS1 is 0.81 V there, and the cascode had 0.08 V too
little. VGX now sits at 0.72 VDD, which gives TAIL 0.26 V and 4.20 mA at ss_cold, and still
leaves M1 0.24 V above its saturation voltage at ss_hot.

**PW sits lower than the plan's table.** The follower is set for VBS rather than for the plan's
PW levels, because VGS3 at 2.1 mA is about 0.75 V at ss_cold, not 0.60 V. VBS is 0.42 V at
ss_cold, 0.20 V at ss_hot, 0.14 V at tt and -0.23 V at ff_hot (``oppoint`` bench), so at
ff_hot the well is slightly reverse biased.

## Tail, buffer and divider

The figures of this section and the next come from trial decks of each block on its own
(schematic, bench stand-ins for its neighbours), except where the ``startup`` bench is named.

**Cascode-bias charge sharing.** Switching the cascode gates onto their hold capacitor dropped
it by about 116 mV, and the 25 uA branch needed tens of ns to restore it, so the tail current
was 7.8 % low 2 ns after EN. A MIM from the buffered EN edge now returns that charge.

**Cascode bias taken from the reference path.** An early tail took its cascode bias from a
resistor between IBIAS and the mirror gate. The gate droop then starved the mirror and the
current sagged 9 % over 60 ns. The cascode bias now has its own branch.

**Mirror drains kicked the mirror gate.** When EN rises the mirror drains go from 0 to 0.23 V,
and their Cgd lifted the gate by 7 mV, a 5 % current error settling over hundreds of ns. A
small MIM from the inverted EN cancels the kick.

**Slow switch at ss_cold.** The first transmission gate and EN inverters gave only 4 % of the
final current at 2 ns at ss_cold, because the PMOS half has under 0.5 V of overdrive at 1.5 V.
Both were widened.

**The core tail was 40 % low at the kick at ss_cold.** In the whole circuit (``startup`` bench
at ss_cold) the tail carried 2.5 mA of its 4.2 mA at 2 ns. The EN inverters took 0.7 ns, and
the transmission gate's NMOS half, passing about 1 V from a 1.5 V supply, left the cascode gates
rising for another 2 ns. The EN inverters are three times wider, the gate's PMOS half is
360 um, and the charge-return MIM from the buffered EN grew from 15 to 18 um a side for the
larger gate. The tail is now within 2.7 % of its settled value at the kick at every corner.
The bench compares with the DC operating point with EN high, because the running core moves
the tail current and VGX by a few percent on its own.

**The suggested mirror unit left no cascode headroom.** A 2/0.5 um unit needs VGS 0.95 V and
VDSAT 0.25 V at 50 uA, which uses the whole 0.25 V at TAIL. The unit is 8/0.5 um.

**The divider did not toggle at ss and ff_hot.** With the clock bias at VDD/2 the latch tails
went into triode at ss, and at ff_hot the narrow clock pair could not steer the current. The
clock is now AC-coupled and biased about 0.3 V above the tail diode, and the clock and latch
pairs were widened.

## Body bias

**Load-step overshoot on PW.** With 1.8 pF on the follower gate, a 20 uA load step overshot by
21 %, because the PMOS's Cgs kicked the high-impedance gate node. That node now has 11 pF.

**Slow tail on a supply step.** With the follower gate decoupled only to VSS, a supply step
took 222 ns to settle to 5 %, since the gate divider's RC is about 75 ns. A third of that
capacitance now goes to VDD, in the divider's ratio, and the step settles in 6 to 17 ns.

## Benches and measurements

**``{vdd}`` does not expand inside ``.control``.** A deck that set EN to ``{vdd}`` with ``alter``
failed in every run. The benches set sources from parameters and change them with
``alterparam`` and ``reset``.

**``alter`` of an AC magnitude is lost on ``reset``.** The ``pn`` bench first divided by a zero
AC response. Its test current source keeps its AC value, and ``.noise`` takes its gain from
that source, since an ideal current source adds no noise.

**Straight-line Q read 1.5 % low.** Q from linear interpolation of |Z| on a coarse AC grid read
24.49 for a tank of 24.87. Parabolas fitted to 1/|Z|^2 give 24.85.

**A divide-by-four voided instead of failing.** The ``top`` post script read the divided clock
over 5 ns, where a divide-by-four gives too few cycles and the run is void. The divided clock
is read over 10 ns, so a wrong ratio is printed and fails its row.

## Planted faults

**The divider fault of the plan was not caught on the first cut.** Halving the top leg of the
follower's gate divider raised PW by about 0.3 V, and at ss_hot and 100 C the well current rose
only from 0.0009 uA to 0.047 uA, under the 1 uA of ``well_current``. The fault now lives in the
replica's reference divider (see "Body bias after the first cut"), where it is caught by
``well_current`` on the extracted core. No limit was changed and the design was not weakened
to catch it.

## Drawn core

The core is drawn by `layout/nesvo_core.py` (`make layout`) from klayout.db shapes. The tail
mirror with its hold MIMs sits at the bottom, the bit drivers above it, and the pairs' deep
n-well above those, with the whole tank stacked on top of the deep n-well. Quiet nets leave
each block as met2 pins to a met3 trunk of their own at the left (P side) or right (N side)
of the core. Pins on one side never share a height, so that wiring is correct by
construction, and nets used on both sides are joined by met4 straps under the core. The swing
nets never reach those trunks.

OUTP runs on a 2 um met4 bus 15.5 um left of the axis and OUTN on its mirror. Every MIM with a
top plate on a tank net (C1, Cc, the varactor couplers and the bank units) is placed with the
inner edge of its capm under the bus of its side, and the top plate is contacted only by the
via3 column under the bus. From the deep n-well up the stack is C1 with the VGX gate
resistors, then Cc, then the varactor couplers with the fixed MIM between them, then the seven
bank units. Each Cc sits on the side of the tank node that drives it (OUTP to GN on the left,
OUTN to GP on the right), and its gate net crosses the axis inside the M1/M2 rows, whose gate
tracks span both ends. The varactors and their gate resistors sit outside the couplers, each
in its own n-well at VMID, and the drivers' hold MIMs sit outside the bank MIMs. The bottom
plates meet their devices through short local met3 trunks beside the plates.

The two halves are mirror images about the axis, as seen from every common-mode net. In the
M1/M2 and M3/M4 rows the P and N tracks trade heights at the axis, so the left half has XP
below XN and GP below GN and the right half the reverse. The crossover sits in a 2 um gap
between the middle units, where one net steps across in met2 and the other hops over it in a
small met3 piece. The hop is the one part that is not mirrored, so it is kept to about
1.7 x 0.4 um, and the second M1/M2 row draws its crossovers mirrored. TAIL, VG, PW and the
bit's on net leave on both sides, and the deep n-well ring is tied to VDD on both sides. The PW
track in the M3/M4 row stops 2.5 um short of the axis on each side, because the crossovers
above and below it would otherwise meet it unequally. Each bank switch is drawn as two
mirrored halves of six fingers, one with its drain on NP and one with its drain on NN
(`nesvo_bank_unit`), so both nodes carry seven strips. The fixed MIM's OUTN bottom plate faces
the substrate, so two small OUTP met3 plates on the axis above and below it give OUTP the
same capacitance to VSS. Their height (`FIX_BALANCE`) was set from the extraction. The side
trunks are placed at equal distances from the axis.

Mirrored nets against the same third net, P side against N side, from Magic's extraction
(`make extract`, fF):

| nets | against | first cut P, N | mirrored P, N |
|---|---|---|---|
| XP, XN | TAIL | 58.97, 50.35 | 60.17, 60.17 |
| XP, XN | VSS | 11.42, 16.09 | 11.2, 11.2 |
| XP, XN | VGX | 0.00, 0.98 | 0.00, 0.00 |
| XP, XN | opposite gate | 0.80, 3.20 | 0.87, 0.87 |
| GP, GN | TAIL | 13.24, 20.17 | 15.73, 15.72 |
| GP, GN | VDD | 0.84, 1.94 | 1.81, 1.82 |
| GP, GN | PW | 0.01, 0.78 | 0.76, 0.77 |
| SP, SN | PW | 5.84, 4.72 | 4.66, 4.66 |
| OUTP, OUTN | VG | 1.50, 2.35 | 1.53, 1.51 |
| OUTP, OUTN | VSS | 22.37, 23.91 | 23.80, 23.77 |
| bank NP, NN | VSS | 8.73, 10.09 | 9.86, 9.80 |
| bank NP, NN | bit's on net | 2.43, 0.97 | 2.43, 2.41 |

Every other mirrored pair of nets, and every pair against the common mode of another pair (XP
and XN against GP plus GN, for example), is now within 0.03 fF. The bank nodes against VSS are
the largest remainder at 0.06 fF.

| net | extracted wiring (fF) | largest parts (fF) |
|---|---|---|
| OUTP, OUTN | 116, 116 | VSS 24, own source 21, other tank node 13, own GV 12, opposite gate 10.5, PW 9, bank nodes 20 (7 x 2.8) |
| GP, GN | 78.5, 78.5 | VSS 34, TAIL 16, opposite tank node 10.5, each other 6.5 |
| GVP, GVN | 109, 109 | VSS 37, VMID 32, VTUNE 27 |
| SP, SN | 43, 43 | own tank node 21 |

These are Magic's extraction of the mirrored layout (`make extract`, with `signoff run
signoff/nesvo_core.toml --only drc,lvs,pex` passing DRC, LVS and pex, core 241,700 um2 against
228,000 um2 before the mirroring). With the narrow bus, the
met3 to met4 overlap that Magic counts across a MIM (about 0.083 fF/um2) covers only the
bus's footprint, so it adds 6 fF across each Cc and 7 fF across each varactor coupler. Most of
the VSS part of GP, GN, GVP and GVN is the bottom plates of Cc and the couplers over the
substrate.

| gm bench, lowest band, ss_hot | schematic with estimated loads | extracted |
|---|---|---|
| f0 at 0.3 V, 1.2 V (GHz) | 2.652, 2.491 | 2.516, 2.382 |
| ratio, no mismatch | 1.909 | 1.692 |
| core_startup_margin, 30 samples, mean less 3 sigma | | 1.627 (ss_hot), 2.600 (ss_cold) |

The extracted runs come from the scratch configuration's `signoff run` (the row) and
`signoff sim ... gm --samples 0`. The schematic run is `signoff sim signoff/nesvo_core.toml
gm --schematic --samples 0`. The frequency still falls 4.4 %, about 9 % more tank
capacitance. Beside OUTP and OUTN, the Cc and varactor gate nets carry most of it, because
the large series MIMs pass their wiring almost whole to the tank. Magic also gives the M3/M4
drains twice the schematic's perimeter (205 against 105 um), because it counts the edge along
the gate.

**Listed schematic blocks put the row back on the schematic.** With the bias, buffer, inductor
and divider listed as cells without a layout, signoff simulated the extracted core but judged
`core_startup_margin` as a schematic figure. The core's configuration brings those blocks in
through `[spice] include` instead, so only the core is a cell.

**Side trunks cost the tank about 0.7 pF a side.** The first floor plan stacked tail, pairs
and tank about 977 um high and took every net, OUTP and OUTN too, to a full-height met3
trunk, and a met4 sheet covered every MIM's top plate. Extraction put about 0.7 pF of wiring
on each tank node: trunks to VSS (about 190 fF), OUTP to OUTN (90 fF), and the met3 to met4
overlap across the MIMs (about 120 fF across each Cc and 110 fF across each varactor
coupler). In the lowest band at ss_hot the old tank ran at 2.36 GHz against 2.60 GHz on the
schematic, and the row fell to 1.459. Narrower trunks and a top plate pulled inside the capm
gave back almost nothing, which is why the tank nets now stay off the trunks altogether.

**Magic keeps met3 1.34 um from a capm unless it surrounds it.** A local trunk placed 0.85 um
from a bank MIM's capm and joined to its plate by a tab still failed capm.11, because the rule
reads any met3 edge in that distance that is not the plate's own surround. The bank node
trunks now sit 1.35 um from the capm, and the trunks that meet Cc and the couplers run
straight into their plates. A via2 under the edge of a plate failed capm.8, so the varactor
gate trunk runs beside the coupler's plate instead of under it.

**Narrow devices have no room for tracks.** The 0.5 and 1 um bit-driver devices cannot carry
met2 tracks across their diffusion, so their source and drain strips run down to tracks below
the row.

**Wide rows broke the latch-up rule.** Magic's LU.2 flagged n-diffusion more than 15 um from a
p-tap in the 47 um tail rows. A tap strip now runs between every two rows of a group.

## Tank repairs

The coil's series resistance is now the kit's met5 resistor, 10 um wide and 724.55 um per nH,
which gives a Q of 10 at 3.2 GHz at 27 C with typical metal and lets the loss follow
temperature and the res corner. The gm bench prints the tank coil's resistance from its DC
drop: 3.515 Ohm at ss_hot and 2.542 Ohm at ss_cold for 1.18 nH (schematic, `gm` bench).

**The met5 coil cost the start-up margin.** At ss_hot the coil loss rises about 1.48 times, so
we raised the tank inductance from 1 to 1.18 nH at the same Q and rescaled the tank
capacitance. That alone gave 1.76 (nominal, lowest band at 1.2 V), because the wider range
put the lowest band near 2.45 GHz, where a series-loss coil has a lower parallel resistance.
Widening the bank switches from 30 to 60 um took out their loss with all seven units on, and
a smaller fixed MIM lifted the bottom of the range, for 1.91 nominal. With 30 samples the
mean less 3 sigma is 1.845 at ss_hot and 2.917 at ss_cold (schematic, `gm` bench).

| part (ss_hot, lowest band at 0.3 V, `parts` bench, schematic) | ratio |
|---|---|
| whole core | 2.026 |
| cross-coupled path alone | 1.998 |
| Colpitts path alone | 0.041 |
| coupling inductors shorted | 2.003 |

**The varactor needed a short channel to centre with its well off VTUNE.** With the n-well at
a fixed potential, the diffusions at VTUNE and the gate at VSS, a 0.35 um pfet_01v8 puts the
middle of its change near 0.9 V, and centring it at 0.75 V would take a gate bias below VSS.
At 0.15 um the lower threshold brings the middle to 0.66 to 0.79 V over the corners. The well
sits at VMID (0.55 VDD from a divider at first, now the PMOS reference of "Tank bias"), which
stays above the gate's peak at 1.5 V,
and the gate is held at VLO, so the device never accumulates.

**The low bands at the slow corners split badly about 0.75 V.** At ss_hot and ss_cold the
lowest bands run at 0.44 to 0.77 V of differential amplitude, so their varactor curve is
narrow, and the middle moves about 0.15 V between 0 C and 100 C. With a 480 um varactor the
split ratio fell to 0.86 in band 110 at ss_cold. At 680 um, with a 44 um coupling MIM so that
the series capacitor does not eat the span, the worst split is 1.55 (ss_cold), and every band
spans well over 1.6 bank steps.

**The bank switch gates rang past 2.0 V at ff_hot.** The first stress run read 2.018 V on a
bias driver, with its gate on a switch gate node that carries the tank's even harmonic on top
of 1.95 V. Each bit's gate and bias node now has a MIM to VSS and the gate buffer is twice as
strong, and the worst device reads 1.962 V.

**Supply pushing rose to 98 MHz/V.** VMID and VLO are resistive taps of VDD, so the varactor's
well and gate move with the supply and shift its curve by about 0.1 V per volt. This misses
the 60 MHz/V stretch goal at tt (`pushing` bench, schematic). The PMOS reference of "Tank
bias" below fixed it (33.75 MHz/V at tt on the extracted core in the CI run of commit 8b38e30).

**Range with the floor-plan wire load.** With 60 fF a side on OUTP and OUTN and the fixed MIM
at 9.5 um, the range runs from 2.867 GHz (ff_hot, band 111 at 1.2 V) to 3.584 GHz (ss_hot,
band 000 at 0.3 V), so both ends keep more than 2 % (schematic, `tune` bench). A scratch run at
the fs_hot crossing, from a header written by hand rather than by signoff, gave 3.529 GHz at
the top and 2.582 GHz at the bottom. The fixed MIM is only 0.38 pF a side, so it cannot take
back the 0.7 pF a side that the first drawn core put on the tank nets. The second floor plan
("Drawn core") cut that to about 116 fF a side, and the fixed MIM then went to 6.5 um.

Tank capacitance per side at tt, small signal (`caps` bench, schematic):

| budget line | pF |
|---|---|
| total, band 000 at 0.3 V | 1.758 |
| total, band 111 at 1.2 V | 3.139 |
| cross-coupled gates through Cc | 0.582 |
| fixed MIM | 0.383 |
| varactor at 0.3 V | 0.358 |
| bank with every switch off | 0.210 |
| floor-plan wire load | 0.062 |
| buffer input, inductor shunt | 0.026, 0.021 |

## Body bias after the first cut

The body-bias follower now takes its reference from a replica of M3 (one narrow finger at M3's
current density, gate at VG, its own p-well on the follower output) fed from the IBIAS mirror,
which stays on while EN is low. A res_high_po divider from VDD to the replica source sets the
forward bias, and a copy of the follower at its own current density (xmlvl) takes one follower
VSG off the divider tap, so PW sits above the replica source by the divider's share alone. The
figures below are schematic, from the `oppoint`, `bias` and `startup` benches or trial runs of
them.

**pfet_01v8 has no room under the replica source.** The first level shift hung a pfet_01v8
diode under the replica source. At ss_cold its VSG at 25 uA passed 1 V at L = 0.35 um, and the
node under it fell to 0.08 V, which put its current sink in triode. The follower and its copy
are now pfet_01v8_lvt at L = 1 um, and the divider sits above the copy instead of below it.

**The follower and its copy see different drain voltages.** The follower's drain is at VSS and
the copy is a diode, so at L = 0.35 um drain-induced barrier lowering left the follower 24 mV
short of its copy at ff_hot. L = 1 um brings it to 19 mV at ff_hot and 5 mV at ss_cold.

**A narrow replica runs a different threshold.** A 2.5 to 3 um replica finger sat 32 to 54 mV
under SP at ff_hot, partly from a 15 % current error and partly from
its narrow width. At 3.75 um (M3 over 27, 80 uA) it sits 15 to 23 mV under SP at every corner.

**A current-set shift spreads with the res corner.** With the shift set by a 25 uA mirror into
a res_high_po resistor, it read 0.41 V at ss_hot (res high) and 0.34 V at ff_hot (res low). The
divider from VDD sets it by a resistor ratio instead, and its top leg carries VDD less VG plus
VGS3, so the shift falls a little with temperature.

**The hot well current bounds the body bias from above.** The source junctions conduct at the
peaks of the source swing, so at 100 C the mean well current rises about 2.5 times for every
30 mV of running VBS. On the schematic core at ff_hot, where the swing is largest, 0.27 V of
running VBS gave 0.97 uA against the 1 uA of well_current, and 0.25 V gave 0.57 uA. The running
VBS (a cycle mean) sits 0.06 to 0.08 V under the DC figure. The extracted core's Colpitts
sources carry 16.5 um2 and 102.6 um of junction against the schematic's 14.5 um2 and 52.3 um,
and at the same running VBS its well current read 1.0 to 1.8 uA at 100 C. The divider's bottom
leg went from 55 to 33 um, which puts the running VBS of the extracted core at 0.209 V (ff_hot)
to 0.245 V (ss_cold) and the well current at 0.57 uA (ff_hot). The project's row holds the
running VBS to at least 0.2 V, not 0.25 V, and at ff_hot that leaves 9 mV. A smaller source
perimeter in the drawn pairs is what would widen this window.

**Reading the well current from the strap.** PW is fed through one strap resistor, and the
well current is the strap current less what charges the PW net's linear capacitance over whole
tank cycles. PW can still drift by 1.4 mV in the last 3 ns of the run, which is 1 uA into
2.25 pF, as much as the limit. The 1 MOhm load of the load-step run was first left on in the
well run too, where it read as another 1 uA. At ss_hot the reading (0.485 uA) agreed with the
junction current of M3 and M4 probed in a trial run of the schematic (0.48 uA).

**The tail cascode takes the headroom.** At ss_hot the forward bias lifts SP from 0.670 to
0.687 V, and at ss_cold it drops SP by 0.033 V, because VBS there was already 0.42 V in the first
cut (`oppoint`, schematic). VGX moved from 0.72 to 0.75 VDD, so TAIL rises 0.045 V at the slow
corners. The tail cascode now sits 12 mV (ss_cold) and 8 mV (ss_hot) above its VDSAT instead of
24 mV short, which is more than the body bias bought: M1 keeps 0.26 V (ss_cold) and 0.21 V
(ss_hot) above its own VDSAT, against 0.34 and 0.24 V in the first cut.

**The halved-divider fault is smaller now.** With the top leg of the reference divider at half
its length, PW rises 0.10 to 0.15 V, not 0.3 V, because a divider tap moves by at most about a
sixth of the voltage across it when one leg halves. The running VBS then stays inside the
body-bias rows (0.30 V at ff_hot on the extracted core), and well_current catches it at 100 C
(5.5 uA at ff_hot).

**A replica in the substrate is hardly seen.** A replica with its body at VSS instead of on its
own p-well moved the running VBS at ff_hot only from 0.248 to 0.211 V, so it is no planted
fault. A coupling capacitor landing on its own side of the tank takes the lowest-band start-up
ratio at ss_hot to 0.14, but once the core is simulated from its extraction a slip in the
pairs' netlist no longer reaches the simulation. The second planted fault is therefore the
follower's gate wired to the divider tap: PW rises 0.41 V at ss_cold on the extracted core,
where body_bias_max reads 0.55 V.

## Start-up bench with EN cycled

**The first high phase grew the divider's seed.** With EN high for 4 ns from the operating
point, the few uV that the divider's .ic leaves on the tank grew to 180 mV, and 10 ns of EN low
took that down to only 12 uV. The first high phase is now 1 ns. EN then stays low for 60 ns,
long enough for the seed to decay and for the cascode bias to recover (see below).

**The tank is seeded at EN.** Even with the divider unpowered, EN rising seeds 5 uV on the
tank, which grows to 40 uV by the kick at tt. The seed comes from the bank switches, whose
drain and source junctions differ (ad 8.7 against as 10.15 um2), so the switch nodes take
different charge as the tank's common mode moves. With equal junctions a trial run left
1.6 pV. The CML divider also runs free at about 9.5 GHz while the buffer is off, which puts
5.7 uV across the tank; with equal switch junctions the tank still held 10.4 uV at the kick at
tt. Until both are dealt with, the bench voids at tt (40.5 uV), ss_hot (12.0 uV) and ff_hot
(28.9 uV), and passes at ss_cold (2.95 uV, t90 7.43 ns). The two kick polarities differ by at
most 0.05 ns at every corner.

**The tail is late after an EN cycle.** When EN falls, the compensation capacitor that feeds
the cascode gates' charge back at the rising edge takes 116 mV off the cascode bias node at
ss_cold, and the 25 uA branch restores it at under 1 mV/ns. After 13 ns of EN low the tail
carries 64 % of its settled current at the kick at ss_cold and about 90 % at the other corners.
PW is within 0.35 % of its settled value at the kick at every corner. Lengthening the low phase
to 60 ns brings the tail at the kick to 5 % low at tt, but it is still 49 % low at ss_cold
(``startup`` bench on the extracted core), because the hold node has recovered only 40 of its
116 mV. The fix is to stop the charge-return MIM from acting on the falling edge. That changes
the drawn tail and was not done. One attempt
moved the MIM's bottom plate from the hold node to the cascode gates, so that the falling edge
would act only on gates already pulled to VSS. The tail at the kick got worse, 55 % low at
ss_cold against 49 %, and the tank held 29.8 uV before the kick at tt against 25.5 uV
(``startup`` bench, extracted core, trial on top of commit de6ae51), so the change was not
kept. Once the enable inverters were made minimum size (see "Soft enable and the pn band") the
tail is meant to be well short of its current at the kick, so we no longer hold it to the plan's
5 %. What is left of this is a rule of use: EN must stay low for at least 60 ns, the low phase
of the startup bench, before it rises again, or the start is slower than the bench shows.

**The extracted core is seeded far more strongly.** On the extracted core the enable edge leaves
about 150 uV across the tank, and the running core grows it to 4.7 mV at tt and 198 uV at
ss_cold by the kick (``startup`` bench, first symmetric floor plan). The step on TAIL, the
cascode nets and the supplies reaches the two halves through unequal wiring capacitance, for
example 59 against 50 fF from XP and XN to TAIL, and 13 against 20 fF from GP and GN to TAIL.
A step on the gate nets is amplified by the cross-coupled pair. The run stayed void until the
mirrored floor plan ("Mirrored core") and the soft enable ("Soft enable and the pn band").

## Tank bias

VMID now comes from a diode-connected pfet_01v8 (w 100, l 2) fed from VDD through a
res_high_po, and VLO is a resistive tap of VMID followed by an RC low-pass to VSS. The long
channel puts the PFET's threshold near 1 V, so one device sets VMID at about 1.1 V, and at the
diode's current (12 to 35 uA over the corners) its small-signal resistance is about a tenth of
the feed resistor. VMID therefore moves about 0.1 V per volt of supply where the old divider
moved 0.55 V. There is no feedback loop and the feed resistor always supplies current, so
the circuit has no start-up state to escape.

| figure (`tankbias` bench, VTUNE 1.2 V) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VMID (V) | 1.117 | 1.120 | 0.982 | 1.032 |
| VLO (V) | 0.085 | 0.085 | 0.075 | 0.078 |
| VMID slope against VDD (V/V) | 0.106 | 0.160 | 0.138 | 0.099 |
| worst diffusion to n-well forward bias (V) | 0.107 | 0.104 | 0.233 | 0.187 |
| the same with the old divider (V) | 0.232 | 0.394 | 0.301 | 0.144 |

The junction figure is the largest value of VTUNE less VMID over the last 3 ns of a running
transient in bands 000 and 111. The old divider's row comes from the same bench with the old
netlist swapped in by a scratch script. All of these runs use the extracted core. The slope is
larger at the slow corners because the sweep takes the supply down to 1.4 V, where the feed
resistor has little headroom.

**Pushing came from both taps.** A scratch run of the `pushing` bench with ideal sources in
place of the tank bias (schematic, before the range was recentred) read 32.5 MHz/V with VMID
and VLO held fixed. The same run gave the sensitivities at band 011 and 0.75 V: 87 MHz/V
per volt of VMID, through the varactor's body effect and the off bank nodes, and 274 MHz/V per
volt of VLO, which acts on the varactor gate one for one against VTUNE. VLO must therefore be
stiffer than VMID, and deriving it from VMID at about 0.076 gives it 0.008 V/V.

| `pushing` at tt (MHz/V) | old divider | PFET reference |
|---|---|---|
| schematic, commit 0b3cb6d | 98.36 | 43.37 (scratch run, same tree) |
| schematic, current tank | 114.0 (scratch run) | 48.17 |
| extracted core | 87.0 (scratch run) | 35.65 |

**The divider's noise modulated the tank.** Because of the 274 MHz/V on VLO, the thermal
noise of a plain resistive tap becomes FM. Taking `.noise` of the tank bias alone at tt and
multiplying by the two sensitivities gives about -112 dBc/Hz at 1 MHz for the old divider and
-108 dBc/Hz for a first PFET version whose VLO tap had 29 kOhm behind it. A 250 kOhm series
resistor and six 30 by 30 um MIMs now put a pole near 60 kHz on VLO, and the same estimate is
-122 dBc/Hz, with VMID's share (6.7 nV/rtHz) now the larger one. The `pn` bench's Leeson figure
does not include this path, so it stays an estimate. At 100 kHz, inside the PLL's loop, VLO
is noisier than before (31 against 12 nV/rtHz).

**The PFET reference costs split margin at ss_cold.** The divider put VMID at 0.83 V at
ss_cold, and the PFET puts it at 1.12 V, which moves the varactor's middle up by about 0.1 V
in the corner where it already sits highest. The worst split fell from 1.68 to 1.40 (ss_cold,
band 111, extracted core). Lowering VLO from 0.105 to 0.085 V at tt took back about 0.1 of
that. VLO still keeps the on switches' channel at least 74 mV above VSS.

**A fully reversed junction was not chosen.** Keeping VMID at or above 1.2 V at ss_hot would put
it near 1.35 V at ss_cold, where a scratch run with VMID at an ideal 1.2 V already took the
split to 1.22 on the earlier tank. The feed resistor would also keep only 0.15 V at a 1.5 V
supply. The worst forward bias is now 0.233 V at ss_hot, well short of the 0.394 V that the
old divider reached at ss_cold, and the well carries about 85 nA there.

**VLO settles slowly.** The low-pass's own time constant is about 3 us (the schematic's
250 kOhm into its six 30 by 30 um MIMs, 10.8 pF), but VLO settles more slowly than that suggests,
because the filter also charges the varactor couplers and gates, and the bank bits' driver bias
nodes, which swap between VMID and VLO when a bank bit changes. After a band change VLO has not
settled when the search's 400-cycle (16 us) wait ends, and it has not settled 15 us after
power-up either. No bench of the project simulates a band change.

Other rows with the new tank bias, extracted core: range 2.863 GHz (ff_hot) to 3.511 GHz
(ss_hot) with no gap and no sign change (`tune`), device_voltage 1.958 V (ff_hot, `stress`),
startup_margin 1.725 at ss_hot and 2.755 at ss_cold (`gm`, 30 samples), phase_noise
-119.55 dBc/Hz at tt and -115.77 dBc/Hz at ss_hot (`pn`). With the current tank the schematic
misses range_low at ff_hot (3.010 GHz, with a 10 MHz gap), and the old divider misses it by
the same amount (3.013 GHz), because the fixed MIM is now sized for the extracted core.

## Mirrored core

**Unequal wiring seeded the tank at EN.** The enable edge moves TAIL, VG, PW and the common
mode of every pair net together, and wherever the two halves met those nets unequally the
step reached the tank differentially. In the first floor plan XP, XN, GP and GN ran on tracks
stacked in one order across the whole M1/M2 rows, TAIL left on one side only, and the bank
switch carried seven strips on NN and six on NP. The rows are now mirrored about the axis with
the tracks crossing over in the middle, and the bank switch is split into two mirrored halves
(see "Drawn core"). On the startup bench at tt (EN low for 60 ns, extracted core, varactor
junctions shared as below) the first floor plan left 3.7 mV across the tank at the kick, and
the mirrored rows with the split switch 160 uV.

**The crossovers themselves broke the symmetry.** The first crossovers took one net of each
pair over a met3 bridge as wide as both tracks. The bridge of the OUTP/OUTN crossover coupled to
the bridge of the SP/SN crossover two tracks away, which gave OUTP and SP 0.06 fF that OUTN and
SN did not have, and that alone left about 140 uV at the kick at tt. Shrinking the bridge to a
small hop inside the gap between the tracks brought every mirrored pair within 0.03 fF, and the
kick figure to 25 uV.

**Magic lumps a node's junction on one device.** The two varactor arrays share VTUNE, and the
extraction gave one of them the whole VTUNE junction (as 460 um2, ps 2984 um) and the other none.
With the kit's body resistor network (rbodymod 1) the junction sits behind the body
resistance, so the two arrays answered a common-mode step differently. With every wiring
capacitor averaged between the halves, this alone left 1.16 mV at the kick, and 5.6 uV once
the junctions were shared. `scripts/merge_fingers.py` now shares the junctions equally between
merged devices that are alike in model, size, drain, source and bulk, which here is only the
varactor pair.

**Not met.** With the mirrored core the startup bench leaves 25.5 uV at the kick at tt and
32.8 uV at ff_hot, so both runs are void, and 2.06 uV at ss_cold and 6.83 uV at ss_hot, where
the row is measured (t90 7.44 and 9.87 ns). The floor is the CML divider, which runs free at
about 9.5 GHz while the buffer is off and holds about 5.6 uV across the tank. A trial copy of
an earlier mirrored extraction with every wiring capacitor averaged between the halves stays at that floor up
to the kick at tt, so the remaining differences of 0.01 to 0.06 fF still matter, and the
schematic core leaves 10.7 uV at tt on the same bench. The figures are from `signoff sim
signoff/nesvo.toml startup` at each corner.

## Band search and VCO model

**Icarus reads "\r" in a string literal as a plain r.** The model's first tokenizer split the
table's lines on space, tab, newline and "\r", and so cut `freq_ghz` into `f` and `eq_ghz` and
refused every band line. The separators are now compared as byte values (32, 9, 10 and 13).

**Icarus calls a string method on the whole array.** `tokens[1].len()` on an element of a
string array returned the array's size (24), not the token's length. Every token is copied to a
plain string before `.len()`, indexing or `.atoi()`.

**The 10 % point was never reached.** The model waits exactly up to the time at which the
amplitude reaches 10 %, and that time is rounded to 1 fs, so the next pass could find itself a
fraction of a femtosecond short and wait zero time again, forever. The point now counts as
reached within 10 fs.

**The full-rate clock divided by 32.** With `+nesvo_fullrate` the model first toggled div64
every 32 half-periods of the tank clock, which is VCO/32. It now takes 64, and
`tests/test_logic_bench.py` checks div64 against the table's frequency over 2 us.

**Eight separate windows could choose the farther band.** After the range was recentred, the
model bench at ff_hot chose band 001 for 3.375 GHz, 47.63 MHz away, where band 010 was 45.57 MHz
away, 2.6 counts nearer at 0.78 MHz a count (search row, CI run of commit c6cab0a). The last
comparison summed eight windows of 256 reference cycles, each opened afresh, so each window
carried its own quantisation of up to one count and a sum could be off by up to eight. The two
bands' sums sit on opposite sides of the target, so a shared rounding moves the decision
threshold by twice as much. The last comparison now counts each of the two bands over one
continuous window of 2048 reference cycles, whose count is within one of f / 0.78125 MHz, and
the logic bench holds every long-window count to that. Two independent counts can still move
the decision by up to two counts, so a target whose two bands differ by between one and two
counts can in principle still be called a miss by the search row. The time-out now runs from
the window's opening to 44 reference cycles after it closes, which is the 300 cycles of a short
window. The counter and the count output are 13 bits.

**A short window hides in the band checks.** With a window of 255 cycles every count is 0.4 %
low in every band alike, so the binary decisions and the last comparison barely move. Over the
32 searches of the logic cases that end normally, only the two at 3.3 GHz chose the wrong band
(001 for 010).
The logic bench therefore also checks every count against the model's frequency (a short
window within one count of f / 6.25 MHz, a long window within one count of f / 0.78125 MHz), and
with the planted 255-cycle window it reports 138 failures, 136 of them counts, against 0 on the
real RTL (logic bench at tt, model table `tests/cases/logic_table_tt.txt`, scratch runs on the
RTL with the long window). With eight separate windows it had reported 147, 145 of them counts.

## Model bench

**The VTUNE staircase reads the tuning curve late.** The model bench holds each VTUNE level for
12 ns in one transient per band. VTUNE itself settles through its 1 kOhm with a time constant of
about 2 ns, but the varactor gates take part of each step through the varactor and give it back
through their 18 kOhm bias resistors over about 100 ns, and VLO, which those resistors feed,
drifts by a few mV for longer still. On the extracted core at tt the staircase therefore reads
0.16 % above the tune bench's runs started at 0.75 V and 0.5 % above them at 1.2 V, and VTUNE
is still 3 mV short of 0.75 V and 12 to 17 mV short of 1.2 V when the window opens. We kept the
12 ns step because the table and the 0.75 V check point carry the lag alike (the model agrees
within 0.07 % at every corner run), and a step long enough for the gates would multiply the
bench time by about ten. Note that the same slow tail is part of the tuning response that the
PLL sees.

**ngspice carries on past a bad vector name.** A `save` or `wrdata` of a node that does not
exist (the top-level VTUNE named as xdut.vtune) prints an error and the run still exits with 0.
The bench now reads each ngspice log for error lines and checks that every record reaches the
end of its run.

**`before` is a SystemVerilog keyword.** A testbench variable of that name gave Icarus only a
bare syntax error. It is renamed.

## Soft enable and the pn band

**The enable step rang the tank's common mode into a seed.** With full-size enable inverters
the tail came on within 0.2 ns of EN and rang the common mode of OUTP and OUTN by about 30 mV
at the tank frequency. The halves are mirrored, but they still differ by 0.01 to 0.03 fF against
PW, VG and VSS, about 10 to 30 ppm of the tank, and that turned the ring into a differential
seed of about 1 uV, which the running core grew to 25 uV (tt) and 33 uV (ff_hot) by the kick.
A run without the divider gave the same seed, so the free-running divider was not the cause.
The four enable inverters are now minimum size (w 8 and 4 um), so the tail comes on over about
0.5 ns, 1.3 ns (ff_hot) to 2 ns (tt) after EN. The seed before the kick fell to 5.6 uV at tt
and 8.6 uV at ff_hot, with t90 of 7.2 and 7.6 ns (startup bench, extracted core, scratch runs).
Weaker inverters of 2 and 4 um took tt only to 11.6 uV, and 2/1 with 4/2 fingers left ff_hot at
11.1 uV. At the slow corners the tail is still off at the kick, and t90 rose from 7.4 to 10.9 ns
(ss_cold) and from 9.9 to 10.6 ns (ss_hot). The kick still sets the start: with it removed, t90
is 9.6 ns at tt and 13.7 ns at ss_cold, 2.4 to 2.7 ns later. The plan's claim that the tail is
within 5 % of its final current at the kick no longer holds, by design. VG, VGX and PW still are.

**The pn bench measured the wrong band.** It chose the band whose small-signal resonance lay
nearest 3.2 GHz, which was band 000 at every corner, because the running frequency lies about
7 % above the small-signal resonance (3.48 against 3.22 GHz at tt). Its Leeson figure was
therefore that of a 3.47 GHz carrier. The band is now chosen on a 7 ns kicked transient per
band, and the post script fails when the chosen band runs more than 0.1 GHz from 3.2 GHz. At tt
band 011 is chosen (3.167 GHz) and the estimate is -119.27 dBc/Hz, against -119.83 before; at
ss_hot it is -115.14 against -115.75 (pn bench, extracted core, scratch runs).

**The tank bias's FM is now part of a row.** The pn bench moves VLO and VMID by about 12 mV
each way with small DC currents, reads the frequency of a kicked transient at each, and takes
the noise density of both nodes at 1 MHz from `.noise` of the biased IP. VLO moves the tank by
266 MHz/V at tt and 353 MHz/V at ss_hot, VMID by 94 and 146 MHz/V, and their densities are 5.3
to 6.5 and 6.6 to 8.5 nV/rtHz. Added as amplitudes, which bounds any correlation through the
VLO divider, they give -116.8 dBc/Hz at tt and -112.1 dBc/Hz at ss_hot, close to the Leeson
figure itself. With both, the estimate is -114.9 dBc/Hz at tt and -110.3 dBc/Hz at ss_hot, which
the project's row `phase_noise_total` holds to -108 dBc/Hz (pn bench, extracted core, scratch
runs). The earlier -122 dBc/Hz took VMID at a smaller sensitivity. A longer VLO filter and an RC
between the VMID reference and the varactor wells are the ways to win this back; neither has
been tried.

## Band search flow

**Hold at the fast corner was thin once derated.** With HOLD_SLACK_MARGIN at 0.1 ns the flow
left the fast corner's hold slack at 0.098 ns, and the 5 % derate of the flow bench took it to
0.084 ns (a counter bit's path back to itself). The flow repairs hold without the derate, so we
raised the margin to 0.2 ns. The fast corner's hold slack is now 0.177 ns. The cost is one delay
cell in the VCO/64 counter's carry path, which took that domain's setup slack at the slow corner
from 5.43 to 3.87 ns of its 15 ns (flow bench, routed band search, scratch runs).

**A clean report is an empty file.** The flow writes its route DRC and antenna reports only
when something is wrong, so an empty file can't be told from one that was never written.
flow/route_check.tcl therefore checks 6_final.odb again and prints the marker and antenna
counts, and the report parser fails when one of those lines is missing.

**The first flow run took 13 min 47 s.** The route step took 12 min of it while the machine ran
at a load of about 13, and the run used 6.7 min of system time against 15 s in later runs. Every
later run took 3.5 to 4.5 min, so the flow bench may need more time when CI is busy.

**The long window changed the routed block.** With the last comparison counted over one
window of 2048 reference cycles, the VCO/64 counter and its result grew from 11 to 13 bits and
the eight-window adder went away. The die shrank from 151.49 to 140.74 um a side and the logic
from 1045 to 871 cells, and the worst setup slack at the slow corner fell from 3.87 to 1.70 ns (hold
1.54 ns). The fast corner's hold slack is still 0.177 ns (flow bench in the CI run of commit
0b2cf2d).

## Range recentring

**The top of the range was thin at two crossings.** On the extracted core the range held at the
four sign-off corners, but the top kept less than the 2 % margin we aim for (3.47 GHz) at
fs_hot_lv_high (3.4219 GHz) and ff_hot_lv_high (3.4664 GHz), both at 1.5 V and 100 C with res
and cap high (`make crossings` on 9705a35, see doc/crossings.md). We shrank the fixed MIM
(`CFIX_SIDE` and `xcfix`, which LVS keeps equal) from 6.5 to 5.25 um, about 0.09 to 0.06 pF at
typical cap. That first trial size met every aim, so it is the only one we ran. The figures
below are from `signoff sim` with `-j 1` on Magic's extraction of the 5.25 um core with its
fingers combined (`make extract`, LVS matched, and `signoff run signoff/nesvo_core.toml --only
drc,lvs` passed). The bias, buffer, inductors and divider are on their schematics.

| tune bench (config, corner) | f_min (GHz) | f_max (GHz) | gap (MHz) | sign changes | split ratio |
|---|---|---|---|---|---|
| signoff/nesvo.toml, tt | 2.7892 | 3.6737 | 0 | 0 | 2.171 |
| signoff/nesvo.toml, ss_cold | 2.6850 | 3.6133 | 0 | 0 | 1.420 |
| signoff/nesvo.toml, ss_hot | 2.6240 | 3.5512 | 0 | 0 | 2.225 |
| signoff/nesvo.toml, ff_hot | 2.8822 | 3.6852 | 0 | 0 | 2.157 |
| crossings, fs_hot_lv_high | 2.6135 | 3.4907 | 0 | 0 | 1.401 |
| crossings, ff_hot_lv_high | 2.6267 | 3.5374 | 0 | 0 | 1.420 |
| crossings, ff_hot_lv_low | 2.8656 | 3.6677 | 0 | 0 | 2.021 |
| crossings, ss_hot_lv_low | 2.8642 | 3.6881 | 0 | 0 | 2.926 |
| crossings, ss_cold_hv | 2.7046 | 3.6324 | 0 | 0 | 1.441 |
| crossings, tt_cold | 2.8033 | 3.6842 | 0 | 0 | 1.888 |

The top is now 3.4907 GHz at fs_hot_lv_high, and the highest bottom is 2.8822 GHz at ff_hot,
under the 2.94 GHz that keeps 2 % at that end.

| bench, corner (signoff/nesvo.toml) | figure | value |
|---|---|---|
| startup, tt | tank before the kick, both polarities | 5.789 uV |
| startup, tt | t90, positive and negative kick | 7.084, 7.087 ns |
| startup, ff_hot | tank before the kick, both polarities | 8.791 uV |
| startup, ff_hot | t90, positive and negative kick | 7.458, 7.470 ns |
| gm, ss_hot | ratio, lowest band, no mismatch (worse end, 1.2 V) | 1.806 |
| gm, ss_hot | startup_margin, mean less 3 sigma of 30 samples | 1.735 |
| gm, ss_cold | ratio, lowest band, no mismatch (worse end, 1.2 V) | 2.912 |
| gm, ss_cold | startup_margin, mean less 3 sigma of 30 samples | 2.773 |

Both startup runs stay under the 10 uV at which the run is void, a little above the 5.6 and
8.6 uV of "Soft enable and the pn band". The margin at ss_hot rose from 1.707 (CI run of
8b38e30) to 1.735. We put that down to the lowest band running higher (2.504 GHz at 1.2 V),
where the coil's parallel loss is lower. The gm runs with `--samples 30` and
`signoff sim signoff/nesvo_core.toml gm` (`core_startup_margin`) give the same two figures.

**The balance plates had to shrink with the MIM.** The MIM's bottom plate is OUTN and faces the
substrate, and the two met3 plates on OUTP beside it (`FIX_BALANCE` high, `2 * BALANCE_HALF_W`
wide) make up the same capacitance to VSS on OUTP. We read the pair from the `outp vss` and
`outn vss` wiring capacitors of build/extracted/nesvo_core.spice after each `make extract`:

| CFIX_SIDE, FIX_BALANCE, BALANCE_HALF_W (um) | OUTP to VSS (fF) | OUTN to VSS (fF) | OUTP less OUTN (fF) |
|---|---|---|---|
| 6.5, 1.0, 2.5 (before) | 23.8018 | 23.7723 | +0.0295 |
| 5.25, 1.0, 2.5 | 23.7817 | 23.4011 | +0.3806 |
| 5.25, 0.5, 2.5 | 23.5777 | 23.4011 | +0.1766 |
| 5.25, 0.4, 2.0 | 23.4349 | 23.4686 | -0.0337 |
| 5.25, 0.5, 2.0 (chosen) | 23.4742 | 23.4686 | +0.0056 |

Height alone could not get there, because a plate lower than about 0.4 um leaves no room for
its via3. Note that OUTN's own figure moves when the plates get narrower (0.07 fF for each
0.5 um of half-width), because the plates screen part of the bottom plate's fringe. The two
nets must therefore be read together. Every other mirrored pair against OUTP and OUTN is as it was.

## Follower current

The body-bias follower is now pulled up by a PMOS current source instead of its 18k resistor. A
12.5 uA unit of the IBIAS mirror (xmpbias_n) feeds a pfet_01v8_lvt diode (xmpbias_d), and two
sources share its gate. xmpwsrc gives the follower 25 uA, twice the copy's current for twice its
width. xmrefsrc puts the copy's 12.5 uA back into ref, so the divider no longer carries it. The
divider went from 46/33 um to 51/28 um (top/bottom leg), the same total length and current. The
figures below are from `signoff sim` with `-j 1` on the extracted core of 5eb7d79 (`make
extract`), with the bias block on its schematic, and "before" is that commit as it stands. The
operating-point figures come from trial runs of the bias bench's netlists with one `op` in place
of its transients.

**The follower did not run at its copy's current density.** With the resistor, the follower's
current followed VDD less PW and the res corner, from 23.7 uA at ff_hot_lv_high to 30.5 uA at
ss_hot_lv_low, while the copy's sink held 10.3 to 13.4 uA for half the width. The follower's VSG
therefore sat 14 mV under its copy's at ff_hot_lv_high and 20 mV over it at ss_hot_lv_low. The
copy's own current added a second term, because it was drawn from the divider tap and took
about 55 mV (res low) to 68 mV (res high) off ref. Both terms lower PW at res high. Together they
put the running VBS at ff_hot_lv_high 35 mV under ff_hot_lv_low, which differs from it only in
the passives (`bias` bench).

**The current sources are low-threshold devices.** A pfet_01v8 diode at W/L 8 needed 1.05 to
1.24 V of VSG and left the drain of its NMOS unit at 0.26 V at ss_cold, against 0.76 V with the
pfet_01v8_lvt diode at W/L 16. At that size the sources need 0.14 to 0.21 V of VDSAT and keep at
least 0.47 V across them at every corner. What is left of the follower's error comes from
its drain, which sits at VSS while the copy is a diode. Its VSG now ranges from 11 mV under the
copy's (ff_hot) to 1 mV over it (ss_cold). The larger error at ff_hot is welcome, because that
corner bounds the well current.

**Attempt 1 met every aim.** This is the only attempt we ran on the benches. The running VBS is
vbs_min_v of the `bias` bench (vbs_max_v is within 0.5 mV of it at every corner), and the well
current is well_current_ua at 100 C. The crossings rows use crossings/nesvo_crossings.toml.

| bias bench (config, corner) | VBS before (V) | VBS after (V) | well current before (uA) | well current after (uA) |
|---|---|---|---|---|
| signoff/nesvo.toml, tt | 0.2266 | 0.2289 | 0.2848 | 0.4104 |
| signoff/nesvo.toml, ss_cold | 0.2475 | 0.2489 | | |
| signoff/nesvo.toml, ss_hot | 0.2293 | 0.2454 | 0.2427 | 0.3997 |
| signoff/nesvo.toml, ff_hot | 0.2127 | 0.2203 | 0.5615 | 0.6911 |
| crossings, ss_cold_hv | 0.2272 | 0.2291 | | |
| crossings, ff_hot_lv_low | 0.2208 | 0.2291 | 0.3666 | 0.4689 |
| crossings, ff_hot_lv_high | 0.1860 | 0.2236 | 0.1151 | 0.3378 |
| crossings, fs_hot_lv_high | 0.2211 | 0.2425 | 0.2053 | 0.3954 |
| crossings, ss_hot_lv_low | 0.2605 | 0.2503 | 0.6244 | 0.5003 |
| crossings, tt_cold | 0.2306 | 0.2294 | | |

The well current at tt comes from the row's own run at tt and 100 C, where the running VBS moved
from 0.2091 to 0.2219 V. The spread of the running VBS fell from 75 mV to 30 mV, and the largest
vbs_max_v is now 0.2504 V (ss_hot_lv_low). The largest load-step overshoot is 2.359 % at
fs_hot_lv_high (2.302 % at ss_hot among the sign-off corners), against 1.697 % before. PW now
moves by 41 to 47 mV on the 10 uA step, against 32 to 41 mV with the resistor.

Note that ff_hot now has both the lowest running VBS and the largest well current, so a retrim
of the divider only trades one margin for the other. Another 5 mV would give 25 mV over the
0.2 V of body_bias_min and, at 2.5 times per 30 mV, take ff_hot to the 0.8 uA we aim for. We kept
20 mV and 0.69 uA.

| bench, corner (signoff/nesvo.toml) | figure | before | after |
|---|---|---|---|
| startup, tt | tank before the kick, both polarities | 5.789 uV | 5.789 uV |
| startup, tt | t90, positive and negative kick | 7.084, 7.087 ns | 7.085, 7.088 ns |
| startup, tt | PW at the kick against settled | -0.15 % | 0.01 % |
| startup, ss_cold | tank before the kick, both polarities | 2.043 uV | 2.043 uV |
| startup, ss_cold | t90, positive and negative kick | 10.719, 10.731 ns | 10.72, 10.732 ns |
| startup, ss_cold | PW at the kick against settled | 0 % | 0.21 % |
| power, tt | total_mw | 12.000 mW | 12.019 mW |

**Both planted faults are still caught.** Their patches were rewritten for the new lines. With
the top leg of the divider at 25.5 um (`fbb_divider_halved`), PW rose by 0.117 V at ff_hot and
well_current read 7.273 uA, while the running VBS (0.3132 to 0.315 V) stayed inside the body-bias
rows. With the follower's gate on ref (`follower_gate_on_ref`), PW rose by 0.424 V at ss_cold
and body_bias_max read 0.5583 V. Both are `bias` bench runs on a patched copy of the final
design.

## Start-up at the fifth corner

Start-up is worst at ff, 1.5 V and 100 C with res and cap high, not at the locked slow corners,
because the fast devices give less gm for the same tail current when hot and the coil's met5 is
at its lossiest. `signoff/nesvo_core.toml` now carries this corner as `ff_lv_hot`, where only the
gm bench runs, with the project's row `core_startup_margin_fifth` at 1.5 on the mean less 3 sigma
of 30 samples. It stays out of `signoff/nesvo.toml`. On the extraction of commit 183dc93 it read
1.597 (`signoff sim signoff/nesvo_core.toml gm --corner ff_lv_hot -j 2`, 29.6 s).

The redrawn core will carry its tank wiring as the kit's metal resistors. To budget it before
the layout exists, we put estimates into scratch copies of the core, at tt and 27 C:

| wiring | estimate | how it was modelled |
|---|---|---|
| tank bus, each coil port to the tank devices | 0.15 Ohm a side | res_generic_m5, lumped between the port and every tank device, an upper bound |
| varactor strap, VTUNE and VMID | 1 Ohm across each | res_generic_m4, half on each side of the port |
| TAIL between the M1 and M2 sources | 0.5 Ohm | res_generic_m4, half on each side of the mirror |
| M1/M2 gates | 16 Ohm each | 10 um poly fingers at 48.2 Ohm/sq contacted at both ends (R/12 a finger, 20 in parallel), at res high and 100 C |
| M3/M4 gates | 50 Ohm each | the same for 12.5 um fingers, 8 in parallel |

The metal resistors carry the res corner and the temperature coefficient, so at the fifth corner
a bus segment is about 0.22 Ohm. The gate resistances are plain resistors at their corner value.

### Loss budget

The loss below comes from one AC run of a gm deck with a 0 V probe in series with every branch
that meets the tank: each branch's share is its real power at the tail-on resonance, with the
tail off (schematic, ff_lv_hot, band 111 at 1.2 V, trial runs on commit 903ec03). The shares add up to the
measured loss conductance within 0.01 %.

| branch | no wiring (mS) | share | estimated wiring (mS) | share |
|---|---|---|---|---|
| tank coils | 4.343 | 90.1 % | 4.504 | 84.9 % |
| bank switches (all seven units on) | 0.383 | 7.9 % | 0.369 | 7.0 % |
| tank buses | | | 0.205 | 3.9 % |
| Cc to the M1/M2 gates, with their gate and VGX resistors | 0.040 | 0.8 % | 0.103 | 1.9 % |
| varactors with their couplers, and the strap | 0.027 | 0.6 % | 0.075 | 1.4 % |
| M3/M4 drains and C1 | 0.011 | 0.2 % | 0.032 | 0.6 % |
| buffer input | 0.017 | 0.4 % | 0.017 | 0.3 % |
| total | 4.821 | | 5.304 | |

The resonance falls from 2.672 to 2.622 GHz with the wiring, which alone raises the coil's
share. With the tail on, the buses take 0.295 mS and the Cc path 0.176 mS, because the pair's
own current crosses them. The gm bench counts that difference as lost negative conductance,
which is why the gate resistance costs more than its share of the loss. Shorting the coils'
resistance took the loss from 4.821 to 0.492 mS, and shorting every switch channel with a
1 mOhm resistor to 4.441 mS, which agrees with the first column.

Each wiring element was then taken out of the wired netlist alone (gm bench at ff_lv_hot,
nominal, trial runs on commit 903ec03). The extracted column uses Magic's extraction of that
commit with the same resistors spliced in by a scratch script.

| taken out | schematic ratio | its cost | extracted ratio | its cost |
|---|---|---|---|---|
| nothing (all wiring in) | 1.695 | | 1.474 | |
| tank buses | 1.778 | 4.9 % | 1.548 | 5.0 % |
| varactor strap | 1.711 | 0.9 % | 1.485 | 0.7 % |
| TAIL | 1.708 | 0.7 % | 1.484 | 0.7 % |
| M1/M2 gate resistance | 1.806 | 6.5 % | 1.568 | 6.4 % |
| M3/M4 gate resistance | 1.698 | 0.1 % | 1.472 | -0.1 % |
| all wiring | 1.935 | 14.1 % | 1.672 | 13.4 % |

The equations agree on the order of each term. A series R behind the tank's capacitance costs
w^2 C^2 R a side, half of it differentially: with 3.48 pF a side at 2.485 GHz and 0.22 Ohm,
the buses cost 0.32 mS against 0.25 mS in the run. Across the strap the two varactor branches
(about 0.5 pF each) are in series, which gives 0.02 mS for 1.44 Ohm against 0.04 mS in the run.
TAIL degenerates the pair by gm R / 2, 0.85 % for 23.7 mS and 0.72 Ohm. The M1/M2 gates lose
w^2 Cgs^2 R / 2, about 0.12 mS for 0.25 pF, and their RC also lags the cross-coupled drive,
which pulls the resonance down 26 to 34 MHz, where the coil loses more.

With 30 samples the wired extraction of today's core read 1.404 at ff_lv_hot, under the 1.5 of
the row, and 1.534 at ss_hot.

### Current from the buffer

The buffer had 198 mV of swing margin. We moved ten units of the mirror from the buffer tail (40
to 30 units) and gave nine of them to the core tail (84 to 93 units, 186 fingers, which still
split into the layout's three rows and their halves). Two more changes keep the body bias where
it was. The replica of M3 must run at M3's current density, so its sink follows the tail
(xmrsink 14 to 15.4 um, 80 to 89 uA in the replica). The larger tank swing raised the hot well
current, so the follower divider's bottom leg went from 28 to 25.5 um.

| row, bench and corner | before (CI run of 0b2cf2d) | after |
|---|---|---|
| core_startup_margin_fifth, gm at ff_lv_hot, 30 samples | 1.597 (commit 183dc93) | 1.729 |
| core_startup_margin, gm at ss_hot, 30 samples | 1.736 | 1.870 |
| power, power at tt | 12.019 mW | 11.968 mW |
| buffer_swing, buffer at ff_hot and 1.5 V | 598.3 mV | 490.2 mV |
| well_current, bias at ff_hot and 100 C | 0.691 uA | 0.704 uA |
| body_bias_min, bias at ff_hot | 0.2203 V | 0.2091 V |
| range_high, tune at ss_hot | 3.5514 GHz | 3.5441 GHz |
| startup_time, startup at ss_cold | 10.732 ns | 10.195 ns |
| startup, tank before the kick at ff_hot | 8.791 uV | 9.145 uV |
| device_voltage, stress at ff_hot | 1.9568 V | 1.9568 V |
| phase_noise, pn at ss_hot | -115.29 dBc/Hz | -115.86 dBc/Hz |
| phase_noise_total, pn at ss_hot | -110.12 dBc/Hz | -110.52 dBc/Hz |

The "after" column is `signoff sim` on the tree of commit 4cb7ff7 with Magic's extraction of its
layout, and `signoff run signoff/nesvo_core.toml -j 2` printed SIGNOFF PASS (83 s, DRC, LVS and
both start-up rows). At the crossings the top of the range is 3.4837 GHz at fs_hot_lv_high
(3.4907 GHz before), 16 MHz over the 2 % aim, the well current 0.307 uA at ff_hot_lv_high, and
the tank holds 2.784 uV before the kick at ff_hot_lv_low. The well current at 100 C is 0.378 uA
at tt and 0.350 uA at ss_hot, and the body bias 0.215 V at tt and 0.233 V at ss_hot.

With the wiring estimates spliced into this extraction the fifth corner reads 1.587 nominal and
1.516 at mean less 3 sigma of 30 samples (scratch configuration, gm at ff_lv_hot). That holds
the specification's 1.5, barely, and not the aim of 1.7.

**More tail current seeded the start.** At 99 units (five more from the power margin) the fifth
corner read 1.809 without wiring and 1.586 with it, but the startup bench at ff_hot voided: the
tank held 10.3 uV before the kick against the 10 uV at which the run is void, because the core
grows the enable seed faster in the 0.7 ns between the tail coming on and the kick. At 93 units
it holds 9.145 uV. The power margin therefore stays unused, and a quieter enable edge or a
smaller seed from the divider through the buffer is what would let the core take it.

### Where the aim of 1.7 ends

Every attempt below is the gm bench at ff_lv_hot on the extraction with the wiring estimates
in. The attempts marked "emulated" edit the merged extraction of commit 903ec03 (trial runs),
and the others are extractions of their own layouts.

| attempt | nominal | mean less 3 sigma |
|---|---|---|
| today's core | 1.474 | 1.404 |
| core tail 94 units, buffer 30 (emulated) | 1.601 | |
| core tail 100 units, buffer 30 (emulated) | 1.672 | |
| the same with the M1/M2 gates at 4 Ohm (shorter fingers, nf 20 kept in the model, emulated) | 1.752 | |
| the same with Cc at 42 um (emulated) | 1.777 | |
| core tail 100 units, M1/M2 at nf 40 in the model and 4 Ohm of gate (emulated) | 1.692 | 1.620 |
| core tail 99 units, buffer 30 (seed at ff_hot over 10 uV) | 1.658 | 1.586 |
| chosen: core tail 93 units, buffer 30 | 1.587 | 1.516 |

Going from 1.516 to 1.7 needs about 12 % more. The two large wiring terms are the M1/M2 gate
resistance and the tank buses, and both belong to the layout: a gate strapped in metal along
its fingers, or shorter fingers, gives back most of the 6.4 %, and the bus estimate lumps every
device at the far end, so a bus fed from the tank's centre costs about half of its 5 %. The
rest has to come from current, which the start-up seed at ff_hot now bounds, or from a larger
Cc, which costs range at the top.

**Shorter M1/M2 fingers raise the threshold.** At nf 40 (5 um fingers) the kit's model puts
VGS1 22 mV higher and gm1 1.9 % lower at the same current (oppoint at ff_lv_hot, schematic,
trial runs), which eats most of what the lower gate resistance gives. It gains 1.2 % over nf 20
with our 16 Ohm estimate, so it was not taken. It is worth redoing once the drawn poly gives
the real gate resistance.

**A wider M1/M2 loses the coupling-inductor mode.** At w 240 and nf 48 the gm bench found no
parallel resonance in the 4.5 to 32.5 GHz sweep between the pairs, and the run failed.

**More tail current broke the hot well current.** With the core tail at 100 units and nothing
else changed, well_current read 1.622 uA at ff_hot (bias bench, trial run on the emulated
extraction), and the running VBS rose from 0.220 to 0.232 V. The replica still carried 80 uA
while M3 carried 19 % more, so PW was set from a smaller VGS than SP's. With the replica's sink
scaled, the well current read 1.281 uA at 0.223 V of VBS, the swing being larger, and the
divider's bottom leg at 24.5 um gave 0.826 uA at 0.206 V. At 93 units the bottom leg at 25.5 um
gives 0.704 uA at 0.209 V. Note that a smaller source perimeter of M3/M4 in the redrawn pairs is
what would widen this window.

**The coupling-inductor read fails with the wiring at the slow corners.** With the wiring
estimates in, the susceptance between the pairs stays capacitive over the whole 4.5 to
32.5 GHz sweep (it comes within 0.26 mS of zero near 15.4 GHz), so `mode_conductance` finds no
resonance and the gm run fails. This happened in 28 of 30 samples at ss_cold on today's core,
in all 30 samples at ss_hot with the tail at 100 units, and in the nominal ss_hot run of the
99-unit core (scratch configurations). The fifth corner and ss_hot nominal on today's core still
resonate. The read must be settled before the wiring lands, for example by taking the least
conductance of the sweep when no mode exists, with tests for both cases. It has not been
changed.

## Well junctions as the kit's diode

The p-well to deep n-well junctions of PW and TAIL are now the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor at the top level, about 600 um2 and
100 um for PW and 900 um2 and 125 um for TAIL. Today's drawn wells measure 550 um2 and 94.7 um
(PW) and 994 um2 and 127.6 um (TAIL) from the GDS of commit 183dc93. The figures are four
parameters at the diodes in `spice/nesvo.spice`, for the layout script's numbers to replace.

**The card's corner factors are not in signoff's model library.** The card scales its junction
capacitance by sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult and pjunction_mult,
which only the kit's ngspice corner files define, while signoff loads the combined library, and
the first bias run stopped on an undefined parameter. `spice/nesvo_well_diode.spice` defines
them from the combined library's own sw_pw_dnw_cj, and every configuration includes it before
the card. In a trial deck at ff and 100 C with 0.4 V of reverse bias, the card gave 186.8 fF and
44 pA for 600 um2 and 100 um, exactly the combined library's pw2dn diode without its series
resistor.

The bias bench now takes the diode's capacitance at the end of the well run in place of the
fixed 190 fF. At ff_hot and 100 C well_current read 0.6887 uA against 0.6911 uA with the ideal
capacitors, and the run took 14.8 s with no step-size warning (commit 903ec03). The junction
leaks tens of pA at 100 C, well under the Colpitts sources' current.

## Merged fingers and resistor bodies

**The merged netlist swung too little and misread the coupling-inductor mode.** The first merge
combined N fingers into one instance with nf = N. The kit's MOS carries one 50 Ohm body network
per instance (rbodymod 1), so the merged device had one network where N fingers have N in
parallel. At ss_hot band 000 swung 1.003 V merged against 1.135 V on Magic's own fingers, and
the coupling-inductor mode read 12.1 against 9.6 mS. The merge now writes one instance of the
finger's own width with m = N and mult = N, junctions divided by N. m keeps the N networks in
parallel and mult gives the mismatch of N fingers, because m alone shares one draw (about
sqrt(N) too wide) and mult alone leaves a device N times too small. In `tests/test_merge_mismatch.py`
(8 fingers of 10 um at tt, 30 samples, seed 17) the merged device's current matches 8 separate
instances (0.4654 mA), with a sigma of 2.22 % against 1.78 %, where m alone gives 5.90 %. On the
extraction before the redraw `make merge-check` put the merge within 0.03 % in frequency and
0.51 % in amplitude of the raw netlist at ss_hot and ff_hot, and the gm ratio and the mode's
conductance equal.

**Metal resistor bodies kept their capacitance off the net.** Magic puts each res_generic_m4/m5
body's wire capacitance on a node of the body alone, which signoff ties to ground through
1e15 Ohm. On a 60 um met4 strip with two 20 um segments that is 1.804 fF to the substrate per
body, and 1.03 fF more to a crossing met5 body (`signoff extract` of a scratch layout). Only
Magic's own `.ext` file ties a body node to its resistor, so `scripts/resistor_bodies.py` reads it
from the extraction's run folder and moves half of each body capacitor onto each end of its
resistor, a quarter to each end pair for a capacitor between two bodies. It fails when a node
reached only by capacitors is left, or when that folder's files are missing or out of step.

**The kit's mismatch seed in ngspice.** `set rndseed` in `.spiceinit` did not fix the kit's
draws, while `.option seed=N` in the deck did. `reset` keeps a run's draw, so each sample needs
its own run or its own instance.

## RF floor plan

The core is redrawn so that the wiring that carries tank current is short, wide and simulated.
From the bottom up it holds the bit drivers and the tail rows, with the tail's hold MIMs stacked
over them, then the pairs in their deep n-well with the drivers' hold MIMs beside them, then the
tank: C1, Cc, the varactor couplers with the fixed MIM between them, the two varactor arrays on
either side of the axis, and the seven bank units. OUTP and OUTN run on 26 um met5 buses over
the inner edges of every tank MIM, tapped through via4 at each MIM's middle, and every piece of
bus between two taps lies under the met5 resistor marker (72/13). Magic extracts each piece as a
`sky130_fd_pr__res_generic_m5`, and the schematic carries the same segments with their drawn
w and l (`rp_*`, `rn_*` in `spice/nesvo_pairs.spice` and `spice/nesvo_tank.spice`). The coil
ports (the OUTP and OUTN labels, on met5) sit just above the couplers, where the bank above and
the rest of the tank below carry about the same capacitance. The varactor arrays' VTUNE and VMID
leave on the axis side to met3 collectors and meet across the axis on two short met4 straps,
each drawn as two met4 resistors (71/13) from a port label in its middle. TAIL runs from the
cascode rows, now at the top of the tail, up the axis to both M1/M2 rows as one met4 resistor.
`make layout` prints every segment's w and l and the two p-wells, and `make extract` prints the
resistances below from the extraction.

| figure (tt, 27 C, `scripts/wiring_resistance.py` on `make extract` of b1d5c71) | Ohm |
|---|---|
| OUTP or OUTN coil port to the farthest tank device (the M3/M4 drains) | 0.126 |
| coil port to the farthest bank unit | 0.105 |
| across the VTUNE strap, array to array | 0.198 |
| across the VMID strap, array to array | 0.069 |
| TAIL, mirror to the M1/M2 rows | 0.188 |

The script takes 0.0275 Ohm/sq for met5 and 0.046 Ohm/sq for met4. For comparison, the coil's
own series resistance is about 2.4 Ohm at 27 C. A segment costs what the coil costs, ohm for
ohm, weighted by the square of the share of tank capacitance behind it. The first segments from
the port carry the most (port to couplers 0.023 Ohm with about half the tank behind it, port to
the first bank unit 0.060 Ohm with about a third in the lowest band), and the drain end of the
bus carries little. Weighted this way the buses come to roughly 0.015 Ohm a side, under 1% of
the coil. The met2 tracks inside the varactor rows and the 2 um met3 collectors are not marked,
so the extraction still hides about 0.3 Ohm in the varactor path. TAIL carries only the
common-mode current, and M1 and M2 share every TAIL track inside their rows.

| drawn p-well (`make layout`) | area (um2) | perimeter (um) |
|---|---|---|
| TAIL (M1/M2) | 993.8 | 127.6 |
| PW (M3/M4) | 549.9 | 94.7 |

**The gate fingers are contacted at both ends.** M1/M2 have 10 um fingers and M3/M4 12.5 um, so
each two-finger unit now has a second poly bar under its diffusion, tied to the top bar by a
met1 riser in the gap beside the unit (the outer gap on each half, so the rows stay mirrored).
An estimate from the drawn poly (48.2 Ohm/sq, 145 Ohm a poly contact, one contact a bar, tt)
gives:

| pair | fingers | gate resistance, one end | both ends | gate capacitance (estimate) | gate pole, one end and both ends |
|---|---|---|---|---|---|
| M1, M2 | 20 of 10/0.15 | 68 Ohm | 21 Ohm | 0.3 pF | 7.8 GHz, 26 GHz |
| M3, M4 | 8 of 12.5/0.15 | 204 Ohm | 60 Ohm | 0.13 pF | 6.0 GHz, 20 GHz |

The capacitance is Cox·W·L from the model's toxe plus the overlap, with the drain's swing
counted once. The gate resistance of M1 and M2 loads the tank through Cc as ω²C²R: at 2.5 GHz
that is about 11% of the tank's loss with one contact and about 3% with two. M3 and M4 have
their gates at VG, so only the source swing drives their gate current, and the cost is a few
tenths of a percent. Note that the capacitance-only extraction does not see the gate
resistance at all, only the bottom bars' capacitance.

The core is now 208.9 um by 575.5 um (120,225 um2, `signoff run signoff/nesvo_core.toml --only
drc,lvs` on e75e082, DRC and LVS clean), half of the 241,736 um2 of the stacked floor plan. The
tail's hold MIMs sit over the driver and tail rows, which use no metal above met2, and the
drivers' hold MIMs sit beside the pairs. The rows below and the MIMs above do not meet except
through their pins, which the placement keeps at their own heights.

Figures from `signoff sim ... -j 2` on the merged extraction of b1d5c71 (`make extract`), with
the bias, buffer, inductors and divider on their schematics. "Before" is the stacked floor plan
with no wiring resistance ("Range recentring" above and the design review's D3).

| bench, corner | figure | before | RF floor plan |
|---|---|---|---|
| gm, ss_hot | ratio, lowest band, no mismatch (worse end, 1.2 V) | 1.808 | 1.757 |
| gm, ss_hot | startup_margin, mean less 3 sigma of 30 samples | 1.736 | 1.699 |
| gm, ff_hot_lv_high (crossings) | ratio, lowest band, no mismatch | 1.672 | 1.626 |
| tune, tt | f_min, f_max (GHz) | 2.789, 3.674 | 2.797, 3.705 |
| tune, ss_hot | f_min, f_max (GHz) | 2.624, 3.551 | 2.629, 3.587 |
| tune, ff_hot | f_min, f_max (GHz) | 2.882, 3.685 | 2.886, 3.705 |
| tune, fs_hot_lv_high (crossings) | f_max (GHz) | 3.491 | 3.524 |

With the drawn wiring of the stacked floor plan as metal resistors the ss_hot ratio would have
been 1.25 (design review D1 and D2). The RF floor plan costs about 3% of it instead, some of
which is the capacitance of the bottom gate bars below.

**Magic leaves each resistor body's capacitance on a floating node.** The extraction carries 27
metal resistors, and each body's wire capacitance sits on a node of its own (`net_X_Y_m5` or
`_m4`, named after the body's lower left corner) that signoff ties to ground through 1e15 Ohm
(`Rfloat`). ngspice accepts this and every bench runs, but the bodies hold 276 fF in all, about
135 fF on each bus, so the merged netlist leaves that capacitance out of the tank. The largest
parts couple the bus to the varactor and gate nets under it (6 to 8 fF each to VMID, VTUNE,
GVP/GVN and GP/GN per body) and to VSS (about 28 fF a side). We checked the effect with a scratch
copy of the merged netlist that puts half of each body's capacitance on each end of its resistor
(trial runs on e75e082): the top of the range at fs_hot_lv_high fell from 3.480 to 3.443 GHz,
under the 3.468 GHz that keeps 2%, tt fell from 3.662 to 3.620 GHz, and startup_margin at ss_hot
from 1.682 to 1.666. The fixed MIM therefore went from 4.2 to 3.0 um, sized for the tank with
the bodies in, and its balance plates shrank to 0.4 by 1.1 um (their via3 now fits inside
them). With it the same scratch check gives 3.486 GHz at the top at fs_hot_lv_high and 1.683
for startup_margin at ss_hot (trial runs on b1d5c71), so the figures of the table above will
fall by about that much once the finger merge spreads the bodies.

**A one-sided VMID feed broke the mirror.** The first strap took VMID from the left trunk only,
on a met4 line under the left bus, and the folded bodies then gave OUTP 6.2 fF to VMID that OUTN
did not have, a hundred times the differences that seed the tank at EN. VMID now comes in from
both trunks. In the same check, TAIL on the axis covered the first M1/M2 row's gate crossover
but not the second's, and GP and GN differed by 0.26 fF against TAIL and 0.24 fF against VSS
(the hold MIMs beside the pairs differed in size between the sides). TAIL now covers both rows'
crossovers and the hold MIMs beside the pairs come in mirrored pairs of one size at one height.
What remains is 0.07 fF between the bank nodes and VSS, as before, and XP against on0 (1.44 fF)
where XN meets on2, which are both held static by their MIMs.

**Small MIMs over the rows shorted the bias nets.** Stacked over the tail rows with their inner
edges aligned, the 7, 11 and 18 um MIMs put their met4 risers and the via stacks of their pins
over the rows' met2 tracks, which shorted VBN to VCB and VDD (LVS). The MIMs of a column now
share their outer edge, where every tab and riser lies outside the rows. Each MIM also moves up,
and its bottom plate's tab along its side, until its pins clear every pin on that side, same
net included, because two overlapping trunk vias broke via2.1a in KLayout's deck.

**The bottom gate bars cost 40 MHz.** Contacting M1 to M4 at both ends took the top of the range
at tt from 3.660 to 3.633 GHz while the fixed MIM shrank from 5.25 to 4.9 um, which alone is
worth about 13 MHz (tune bench, trial runs on b812933 and bd834ec). The risers run beside the
drain strips and the bars add poly and li next to the diffusion. The fixed MIM took it back.

**signoff compares metal resistors within 1%.** The kit's netgen setup lets res_generic_m4/m5
differ by a factor of 10, but signoff's LVS and its check that a netlist is an extraction of the
cell hold w and l to 1%. A schematic one segment ahead of the extraction made every later
`signoff sim` give no value. The layout script prints every segment's w and l, and the
schematic must carry them exactly.

## After the redraw

**The enable edge seeded the redrawn tank.** On the redrawn core with the tail at 93 units and
the resistor bodies folded in, the startup bench at ff_hot held 15.7 uV across the tank before
the kick, over the 10 uV at which a run is void (trial run on f2cd194, extracted). With every
mirrored pair of capacitors in a scratch copy of the netlist set to its mean the seed fell to
5.3 uV, so the last few hundredths of a fF between the halves did it again. Of those, SP and SN
carry the most: SN meets VSS through 0.029 fF more than SP, because the met3 hop of their
crossover in the single Colpitts row belongs to SN, and SN meets OUTP's drains through 0.017 fF
more than SP meets OUTN's. Evening out these two alone gave 7.9 uV. Rather than trim the
layout by hundredths of a fF we slowed the edge that rings the common mode: the enable
inverters' NMOS are now 0.5 um long, so en_b falls and the wide PMOS switch opens the cascode
gates more slowly. The seed is now 5.3 to 5.8 uV at tt and ff_hot and 0.6 to 2.1 uV at the slow
corners, and startup_time grew from 10.2 to 13.4 ns at its worst (ss_hot), against 20 ns
(startup bench at the four corners, trial runs on e64ce2f, extracted).

**The merge's fuller swing raised the hot well current.** Once the finger merge kept each
finger's body network the tank swung about 12% more, and well_current at ff_hot read 1.073 uA
against 1 uA (bias bench, trial run on the extraction of 1890c36). The follower divider's bottom
leg went from 25.5 to 24 um, which reads 0.879 uA with the running VBS at 0.207 V, against 0.937
and 0.210 V at 24.5 um and 0.825 and 0.205 V at 23.5 um (trial runs). The body-bias window at
ff_hot is now 7 mV above body_bias_min and 12% under the well current's limit.

**Ninety-six tail units met the aim of 1.7 and broke the well current.** With the core tail at
96 units (CORE_NF 192), the replica sink scaled with it and the old divider, the fifth corner
read 1.728 at mean less 3 sigma on the merged extraction, power 12.24 mW and the startup seed
stayed valid, but well_current at ff_hot read 1.242 uA (trial runs on e64ce2f with the tail
changed). The divider trim that brings that under 1 uA would take the running VBS to about
0.20 V, the bottom of body_bias_min, so we kept 93 units. The aim then ends at about 1.69 on the
merged extraction and 1.65 on Magic's own fingers (see the README for the CI run). The M1/M2 gate
resistance (21 Ohm estimated from the drawn poly, not simulated) is the largest term left that
the layout could give back, with shorter fingers or a metal strap along them.

**The fixed MIM is gone.** At the crossings of commit 273d517 the top of the range at
fs_hot_lv_high read 3.4583 GHz, under the 3.468 GHz that keeps 2% above 3.4 GHz, once the
finger merge and the bodies' capacitance reached the tank (tune bench, extracted). The 3 um
fixed MIM and its balance plates were all that was left of the range knob, so the tank now has
no fixed capacitor across it. The top at fs_hot_lv_high is 3.5111 GHz and the bottom at ff_hot
2.8701 GHz (tune, trial runs on a0f4367, extracted); the next knob is the varactor coupler.

**The coupling-inductor mode disappeared from the sweep.** With the wiring resistance in the
gm bench found no parallel resonance between the pairs at some slow-corner samples, because
the susceptance stays capacitive from 4.5 to 32.5 GHz, and the run failed. A port whose
susceptance never crosses zero has no mode to start in that band, so `mode_conductance` now
returns the least conductance of the sweep there, which bounds any mode from below, and the gm
post prints lc_mode_found_0p3 and _1p2 as 1 or 0. The lc_mode_conductance row reads that
figure.

**The merge against Magic's fingers on the redrawn core.** `make merge-check` on commit 68b415a
(extracted, the resistor bodies split in both netlists) gives, raw against merged:

| corner | figure | raw | merged | difference |
|---|---|---|---|---|
| ss_hot | band 000 at 0.3 V: frequency, amplitude | 3.5745 GHz, 1.2150 V | 3.5745 GHz, 1.2178 V | 0.00 %, +0.23 % |
| ss_hot | band 111 at 1.2 V: frequency, amplitude | 2.6276 GHz, 0.6226 V | 2.6275 GHz, 0.6241 V | -0.00 %, +0.24 % |
| ss_hot | gm ratio, coupling-inductor mode | 1.8891, 11.242 mS | 1.8891, 11.242 mS | 0 % |
| ff_hot | band 000 at 0.3 V: frequency, amplitude | 3.6570 GHz, 1.7527 V | 3.6566 GHz, 1.7628 V | -0.01 %, +0.58 % |
| ff_hot | band 111 at 1.2 V: frequency, amplitude | 2.8701 GHz, 1.2214 V | 2.8700 GHz, 1.2221 V | -0.00 %, +0.06 % |
| ff_hot | gm ratio, coupling-inductor mode | 2.9844, 11.860 mS | 2.9844, 11.860 mS | 0 % |

Every figure is inside the 1 % in frequency and 3 % in amplitude that keeps the rows of
`signoff/nesvo.toml` on the merge. At zero mismatch the two netlists agree, but the start-up
ratio at mean less 3 sigma of 30 samples does not: 1.830 merged against 1.796 raw at ss_hot in
the CI run of a0f4367, and 1.69 against 1.65 at ff_lv_hot in trial runs. The samples of the raw
netlist draw every finger on its own, and those of the merge one draw per instance scaled by
mult, so the two spreads differ by more than 30 samples explain. The core's configuration
therefore judges its start-up rows on the raw netlist.
