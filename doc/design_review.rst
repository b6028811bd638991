===========================================
Sample buffer: design review record
===========================================

1 Scope
=======

Two reviews of the plan precede the design. The first gave findings R1 to R10
and the second the cases C1 to C3, both worked from the plan and the
specification without simulation. Each finding below has a failing case, a
severity, the fix or the reason for none, and the run that covers it.
Figures in sections 2 and 3 come from the schematic (no block was drawn
then) in the CI run of commit 47e2b4c (``.ci/run`` on a clean clone, which
runs ``signoff run signoff/sample_buffer.toml`` at all five corners); the
per-corner figures are read from that run's bench reports under
build/signoff/sample_buffer/spec. Figures in section 5 come from the CI run
of commit 93ed189, in which input_stage and summing_stage are simulated from
their extracted layouts and the other blocks from their schematics.

2 Findings on the plan
======================

The following table lists the findings of the first review (R1 to R10).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Two shift chains for four auxiliary gates leave one gate unshifted, so
       near 0.5 V the auxiliary P pair is fully steered and gm halves up to the
       switch-over.
     - serious
     - Four chains, one a gate, each side's shift current formed once and
       mirrored to its two chains.
     - readout bench at tt over twelve levels from 0.2 V to 3.1 V: 0.89 mV;
       gm bench at tt: lowest gm 0.662 mS against 0.710 mS at mid-rail,
       no dip flagged at any corner.
   * - R2
     - Follower body effect is not cancelled, so the auxiliary N pair turns
       on about 0.3 V late.
     - serious
     - PMOS followers and their copies in own n-wells on the source; NMOS
       followers and their copy isolated (isolbox) with the p-well on the
       source; followers in weak inversion (15 uA).
     - gm bench: follower V_GS minus its copy at the switch-over, P side
       -1.0 mV and N side 0.0 mV at tt, within 1.8 mV at every corner.
   * - R3
     - Shift resistor and auxiliary gate form a pole near the unity-gain
       frequency in half the gm near each rail.
     - serious
     - Bypass cap_cmim from the input pin to each auxiliary gate (0.8 pF P
       side, 0.6 pF N side), rppd body tied to vss in the schematic. See
       section 4 for why the bypass spans the follower too.
     - gm bench: auxiliary gate response at 100 MHz -0.87 dB (P) and
       -1.68 dB (N) at tt, no worse than -1.84 dB (N, ff_cold) at any
       corner; step bench settles in 98.3 ns at worst (ss_hot, falling).
   * - R4
     - Replica diodes at a fixed overdrive move with the replica current, so
       the switch-overs miss by about 95 mV each way over the corners.
     - serious
     - Replaced by fixed-current copies of each pair and its tail (section 4),
       so no replica device follows the replica current; copies sized for
       their lower V_DS, and shift currents copied from the shunts at the
       chain devices' drain voltages (doc/notes/07).
     - gm bench at every corner: switch-over gaps from -15.5 to 18.0 mV
       (low) and -13.1 to 9.4 mV (high); 2.0 mV and -2.4 mV at tt.
   * - R5
     - The summing stack has no headroom under the output gates at ff_hot.
     - serious
     - Top sources at V_ov 0.27 V and 392 um2, cascodes near 0.16 V.
     - headroom bench: lowest V_DS - V_DSsat of any summing device at 0.2 V
       and VDD - 0.2 V is 22.6 mV at tt and 16.4 mV at ss_cold (XM10);
       lowest DC gain 91.4 dB at tt.
   * - R6
     - Offset split understated, length mismatch not counted.
     - minor
     - Pairs at L of 1 um or more (main N 1.5 um), summing sources 392 um2 and
       bottom mirror 81 um2.
     - offset bench, 40 fixed-seed samples at tt: sigma 1.68 mV. With
       mismatch in the summing stage alone: 1.36 mV (section 5).
   * - R7
     - Second pole and phase margin lines disagree at the rails.
     - minor
     - Phase margin judged at every common-mode point.
     - loop bench: lowest phase margin 65.6 deg at ff_cold, 71.3 deg at tt.
   * - R8
     - A 60 mV switch-over tolerance does not fit the ripple budget.
     - minor
     - Tolerance 30 mV, held as two rows of the configuration.
     - Met at every corner: within 18.0 mV (gm bench, rows switch_low_gap
       and switch_high_gap). Three attempts in doc/notes/07.
   * - R9
     - Shift-chain mismatch is an offset near the rails that the mid-rail row
       never sees.
     - minor
     - Each chain device a copy of one replica shunt, common to both chains
       of a side.
     - Offset sigma 5.16 mV at 0.3 V and 5.39 mV at VDD - 0.3 V (section
       5), about three times the mid-rail figure.
   * - R10
     - Power-down incomplete: gate_p pulled up only through an NMOS, replica
       branch not switched.
     - minor
     - en on output_stage with a PMOS pull-up, pull-downs and series switches
       in every bias, replica and level-shift branch.
     - startup bench: 0.016 to 0.031 uA with en low at every corner; the
       output floats and holds 1.4 to 1.7 V on the load.

3 Findings of the second review
===============================

The second review worked three cases through the plan without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - C1
     - Weak-inversion replica diodes hold neither the pair overdrive nor the
       tail's V_DSsat, so at ss_cold they drop 0.2 to 0.4 V too much, and a
       resistor rescaled for tt leaves the shift about 0.1 V wrong with
       opposite signs at ss_cold and ff_hot.
     - serious
     - Held for the plan. The replica branch is built from copies of each
       pair on a copy of its tail, at a fixed current, so it holds both terms
       at every corner (section 4).
     - gm bench: from tt (2.0 mV low, -2.4 mV high) the gaps move to
       2.7 and 0.4 mV at ss_cold and to 1.8 and -8.4 mV at ff_hot; the
       largest are 18.0 mV (low, ff_cold) and -15.5 mV (low, ss_hot), from
       temperature, which the copies' width factors (set at 27 C) do not
       follow (doc/notes/07).
   * - C2
     - The fallback for the N-side followers (a grounded-body copy held at the
       switch-over level) needs a negative shift current at ss_cold.
     - serious
     - Held for the plan. There is no fallback: the N followers and their
       copy are isolated NMOS. Taking one isolated follower through DRC, LVS
       and extracted simulation waits for the layout and is listed in
       signoff/pending.
     - gm bench: N follower against its copy within 1.8 mV at every corner.
   * - C3
     - A readout walk in small steps never applies a full-range step, so a
       buffer that slews slowly passes.
     - serious
     - Held for the plan. The twelve levels are fixed (0.2, VDD - 0.2, 0.2,
       1.4, VDD - 0.7, 0.9, VDD - 0.2, 0.5, VDD - 1.3, VDD - 0.2, 0.2,
       VDD / 2) and the error is judged by magnitude after each edge.
     - readout bench: this case found the slow recovery of clipped shift
       chains (doc/notes/05 and 10), 94 mV before the first fix; now 0.89 mV
       at tt and at most 1.35 mV (ff_cold) at every corner.

4 Changes to the plan
=====================

The design departs from the plan in the points below. They answer the
findings above and have had no separate review yet.

* **Replica branch.** Each side has one branch across the supply: a
  diode-connected stack of pair and tail copies at the top, the rppd replica
  resistor, and a diode-connected stack at the bottom. The stacks run at a
  fixed current, and flipped followers hold their outer ends while the
  resistor carries the replica current. The copy of the follower sits in the
  branch instead of being subtracted as a separate junction current, which is
  equivalent and saves a mirror. Each copy stack runs on one whole nbias or
  pbias finger, and each diode copy is made wider than its real device's
  density by the factor that makes up for its lower V_DS (doc/notes/07).
* **Shift currents.** The plan forms each side's shift current once and
  mirrors it. Here each chain device copies the replica shunt whose drain
  sits where its own drain sits at the switch-over: the follower sinks and
  sources copy the shunts at pbot and ntop (lines nshift, pshift), the lift
  sources of the P-side gates copy the top shunt at ptop (line plift) and the
  drop sinks of the N-side gates the bottom shunt at nbot (line ndrop). A
  local mirror, whose input sat about 1 V off in V_DS, made the P-side shift
  grow 7 % faster than VDD (doc/notes/07).
* **Switch-over point.** The main pairs are copied where they carry half
  their tail current and the auxiliary pairs where they carry 15 %, because
  the summed gm is flattest there (doc/notes/06). The gm bench measures the
  gaps with the same shares.
* **Bypass.** The bypass capacitor first ran from the input pin to the
  auxiliary gate, spanning follower and resistor, so the follower's own pole
  stayed out of the signal path (doc/notes/04). After finding E1 it runs
  from the follower source, with the followers at 30 uA to keep their pole
  far out, so the input pin carries no bypass current (doc/notes/22). A
  clipped chain keeps only part of its shift there (finding F7).
* **Ports.** nsum is dropped from bias_network and summing_stage, because the
  bottom sources of the summing stage form a mirror driven from side a.
  plift and ndrop are added to bias_network and input_stage for the shift
  currents above.
* **Currents.** Supply current is about 1.12 mA at tt against the plan's
  0.9 mA: top summing sources at 131 uA (doc/notes/08 and 11), followers at
  30 uA, and shift currents near 80 uA at tt through 16 kohm resistors, which
  set the settling of a full swing (doc/notes/05, 10 and 22). Each replica
  branch runs at half the shift current through two shift strips in series.
* **Auxiliary N pair.** 50 um wide, so its gm exceeds the main P pair's and
  offsets the bandwidth droop of the summing stage near VDD (doc/notes/11).

5 Review of the built design
============================

The findings D1 to D6 come from a reading of the built design's netlists and
benches, with three simulations, which showed no serious fault. They are
listed in the following table; figures are from the CI run named in section 1 unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - D1
     - The loop bench drove inn from an ideal source, so out never carried
       the inn pin's load (main pair gates, followers, bypass capacitors).
       Phase margin read 4.4 to 5.0 deg high and bandwidth 4 to 10 % high.
     - minor
     - The loop bench injects a voltage and a current at the break between
       out and inn and combines them (measure/injection.py, with a
       known-answer test of a loaded loop). The figure names are kept
       (doc/notes/14-loop-gain-double-injection.md).
     - loop bench: lowest phase margin 60.0 deg (ff_cold) and lowest
       bandwidth 36.2 MHz (ss_hot), against 65.6 deg and 38.0 MHz with the
       old bench in the run of 47e2b4c.
   * - D2
     - The own n-wells carried no well-to-substrate capacitance, and the
       gate_pa and gate_pb wire estimates were low.
     - minor
     - The estimated wire loads are gone from both drawn blocks, whose
       extracted netlists carry their wiring. Magic's extraction gives no
       n-well capacitance (signoff/pending, row well_capacitance), so it was
       estimated from the drawn wells with the area and sidewall figures of
       the kit's deep n-well to substrate diode (0.07 fF/um2, 0.47 fF/um):
       48 fF on each P follower source, 68 fF on tail_ap, 93 fF on tail_mp
       and 24 fF on float_hi.
     - step bench at ss_hot on the extracted blocks, a scratch copy with
       those capacitors added: 69.0 ns rising and 73.6 ns falling against
       69.3 ns and 75.1 ns without them.
   * - D3
     - The start-up bench re-enabled with the output already near the input.
     - minor
     - Two more enable edges: input at 0.2 V with the load held at
       VDD - 0.2 V while disabled, and the reverse. The measurement takes
       the slowest edge (tests with either edge the slowest).
     - startup bench: the edges from a held output take 0.68 to 0.85 us
       (slowest at ss_hot) against 0.36 to 0.43 us for the mid-rail edge;
       limit 2 us.
   * - D4
     - The crossings of process, supply, temperature and passives were
       neither run nor listed.
     - minor
     - ``make crossings`` runs gm, headroom, startup and loop once at six
       crossing corners (crossings/crossings.toml, outside signoff/) and
       writes doc/crossings.md.
     - ``make crossings`` at commit 93ed189: every row held except the
       flatness at ff, -20 C, 3.6 V with wcs passives, 34.2 % against 30 %.
       With the nulling resistors at 2.0 kohm (doc/notes/16-phase-margin.md)
       ``make crossings`` at commit d54ce61 (doc/crossings.md) holds every
       row at every crossing corner, flatness at most 24.9 %.
   * - D5
     - The stability of the four replica loops and the class-AB loop was not
       shown.
     - minor
     - The internal_loops bench cuts each loop in a copy of the netlist and
       measures it by double injection at 0.2 V, mid-rail and VDD - 0.2 V;
       project row internal_loops, at least 45 deg
       (doc/notes/14-internal-loop-margins.md).
     - internal_loops bench: lowest 49.6 deg (pbot loop, ff_cold), at most
       52.7 deg lowest at the other corners; the class-AB loop cut at XM3's
       source never reaches 0 dB.
   * - D6
     - The compensation resistors had their body on cp and cn, which cannot
       be drawn on the substrate.
     - minor
     - compensation has a vss port and both rppd bodies sit on it.
     - Every bench runs with the new port; the loop figures of D1 include it.

The margins aimed for in this stage (settling within 85 ns each way, flatness
within 25 % and phase margin from the corrected bench of at least 60 deg, on
the schematic at every corner and at both supplies of the slow and fast
corners) were worked as recorded in doc/notes/15-falling-step-tail.md and
doc/notes/16-phase-margin.md. In the CI run of commit 93ed189 (extracted
blocks, 2.2 kohm nulling resistors) the settling was at most 69.3 ns rising
and 75.1 ns falling (ss_hot), the flatness at most 25.9 % (ff_hot at 3.6 V)
and the phase margin 60.0 deg at ff_cold and 3.6 V. After the nulling
resistors went to 2.0 kohm, the CI run of commit 94f700b reads settling of at
most 69.0 ns rising and 75.0 ns falling (ss_hot; the step bench runs at the
supply of each corner only), flatness at most 24.5 % (ff_hot at 3.6 V), and
phase margin 59.2 deg at ff_cold and 3.6 V and 57.7 deg at ff_cold and 3.0 V.
So the settling aim is met at the supplies run, the flatness aim is met and
the phase margin aim is missed by 0.8 deg and 2.3 deg at ff_cold; the locked
limit of 55 deg holds everywhere.

Two records of the first review's minor findings were made once, with 40
fixed-seed samples on the schematic at tt (``make records``, at commit
02adc47):

* R9: offset sigma at 0.3 V is 5.16 mV and at VDD - 0.3 V 5.39 mV, against
  1.68 mV at mid-rail. The run does not separate the contributions; near
  each rail the auxiliary pair and its two shift chains take the place of a
  main pair, so their mismatch is what differs from mid-rail. The specification holds the
  offset at mid-rail only (row offset_sigma), so no row is missed, but a
  pixel level near a rail carries about three times the mid-rail offset.
* R6: with mismatch in the summing stage alone, the offset sigma at mid-rail
  is 1.36 mV of the 1.68 mV of the whole buffer, so the summing stage sets
  most of the mid-rail offset.

6 Review of the drawn core
==========================

The findings E1 to E9 come from a reading of the drawn blocks, their
extracted netlists, the benches and the model at commit b53e41d, with three
simulations. They are listed in the following table. The swing bench and its
rows (swing_rise, swing_fall, bias_kick, at every corner) were added for
them, and the circuit changes are recorded in doc/notes/22-full-swing-settling.md
and doc/notes/23-bias-line-kick.md. Figures marked sign-off run come from the
run named in section 7; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - E1
     - A full-swing pixel step (VDD - 0.2 V to 0.2 V and back) settles in 135
       to 178 ns, because a clipped shift chain holds the wrong charge on its
       bypass capacitor and, with its follower cut off, recharges with only
       15 uA; the inn-side chain lags and steers the auxiliary pair against
       the main pair.
     - serious
     - Bypass capacitors from the follower sources, followers at 30 uA, shift
       resistors 16 kohm with replicas of two strips at half current
       (doc/notes/22, attempt 11 of 13).
     - swing bench, rows swing_rise and swing_fall (sign-off run): at most 88.6 ns
       rising and 95.9 ns falling (ss_cold) against 135 to 178 ns before.
       The 85 ns aim is missed at ss_cold, and two crossing corners miss
       100 ns (signoff/pending, crossing_swing_fall).
   * - E2
     - The model is fitted without the clipped chain and judged on the 1 V
       step only, so a chip simulation would show full-swing settling far
       faster than the transistors.
     - serious
     - Closed. The model bench runs the transistors' full swing of
       benches/swing.sp through the netlist of its corner and the model's own
       in model/tb_swing.sv in both simulators, and the chain share and time
       constants are fitted so that the clipped chain holds
       (doc/notes/32-model-full-swing.md).
     - row model_swing_error, at most 15 %. ``signoff sim
       signoff/sample_buffer.toml model --corner C`` at 9702dfb reads 0.81 %
       (ss_hot) to 5.41 % (ff_cold), transistor side extracted.
   * - E3
     - Offset sigma near the rails is three times the mid-rail figure and the
       output noise near the rails is 1.7 times the mid-rail figure, both from
       the shift-chain sources; double sampling turns that into column
       fixed-pattern noise.
     - serious
     - Offset: device shares found with benches/offset_sensitivity.py
       (``make sensitivity``); drop sinks at four times the area with
       0.1 V of rppd degeneration under them and their shunt, lift sources
       and P-side follower sinks at twice the area, shift strips of 1.4 um
       (P) and 2 um (N), chain twins common-centroid in the drawn stage
       (doc/notes/24 and 25). Noise: the chains set about two thirds of the
       power near the rails and the summing stage and pairs alone leave
       122 to 134 uV, so the 150 uV rows stay open after three attempts
       (doc/notes/24, section 3).
     - rows offset_sigma_low and offset_sigma_high (sign-off run of
       2a1db40): 2.74 and 2.33 mV against 3.81 and 6.05 mV before, with
       1.44 mV at mid-rail. Rows noise_low, noise_mid and noise_high:
       234.2, 123.3 and 195.3 uV, the rail rows listed in signoff/pending.
   * - E4
     - Every pixel edge kicks nbias and pbias through the tail drains and the
       trunk order of the input stage (81 mV on nbias at ff_cold in a probe
       run).
     - serious
     - 6 pF on nbias and 8 pF on pbias, the pbias reference at two units
       (doc/notes/23); trunks ordered so that no input trunk runs beside a
       bias trunk, the twins with the same neighbours.
     - swing bench, row bias_kick (sign-off run): at most 6.5 mV (ff_cold). Extracted
       input stage: inp to nbias 0.70 fF (was 24.9 fF), nbias to pbias
       0.00 fF (was 28.3 fF), twin totals within 2.5 %
       (doc/notes/23, section 3).
   * - E5
     - power_down counts the supply current only, while XRDV keeps sinking
       the 10 uA of ibias to vss when disabled.
     - minor
     - Kept, and stated beside the figure in the datasheet (section 7): the
       source that drives ibias keeps its operating point while the cell is
       disabled, and it is not counted in the power-down figure.
     - datasheet section 7.
   * - E6
     - Phase margin is 57.7 deg at ff_cold and 3.0 V, 2.7 deg above the
       limit before three blocks are drawn.
     - minor
     - Miller capacitors 1.1 pF in place of 1.0 pF
       (doc/notes/16-phase-margin.md, last section). A 2.2 kohm nulling
       resistor gave 0.8 to 1.5 deg but took the flatness over 30 %, and a
       split bypass gave under 0.6 deg.
     - loop bench (sign-off run): lowest phase margin 60.9 deg at ff_hot and 3.0 V,
       62.5 deg at the corners' own supplies; lowest bandwidth 33.9 MHz
       (ss_hot).
   * - E7
     - doc/ibias.md and the noise record predate the 2.0 kohm nulling
       resistors, so the datasheet's claim that the 10 uA column agrees with
       section 4 within 0.01 was false.
     - minor
     - ``make crossings``, ``make records`` and ``make ibias`` rerun after
       the last circuit change, tables regenerated.
     - ``make crossings``, ``make records``, ``make noise`` and ``make
       ibias`` at commit 7b04793 (doc/crossings.md, doc/ibias.md, section
       7).
   * - E8
     - The bottom cascodes of the summing stage are drawn ABBAABBAAB, which is
       not common-centroid, and without dummies.
     - minor
     - XM7 and XM8 keep W and L and go from ng=10 to ng=8, drawn in
       2-finger segments as ABBAABBA with a vss dummy at each end of the row.
     - ``signoff run signoff/summing_stage.toml`` at commit f51139b: SIGNOFF
       PASS, LVS match with the dummies dropped, headroom at least 15.9 mV
       (ss_cold). With that layout extracted, ``signoff sim`` gives an
       offset sigma of 1.83 mV at tt (40 samples, 1.79 mV before) and
       settling of 39.36 / 40.28 ns at ss_hot (39.37 / 40.31 ns before).
       The top cascodes got a vdd dummy at each end of their row at
       6a1394c (summing_stage sign-off: SIGNOFF PASS, headroom 15.9 mV).
       The kit's mismatch model has no gradient, so the rows offset_sigma,
       offset_sigma_low and offset_sigma_high cover the pairs' random
       mismatch only; the common-centroid order is checked in the layout
       script and the picture.
   * - E9
     - The pending reason of well_capacitance said that the kit gives no
       n-well figure, while D2 used the kit's deep n-well diode figures.
     - minor
     - The reason now names the estimate that stands in.
     - signoff/pending; doc/notes/22 section 3.

Finding E2 also showed, in the refit, that the bottom-cascode gate line
ncasc is kicked by about 140 mV on a falling edge, when the side-b bottom
cascode turns off. The kick is described in doc/notes/17-model.md, section 3.
Decoupling capacitors of 3, 5 and 10 pF on ncasc in scratch copies of the
extracted step and swing run folders of commit 0f42b28, with the 1.1 pF
Miller capacitors edited in, moved the 1 V step by under 1 ns and the
falling swing at ss_cold by under 0.5 ns, so none was added.

7 Runs of the drawn-core review
===============================

The figures marked sign-off run in section 6 come from ``signoff run
signoff/sample_buffer.toml`` at commit 6e3b880 in the project tree (extracted
input and summing stages, schematic elsewhere), whose verdict is SIGNOFF
PASS, with every specification row and every project row met at every
corner. The records were run once at commit 7b04793, whose circuit is that
of 6e3b880:

* ``make crossings`` (doc/crossings.md): every row holds at the six crossing
  corners except the falling swing at ss, -20 C, 3.6 V and at ff, -20 C,
  3.6 V with wcs passives (106.4 and 102.5 ns), which signoff/pending lists
  as crossing_swing_fall with three attempts.
* ``make ibias`` (doc/ibias.md): every row that gates holds from 8.5 to
  10 uA; at 7 uA the falling swing misses (108.4 ns) and at 11.5 uA the
  supply current (1.227 mA).
* ``make records``: R9, offset sigma 3.89 mV at 0.3 V and 7.83 mV at
  VDD - 0.3 V (schematic, 40 samples, one sample at 26.5 mV); R6, with
  mismatch in the summing stage alone, 1.72 mV at mid-rail.
* ``make noise``: 233.6, 123.5 and 215.8 uV rms of output noise at 0.3 V,
  mid-rail and VDD - 0.3 V, extracted.

R9 and the noise figures showed finding E3 at that commit. Section 8
gives the runs that close it.

8 Runs of the offset and noise work
===================================

The rows offset_sigma_low, offset_sigma_high, noise_low, noise_mid and
noise_high of signoff/sample_buffer.toml were added for finding E3, and
the circuit and layout changes are recorded in
doc/notes/24-rail-offset-and-noise.md and
doc/notes/25-input-stage-common-centroid.md. ``signoff run
signoff/sample_buffer.toml`` at commit 2a1db40 in the project tree
(extracted input and summing stages, schematic elsewhere) meets every
specification row and every project row at every corner except noise_low
(234.2 uV) and noise_high (195.3 uV), which signoff/pending lists. The
records were run once on the same circuit:

* ``make sensitivity``: predicted offset sigma 2.96, 1.62 and 2.58 mV at
  0.3 V, mid-rail and VDD - 0.3 V, with the bottom mirror of the summing
  stage, the lift sources and the P shift resistors the largest shares at
  0.3 V.
* ``make records``: R9, 2.96 mV at 0.3 V and 2.77 mV at VDD - 0.3 V
  (schematic, 40 samples, no sample beyond 7.8 mV); R6, 1.72 mV with
  mismatch in the summing stage alone.
* ``make noise``: 234.1, 123.2 and 195.2 uV, every poly resistor making
  its 4kTR.
* ``make ibias`` at commit ddf73a3 (doc/ibias.md): every row that gates
  holds from 8.5 to 10 uA, the falling swing with 0.4 ns to spare at
  8.5 uA (99.57 ns); at 7 uA the full swing misses and at 11.5 uA the
  supply current (1.233 mA).
* ``make crossings`` at commit ddf73a3: the full swing misses 100 ns at
  three crossings with wcs passives and the flatness reaches 31.15 % at
  ff, -20 C, 3.6 V with wcs passives, all listed in signoff/pending.

9 Review of the rows and documents
==================================

The findings F1 to F9 come from a reading of the netlists, benches,
measurements, model bench and documents, with three swing simulations at
ss_cold, and F9 from following the README on a fresh clone. They are listed
in the following table. The swing runs at ss_cold named in F3, F4, F7 and
F8 are ``signoff sim signoff/sample_buffer.toml swing --corner ss_cold
--schematic`` at commit 09bd4cb and scratch copies of its run folder
(doc/notes/23, section 4).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - The full-swing rows miss within the reference-current range of the
       datasheet (8.5 to 10 uA), which ``make ibias`` checks at tt only: the
       falling swing reads 104.8 ns at ss_cold and 8.5 uA (commit c6bd693,
       extracted) and 107.4 ns on the schematic of 09bd4cb (the same swing run
       with ``--at ibias=8.5u``). The full swing also misses at crossing
       corners (crossing_swing_fall and crossing_swing_rise in
       signoff/pending).
     - serious
     - Rows swing_rise_iref and swing_fall_iref, the swing bench at 8.5 uA and
       11.5 uA at every corner, at most 100 ns; a faster slew and chain
       recovery.
     - rows swing_rise_iref and swing_fall_iref, and ``make crossings``. With
       the slew boost of doc/notes/28, the signoff run of sample_buffer at
       d3196d8 (extracted input and summing stages) reads at most 87.5 ns
       rising and 78.5 ns falling at 8.5 and 11.5 uA (ss_cold, 8.5 uA) and
       84.0 / 75.0 ns at 10 uA, and ``make crossings`` at d3196d8 reads at most
       84.4 ns. crossing_swing_fall and crossing_swing_rise left
       signoff/pending.
   * - F2
     - model_ugb_min is not a figure of the model's simulation.
       benches/model.py computes it from the fitted parameters (model_ugb in
       measure/model_fit.py: gm over 2 pi C_m with the DC gain and the pole
       pair), and C_m is fitted from the transistors' loop gain, so the row
       cannot disagree with the parameters and a broken small-signal path in
       model/sample_buffer.sv would pass it. README section 2 said that the
       model rows are run in Icarus Verilog and Verilator.
     - serious
     - Closed. model/tb_ugb.sv steps the model follower by 2 mV at every
       level of its gm table in Icarus Verilog and Verilator, and
       measure/model_fit.py (follower_ugb) reads the loop crossover from each
       step response (doc/notes/31-model-bandwidth.md). The formula is gone.
     - row model_ugb_min. ``signoff sim signoff/sample_buffer.toml model
       --corner C`` at 9702dfb reads 32.50 MHz (ss_hot) to 54.26 MHz. With
       tests/faults/reference_width.patch applied to a copy of 9702dfb the
       same run at ss_hot reads 20.29 MHz, so reference_diode_doubled is
       caught by the simulated figure.
   * - F3
     - The swing measurement takes each edge's final level as the output's own
       mean over the last 25 ns of the 500 ns hold, so a buffer that creeps
       passes. A synthetic record whose output creeps its last 10 mV toward the
       input with a 10 us time constant reads under 70 ns, and one with a 3 mV
       creep and 1 us under 85 ns. Added to the ss_cold swing record, the same
       two tails shorten the falling reading from 98.6 ns to 95.3 and 92.0 ns.
       Every hold of that record ends within 0.22 mV of inp, so no creep hides
       there now.
     - serious
     - The swing bench judges against the input level plus the buffer's static
       offset at that level, from a DC operating point in the same deck, and
       tests with a 10 mV, 10 us and a 3 mV, 1 us tail must fail.
     - benches/swing.sp (a DC sweep of both levels ahead of the transient) and
       tests/test_measure_swing.py: the two tails now read the segment length,
       not settled, and a static offset of +3 mV / -4 mV carried by the
       reference reads its known time (doc/notes/26). On the runs at tt and
       ss_cold of commit 09bd4cb every hold ends within 3.1 uV of its
       reference.
   * - F4
     - The bias_kick row watches nbias and pbias only. A full-swing edge at
       ss_cold moves ncasc and nbot by up to 174 mV, ptop by 118 mV, ndrop by
       63 mV, plift by 32 mV and nshift and pshift by up to 23 mV, and the
       lines take 60 to 300 ns to return within 1 mV. The chain lines shift
       both auxiliary gates of a side together, which moves the switch-over for
       100 to 200 ns after every edge.
     - minor
     - Recorded in doc/notes/23 section 4 with the lines that stay quiet
       (nbias, pbias and psum, within 5.3 mV).
     - swing at ss_cold with every output line of bias_network saved; with
       plift, ndrop, nshift and pshift held by ideal sources the settling moved
       from 89.06 to 90.74 ns rising and from 98.56 to 98.53 ns falling.
   * - F5
     - The isolbox junction of each N follower (16 by 12.5 um, about 160 fF at
       zero bias by the kit's isolation-diode figures) sits on follow_na and
       follow_nb, which drive the N-side bypass capacitors, and is in neither
       netlist. The well_capacitance stand-in covers the P followers only.
     - minor
     - The junction goes into that estimate run (loop at ff_hot and 3.6 V,
       swing at ss_cold) and into the reason of isolbox_netlist.
     - the well-capacitance estimate of doc/notes/22 section 3, on the circuit
       of d3196d8 (schematic): the kit's isolbox on each N follower moves the
       phase margin at ff_hot and 3.6 V from 63.70 to 62.19 deg, the flatness
       from 29.01 to 28.97 % and the swing at ss_cold by under 0.1 ns, on top
       of the well estimates.
   * - F6
     - The opening paragraphs of README and datasheet promised full-swing
       settling under 100 ns without conditions, and datasheet sections 8 and
       10 said that the model settles faster than the transistors on a full
       swing, which was not run after the refit.
     - minor
     - Every such sentence names its conditions and run, or goes. The opening
       paragraph of both now gives 0.2 V to VDD - 0.2 V, 2 pF, 1 kohm, the five
       corners at 10 uA and the run, and the model sentences say that the full
       swing was not run after the refit.
     - signoff run of sample_buffer at 2a1db40 (extracted input and summing
       stages): at most 98.5 ns, falling at ss_cold.
   * - F7
     - With the chain lines free, the kick of F4 shifts both chains of a side
       together and makes the inp side look like the laggard at ss_cold. The
       inn-side lag of doc/notes/22 shows only with the lines held (gate_pa 39
       mV behind out 60 ns after the falling edge). Note 22 also said that a
       clipped chain keeps most of its shift, while at ss_cold it keeps 0.16 V
       of 0.64 V on the P side and 0.24 V of 0.70 V on the N side.
     - minor
     - Both stated in doc/notes/22 (sections 2 and 5), so that later work on
       the tail separates the common shift from the differential lag.
     - the two swing runs at ss_cold of F4.
   * - F8
     - On a falling swing at ss_cold the input pin dips by up to 27 mV from
       about 16 to 49 ns, so up to 27 uA flow through the 1 kohm source, drawn
       by the main P pair while its tail node comes down. The datasheet gives
       only the typical 1 kohm source.
     - minor
     - State the source resistance over which the swing rows hold.
     - the swing bench with ``--at rsource=2e3`` and ``5e3`` at the five corners
       (schematic, circuit of d3196d8): every edge at 8.5, 10 and 11.5 uA
       settles within 81.9 ns with 2 kohm; with 5 kohm the rising edge at
       ff_hot reads 110 to 120 ns. The datasheet gives up to 2 kohm.
   * - F9
     - ``make bench``, the README's command for the main function, stopped on a
       fresh clone with "layout of input_stage: there is no file
       build/gds/input_stage.gds", because only ``make check`` drew the layouts
       first, and .ci/run, which ran ``make check`` alone, hid it.
     - serious
     - Made at commit f6b133f: the Makefile has ``bench: deps layout``, and
       .ci/run runs ``make bench`` and then ``make check`` (both read at
       09bd4cb). ``make ibias`` then stopped the same way on a tree without
       build/gds, so at commit 6ecb129 every target that runs sign-off on
       the drawn blocks (signoff, gm, headroom, supply-blocks, crossings,
       sensitivity, noise, ibias) depends on ``layout``.
     - clean-clone CI run of 575fc04 (.ci/run, empty HOME): exit 0, 26 min.
       ``make ibias`` with the layout dependency ran through and wrote
       doc/ibias.md with no missing cell, on a tree where build/gds had been
       drawn by hand just before; it was not rerun on a tree without
       build/gds.
   * - F10
     - README and datasheet claimed every row from 8.5 to 11.5 uA, a rail
       offset under 3 mV at every corner, and a pin dip of an older circuit.
     - minor
     - Narrowed to the conditions run; dip withdrawn.
     - documents only

The covering runs of F1, F5 and F8 were made on the circuit of commit
d3196d8, which adds the slew boost of doc/notes/28, and the bench and tests
of F3 at commit 0615a3f.