NESVO design review
===================

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below names the case that breaks the plan, how the plan or the design
answers it, and the test or run that covers it. Figures are from the schematic (no layout is
drawn yet) and come from the CI run (``bash .ci/run`` on a clean clone of commit f455aad)
unless another run is named. Rows R2, R6 to R8, N1 and N3 now name the CI run of commit
0b2cf2d (``bash .ci/run`` on a clean clone with an empty HOME), on the extracted core.

The second group (N1 to N3) came from a later reading of the plan and the specification, with
nothing simulated at the time.

The last group (D1 to D7, and G1 to G5 on the decisions taken for them) came from a review of
the drawn core that re-simulated it in scratch copies, and from a reading of those decisions.
Those rows name the CI run of commit a0f4367 (``bash .ci/run`` on a clean clone with an empty
HOME), on the redrawn core's extraction, unless another run is named. D4 and D6, with G3 and G4,
concern the band change, the band search and the supply-noise model, and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - Start-up margin at ss_hot and ss_cold: with the cross-coupled gates taken from XP/XN, the
       lower pair reaches the tank only through the small swing at XP, so the ratio is near 1.3.
     - serious
     - Cross-coupled gates driven from the opposite tank node through 2.9 pF Cc, so the
       Colpitts devices cascode the lower pair. M1/M2 are 200 um wide (gm1 27.8 mS at tt from
       ``make report``, oppoint bench).
     - ``gm`` bench, ``startup_margin`` row at ss_cold and ss_hot with 30 samples (2.12 at
       ss_hot, mean less 3 sigma, schematic). ``parts`` bench in ``make report`` gives the
       shares at tt: whole core 2.87, cross-coupled path alone 2.84, Colpitts path alone 0.02.
   * - R2
     - Start-up time at the slow corners: with EN cutting every branch, the tail gate and the
       VGX gates settle for several ns, so the 1 fC kick decays before there is gain.
     - serious
     - Bias stays on while EN is low. EN switches only the cascode gates, through a
       PMOS-heavy transmission gate from a MIM-held node, with charge returned from the EN
       edge (widened after the first cut read 40 % low at ss_cold).
     - ``startup`` bench prints tail current, VG, VGX and PW at the kick against their
       settled operating point. On the first cut the tail was within 2.7 % and VG, VGX and PW
       within 2.1 % at every corner, with ``startup_time`` 8.7 ns worst (ss_hot, schematic).
       The enable inverters were later made minimum size so that the enable edge stops seeding
       the drawn tank (see C5), and the tail now comes on 0.5 to 2 ns after EN, so at the kick
       it is well short of its final current by design. VG, VGX and PW stay within
       1.5 % (VGX 1.49 % at ss_hot, PW 1.03 % and VG 0.87 % at ff_hot) at the kick, and
       ``startup_time`` is 10.73 ns worst (ss_cold), the tail 89 to 100 % short at tt and the
       slow corners and 4.5 % at ff_hot (CI run, extracted core).
   * - R3
     - Range at ss: the plan left too little capacitance for the off switches and the varactor
       minimum, so the top band reached only 3.35 GHz with the capacitors high.
     - serious
     - Separate budget lines. The design ended with more fixed capacitance (1.77 pF a side,
       small signal) and a larger varactor than the plan's lines, and covers the range with
       margin at every corner (see ``doc/design_notes.md``).
     - ``tune`` bench at every corner: 2.59 to 3.44 GHz at ss_hot, 2.87 to 3.73 GHz at ff_hot,
       no gap. ``caps`` bench in ``make report`` lists the capacitance a side by budget line
       at tt.
   * - R4
     - Extracted core: an n-well inside the deep n-well is the deep n-well's node, so the
       varactor wells would short VTUNE to VDD, and one p-well would forward-bias the tail
       sources.
     - serious
     - Deep n-well under the pairs only, with two isolated p-wells (PW, TAIL); varactor wells
       4.5 um away; tail and switches in the substrate. The schematic keeps PW, TAIL, VTUNE,
       VDD and VSS apart.
     - LVS of the drawn core with those five nets separate (``signoff/nesvo_core.toml``, 108
       devices and 22 ports matched in the CI run of commit 8b38e30), and ``tune`` on the
       extracted core at every corner.
   * - R5
     - Tune and model benches read a period from a core that may not oscillate, or whose
       amplitude still grows.
     - serious
     - Each frequency is read over the last 2.5 ns, and the run is void when the amplitude is
       under 0.2 V or moves by more than 2 %. Runs start from a 0.5 pC kick, not from an
       ``.ic`` on the tank (see the design notes).
     - ``tests/test_measure.py`` (damped and growing rings void) and
       ``tests/test_posts.py::test_tune_voids_a_band_that_does_not_oscillate``. ``tune`` at
       every corner.
   * - R6
     - Search: a target within one count of a band midpoint is decided by counter phase.
     - serious
     - Last comparison between the result and its lower neighbour over a window eight times as
       long (0.78 MHz a count); a miss is counted only beyond one count of the comparison that
       chose the band. The first RTL summed eight separate windows, whose quantisation added
       up, and chose the farther band by 2.6 counts at ff_hot once the range was recentred (CI
       run of commit c6cab0a). Each band is now counted over one continuous window.
     - Model bench, ``search`` row at every corner (0 misses at tt, ss_cold, ss_hot and ff_hot,
       17 targets each), and the logic bench cases
       at band midpoints (``tests/cases/logic_midpoints.txt``) in ``logic_bench``
       (0 failures in 34 cases and 229 checks).
   * - R7
     - Band search with a stopped VCO/64 clock: the reference side waits forever or reads a
       stale count, and the code wraps at its ends.
     - serious
     - Result cleared when the window opens and returned with a valid toggle, 300-cycle
       time-out with a fault output, asynchronous reset of the VCO/64 domain, ends held.
     - Logic bench cases (``logic_stopped``, ``logic_dead``, ``logic_ends`` in
       ``tests/cases``) in ``logic_bench`` and the Icarus reset test ``logic_reset``
       (0 unknown outputs; 0 logic bench failures). The planted fault ``window_255`` is caught
       by ``logic_bench``.
   * - R8
     - Model bench CPU time: forty transients long enough for start-up take 1000 ns a corner.
     - serious
     - One run a band with VTUNE stepped, plus one kicked start-up.
     - The model bench runs one transient a band with VTUNE stepped through seven levels,
       12 ns a step, and one kicked start-up: 702 ns of simulated time a corner, about twice
       the plan's 360 ns, because each step must outlast the VTUNE settling. The model bench
       took 249 to 267 s a corner in the CI run of commit 0b2cf2d, and the whole CI 928 s.
   * - R9
     - Amplitude: (2/pi)·I·R gives about 0.65 V, not 1.0 V, which leaves the stretch phase
       noise about 1 dB.
     - minor
     - Amplitude budgeted as (2/pi)·I·R. The built tank's parallel resistance is about
       340 Ohm differential at 3.3 GHz rather than 253 Ohm, so the core swings about 1.1 V
       peak differential at tt (``pn`` and ``top`` benches).
     - ``pn`` bench at every corner: Leeson estimate -118.5 dBc/Hz worst (ss_hot), -119.3 at tt.
   * - R10
     - Headroom: with the cross-coupled drains at 0.65 V and TAIL rising with the higher gate,
       M1 leaves saturation at 0.1 V of swing.
     - minor
     - VG at 0.96 VDD, M1/M2 wells at TAIL, VGX raised from 0.67 to 0.72 VDD so that TAIL
       keeps 0.26 V at ss_cold.
     - ``oppoint`` bench in ``make report`` at every corner (schematic).
   * - R11
     - Well current: the limit holds only while each Colpitts source junction stays under
       about 17 um2 and VBS at 100 C under about 0.2 V.
     - minor
     - M3/M4 have their drains outside, 14.5 um2 of source each. VBS at 100 C is 0.197 V at
       ss_hot and reverse at ff_hot.
     - ``bias`` bench at 100 C at every corner: 0.0009 uA worst on the first cut. On the
       extracted core of commit 8b38e30 the sources carry twice the schematic's perimeter and
       the well current is 0.548 uA at ff_hot. The divider fault is caught by ``well_current``
       there (see C7).
   * - N1
     - Band search picks the band nearest the target at 0.75 V, but a nonlinear varactor may
       leave that band unable to reach the target at either tuning end, with every row passing.
     - serious
     - For the model bench: any target outside the chosen band's 0.3 to 1.2 V range fails, at
       every corner. Our varactor runs in inversion, with the n-well at VTUNE, so its change
       is split about 0.75 V differently from the case; the split is measured when the model
       bench steps VTUNE.
     - The model bench counts any target from 3.0 to 3.4 GHz outside the chosen band's 0.3 to
       1.2 V range as a miss in ``model.search_misses`` (``search`` row, 0 misses at tt,
       ss_cold, ss_hot and ff_hot, 17 targets each), and
       ``tests/test_model_bench.py`` holds a case where only that rule fails. The split about
       0.75 V on transistors is the ``tuning_split`` row (see C3).
   * - N2
     - Start-up ratio on the extracted core: an admittance at the core's terminals cannot tell
       loss from gain, and dividing by the inductors' loss alone reads 1.52 where the truth is
       1.34.
     - serious
     - Already handled: the ``gm`` bench takes the loss as the port conductance with the tail
       off (EN low), inductors included, and the negative conductance as that loss less the
       net conductance with the tail on, both at the tail-on resonance.
     - ``tests/test_admittance.py::test_start_ratio_counts_all_of_the_tank_loss`` (the case's
       own numbers give 1.34); ``gm`` bench at ss_cold and ss_hot.
   * - N3
     - A search restarted after a time-out adds to the old count, because the stopped VCO/64
       domain never saw the window close, and ends about 300 MHz low with no fault.
     - serious
     - The VCO/64 counter, window synchroniser and valid toggle are reset asynchronously after
       each time-out and at each search start, with synchronised release.
     - Stop-and-restart sequence in the logic bench (``tests/cases/logic_restart.txt``,
       ``logic_bench``, 0 failures in 34 cases and 229 checks). The bench alone does not prove
       the reset: a trial copy with
       the VCO/64 reset removed still passed it. The reset rests on the RTL's structure (the
       VCO/64 domain is held in reset whenever no search runs), which no bench case
       tells apart from its absence.

Review of the first cut
-----------------------

The landed first cut was read netlist by netlist and re-simulated in scratch copies, including
the crossings of the specification's ranges, a device-voltage bench and the tuning curve at six
points. Its findings C1 to C9 went into the design before the core was drawn, and a later
reading of those fixes (F1 to F4) corrected some of them. The figures below are from the CI run
(``bash .ci/run`` on a clean clone of commit 0b2cf2d, empty HOME), on the extracted core with
every other block on its schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - C1
     - Start-up margin with a real coil: a fixed 2 Ohm ignores met5's temperature coefficient and
       res corner, and at ss_hot with the res corner high the ratio falls from 2.18 to about 1.58.
     - serious
     - The coil's series resistance is the kit's ``res_generic_m5`` (10 um wide, 724.55 um long
       per nH, Q = 10 at 3.2 GHz at 27 C and typical metal). The tank inductance rose from 1 to
       1.18 nH, the bank switches widened from 32 to 60 um and the fixed MIM shrank.
     - ``gm`` bench, ``startup_margin`` and the core's ``core_startup_margin`` at ss_cold and
       ss_hot with 30 samples: 1.736 at ss_hot, mean less 3 sigma (the design's own aim of 1.8
       is not reached on the extracted core). The bench prints the coil resistance of each run
       (``coil_ohm``). ``parts`` in ``make report`` (schematic).
   * - C2
     - Oxide stress in the bank: an off switch at VDD carries the tank swing, 2.50 V gate to
       drain at ff_hot.
     - serious
     - One driver per bit. Off switch nodes sit at VMID (about 1.0 to 1.1 V) and an on switch's
       channel at VLO (about 0.08 V), from ``nesvo_tankbias``. The driver's gate and bias nodes
       carry MIMs to VSS against the tank's even harmonic.
     - ``stress`` bench, project row ``device_voltage`` (at most 2.0 V) at every corner:
       1.957 V worst (ff_hot).
   * - C3
     - The tuning gain reverses below 0.4 V (the varactor accumulates on the swing), and bands
       change too little below 0.75 V.
     - serious
     - Varactor diffusions at VTUNE, n-well at VMID above the gate's peak, gate at VLO, L of
       0.15 um so the change centres near 0.75 V, W 680 um for a span well over 1.6 steps.
     - ``tune`` at six tuning points in every band, project rows ``tuning_sign`` (0 sign
       changes) and ``tuning_split`` (at least 1): 1.421 worst (ss_cold).
   * - C4
     - Range after extraction: wiring on the tank nets lowers the top band below 3.4 GHz.
     - serious
     - A floor-plan estimate of 60 fF a side until the layout existed. The drawn floor plan keeps
       OUTP and OUTN on short met4 buses (116 fF of wiring each), and the fixed MIM was
       then cut from 9.5 to 6.5 um, and later to 5.25 um, to recentre on the extraction.
     - ``tune`` on the extracted core: 3.5514 GHz (ss_hot) at the top and 2.8823 GHz (ff_hot) at the
       bottom, at least 2 % inside the range at every corner. At the fs_hot crossing the top is
       3.4907 GHz, 2.7 % above 3.4 GHz (``make crossings`` on commit c6cab0a,
       ``doc/crossings.md``).
   * - C5
     - Start-up without its stimulus: the tank already holds 6 to 19 uV before the kick, and
       t90 passes with the kick removed.
     - serious
     - The startup run is void above 10 uV across the tank between enable and the kick, or when
       the two kick polarities differ by more than 0.5 ns; the worse polarity is printed.
     - ``tests/test_posts_bias.py`` (a seeded start voids). On the first extracted floor plan
       every corner was void (83 uV to 5 mV before the kick), and with the core drawn as mirror
       images still at tt (25 uV) and ff_hot (33 uV). The enable inverters are now minimum size,
       so the tail comes on over 0.5 to 2 ns and no longer rings the tank's common mode into a
       seed. ``startup`` at every corner: at most 8.8 uV before the kick (ff_hot), the
       polarities within 0.012 ns, t90 7.09 ns (tt) to 10.73 ns (ss_cold). The run is valid at
       all six crossings
       (``doc/crossings.md``).
   * - C6
     - The core could not be drawn as netlisted: M3/M4 at ten fingers have no centroid, ideal
       junction capacitors sat in the drawn cell, and the well current probed devices inside it.
     - serious
     - M3/M4 at eight fingers (ABBA BAAB). Well-junction estimates moved to the top level. The
       well current is read from the strap resistor in ``nesvo_bias``. Report benches that probe
       the core run with ``--schematic``.
     - ``signoff/nesvo_core.toml``: DRC clean, LVS match, extraction. ``bias`` bench on the
       extracted core.
   * - C7
     - Body bias not forward at ff_hot (-0.23 V at DC), and the divider fault is not caught.
     - serious
     - The follower's reference is a replica of M3 at its current density, fed from the
       always-on bias. VGX rose to 0.75 VDD to give the tail cascode its headroom. The follower
       and its level-shift copy are fed from one PMOS mirror, so their VSGs track over supply
       and res corner (with a resistor pull-up the ff_hot_lv_high crossing read 0.186 V).
     - ``bias`` bench, project rows ``body_bias_min`` and ``body_bias_max``: 0.220 to
       0.249 V, and 0.224 to 0.250 V at the six crossings (``doc/crossings.md``). The window is
       0.2 to 0.45 V rather than 0.25 V at the bottom, because the
       extracted Colpitts sources have twice the schematic's perimeter and ``well_current``
       (0.691 uA at ff_hot) bounds VBS at 100 C. Faults ``fbb_divider_halved`` (caught by
       ``well_current``) and ``follower_gate_on_ref`` (caught by ``body_bias_max``).
   * - C8
     - ``bias_stability`` could not fail: a 20 mV supply step into a matched divider.
     - minor
     - A 10 uA load step at PW through the follower; the supply step stays as a second figure.
     - ``bias`` bench: 2.30 % worst (ss_hot), supply step printed as
       ``supply_overshoot_pct``.
   * - C9
     - The coupling-inductor mode's conductance and the divided clock gated nothing.
     - minor
     - Project rows on both.
     - ``lc_mode_conductance`` (at least 0 mS, 11.83 mS worst) and ``divided_phase``
       (at most 10 degrees, 0.035 degrees worst) at every corner.
   * - F1
     - With the n-well at VTUNE, keeping the gate's peak under the well needs a gate bias below
       VSS, and a smaller gate swing leaves the bands apart.
     - serious
     - n-well at VMID, a fixed potential from a long-channel PMOS reference, diffusions at
       VTUNE, gate at VLO.
     - ``tune`` rows as in C3; ``tankbias`` bench, project row ``varactor_junction`` (the
       diffusions at VTUNE = 1.2 V stay at most 0.3 V forward of the well): 0.233 V worst.
   * - F2
     - A follower referred to the Colpitts source floats up while EN is low and leaves PW
       0.15 to 0.45 V high at the kick.
     - serious
     - Replica reference on the always-on bias.
     - ``startup`` bench cycles EN (high, low for 60 ns, high) and prints PW at the kick against
       its settled value: within 1.03 % at every corner (ff_hot). The tail is well short of its
       current at the kick after the
       soft enable (see R2), and EN must stay low for at least 60 ns before it rises again.
   * - F3
     - An on switch's channel dips below VSS, and static inverters see the full supply.
     - serious
     - On channels held at VLO, the row's bound is 2.0 V.
     - ``device_voltage`` as in C2.
   * - F4
     - A span of 1.21 steps leaves only about 37 % of a step on the short side at the slow
       corners once the middle drifts with temperature.
     - serious
     - Varactor W 680 um, span well over 1.6 steps in every band.
     - ``tuning_split`` as in C3.
   * - D1
     - Tank wiring resistance was never simulated: OUTP and OUTN ran on 2 um met4 buses 322 um
       long (7.6 Ohm end to end at tt), and with the kit's met4 resistor at the drawn lengths the
       ss_hot ratio fell from 1.81 to 1.53.
     - serious
     - An RF floor plan at half the area (120,225 um2): the tank nets on 26 um met5 buses with
       the coil ports near the tank's electrical centre, and every wire that carries tank
       current drawn under the kit's metal resistor markers, one segment between taps, in the
       layout and the schematic alike. The capacitance-only extraction carries their resistance
       and temperature coefficient at every corner.
     - Every row of ``signoff/nesvo.toml`` on the extraction with the resistors, among them
       ``startup_margin`` 1.830 at ss_hot and ``range_high`` 3.5747 GHz at ss_hot. Project row
       ``tank_bus_resistance`` (at most 0.15 Ohm, wiring bench): 0.126 Ohm from each coil port
       to the farthest tank device. LVS of the core, and the planted fault
       ``bus_marker_missing`` (a bus segment without its marker), caught by LVS.
   * - D2
     - The two varactor arrays' VTUNE and VMID met only around the bottom of the core, 66 Ohm
       at tt in the path of the differential varactor current.
     - serious
     - The arrays sit either side of the axis and are joined by short met4 straps drawn as
       metal resistors, with the VTUNE and VMID ports taken from the straps' middle.
     - Project row ``varactor_strap_resistance`` (at most 1 Ohm, wiring bench): 0.198 Ohm
       across the VTUNE strap and 0.069 Ohm across VMID; the rows of D1.
   * - D3
     - The worst start-up condition, ff at 1.5 V and 100 C with res and cap high, was outside
       CI (1.597 at mean less 3 sigma without wiring).
     - serious
     - A fifth corner, ff_lv_hot, in ``signoff/nesvo_core.toml`` with a row of the project at
       1.5. Nine units of the buffer tail moved to the core tail (93 units against 84, the
       buffer at 30 against 40), with the replica and the follower divider following.
     - ``core_startup_margin_fifth``: 1.672 at ff_lv_hot, and ``core_startup_margin`` 1.796 at
       ss_hot, at mean less 3 sigma of 30 samples on Magic's own fingers. The design's aim of
       1.7 is met at the locked corners and not at ff_lv_hot; the attempts are in
       ``doc/design_notes.md`` ("Start-up at the fifth corner", "After the redraw").
   * - D5
     - The merged netlist was not Magic's: one instance with nf = N kept one 50 Ohm body network
       where N fingers have N, so it swung 12 to 15 % less.
     - moderate
     - Merged fingers become one instance of the finger's width with m = mult = N and
       junctions divided by N. ``signoff/nesvo_core.toml`` judges its rows on the unmerged
       netlist, so the two configurations cross-check the merge.
     - ``make merge-check`` at ss_hot and ff_hot (recorded in ``doc/design_notes.md``, "After
       the redraw"), and ``startup_margin`` on the merge (1.830) against
       ``core_startup_margin`` on Magic's fingers (1.796) at ss_hot.
   * - D7
     - The p-well to deep n-well junctions were ideal capacitors, so their voltage dependence
       and their leakage at 100 C were missing from ``well_current``.
     - minor
     - The kit's diode_pw2dn_noresistor card at the top level, sized from the drawn wells that
       the layout script prints (PW 549.9 um2 and 94.7 um, TAIL 993.8 um2 and 127.6 um).
     - ``bias`` bench, ``well_current`` at 100 C: 0.929 uA worst (ff_hot).
   * - G1
     - A wiring budget of 10 % of the coil's resistance alone does not reach 1.7, and the
       varactor strap, TAIL and gate resistance were in no budget.
     - serious
     - One loss budget over the coil, the switches, the buses, the strap, TAIL and the gates at
       ff_lv_hot (``doc/design_notes.md``, "Loss budget"), current given back to the tail from
       the buffer's swing margin, and the gates contacted at both ends.
     - ``core_startup_margin_fifth`` as in D3; ``buffer_swing`` 486.9 mV worst (ff_hot at
       1.5 V) and ``power`` 11.955 mW at tt.
   * - G2
     - A merge by m alone shares one mismatch draw (about 4.5 times too wide for M1), and by
       mult alone gives a device N times too small.
     - serious
     - m = mult = N with per-finger width, as in D5.
     - ``tests/test_merge_mismatch.py``: 8 fingers of 10 um in ngspice with the kit, 30 fixed
       seeds, against 8 separate instances for current and sigma, and against the merges by m
       alone and by mult alone, which it tells apart.
   * - G5
     - The kit's pw2dn diode card carries rs 900 and corrupts the solution.
     - serious
     - The diode_pw2dn_noresistor card, with the corner factors it reads defined from the
       combined library's own p-well to deep n-well parameters (``spice/nesvo_well_diode.spice``).
     - Every bench of ``signoff/nesvo.toml`` runs with it at every corner; ``well_current`` as in
       D7.
