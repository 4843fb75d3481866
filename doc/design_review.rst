Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it in calculations and with behavioural runs of the loop equations. A second set of
cases came later from a reading of the plan and the specification, with nothing simulated. Each
finding below names the bench, row or test that covers it in this project, or the later step that
brings it. No limit was eased for any of them.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -20 C and 1.62 V a 2/0.15 um NMOS with a 4/0.15 um PMOS measures 386 kohm at 0.9 V,
       because the two thresholds add up to more than the supply. The first plan switched nodes at 0.9 V.
     - serious
     - Every switched node sits below 0.65 V: references 0.60 and 0.10 V, input common mode 0.35 V,
       OTA output common mode 0.50 V, comparator common mode 0.10 V with a PMOS-input StrongARM.
     - Bench ``tgate`` with rows ``switch_input`` (0.1 to 0.6 V) and ``switch_phase2_path``, at every
       corner; the ``dc`` rows at ss_cold.
   * - 2
     - A PMOS pair biased at a 0.5 V input common mode has its source above a 1.62 V supply on ss at -20 C.
     - serious
     - The OTA input common mode is refn (0.10 V), set by the bottom-plate switches.
     - ``ota1`` and ``ota2`` print ``tail_vsd_mv`` and ``dc`` prints ``ota1_tail_vsd_v`` and ``ota2_tail_vsd_v`` over the counted bits, at every corner and in both modes.
   * - 3
     - OTA2's summing-node common mode had no source of charge and drifted after reset.
     - serious
     - C2's left plates, the summer's and the CMFB sampling caps are split between refp and refn in
       the ratio of their source's common mode. Cg is one 13 fF plate a side, too small to split, so its
       two left plates are shorted in phase 2, which moves no common-mode charge either.
     - ``dc`` prints both OTAs' input and output common modes at the first counted edge, at every corner
       and in both modes.
   * - 4
     - The summer's right plates floated in phase 1 and its left plates were only shorted in phase 2,
       so a power-up error could leave the comparator without input common mode for tens of cycles.
     - serious
     - Split left plates as in item 3, and right plates reset to refn in phase 2.
     - ``startup`` starts every node at 0 V, ramps the supply in 10 us and prints the comparator
       common mode; row ``startup``.
   * - 5
     - Reset by shorting Ci1 and Ci2 put the OTA inputs at the output level, with no tail headroom.
     - serious
     - Reset shorts each OTA's outputs together and ties its summing nodes to refn.
     - ``dc`` prints the summing-node common mode at the first counted edge; rows ``dc_fast`` and
       ``dc_slow`` at ss_cold.
   * - 6
     - A DAC gated by the latched decision first connected the previous reference, a reversed 2 FS step.
     - serious
     - DAC switches are driven by p2 and the StrongARM's return-to-zero outputs; the SR latch feeds
       ``dout`` only; non-overlap stays between 0.5 and 2.5 ns.
     - ``settle`` with the real comparator, latch and DAC gates, 1 mV at the comparator and the opposite
       previous decision, at every corner; ``clockgen`` prints the non-overlap.
   * - 7
     - The first integrator missed 40 ns at ss_hot once about 2.8 kohm of phase-2 switches was counted.
     - serious
     - The whole phase-2 series path is budgeted at 1.2 kohm at ss_hot.
     - Row ``switch_phase2_path``; ``settle`` at ss_hot on the schematic now, extracted once the first
       integrator is drawn.
   * - 8
     - Phase margin was benched in phase 2 only, where the feedback factor is lowest.
     - serious
     - Both switch states are benched and the lower margin is printed, for the CM loops too.
     - ``ota1`` and ``ota2`` at every corner; rows ``ota1_pm``, ``ota1_cm_pm``, ``ota2_pm``, ``ota2_cm_pm``.
   * - 9
     - With OTA2 dead, the 200-bit means stay exact while the SQNR falls from 73 to 46 dB.
     - serious
     - The dc deck prints the peak of w2. The model bench runs OTA2's own loop-gain bench and a
       transient of both integrators and the summer at each corner, and fits a2, g1, c1 and c2 with
       their signs, so a slip in the second integrator's path moves the model's SNDR.
     - ``dc`` prints ``w2_peak_v``, sampled at the strobes. The ``model`` bench prints every
       parameter beside ``sndr_db`` at every corner (rows ``model_sndr``, ``model_sndr_stretch``).
       The planted fault ``tests/faults/int1_cg_uncrossed.patch`` (finding 13 replaced a starved
       OTA2) must fail ``model_sndr`` at every corner.
   * - 10
     - A signed bitstream error lets a stuck bitstream pass, and the plain 200-bit mean equals the input.
     - serious
     - ``dc.error_fs`` is absolute; agreement compares means corrected by the change of w1.
     - ``tests/test_measure.py`` fails a stuck-low and a stuck-high bitstream. The ``agree`` bench
       compares the corrected means of the transistors (extracted int1) and the model at +0.3 and
       -0.6 FS at every corner (row ``model_agreement``), and ``tests/test_model.py`` shows that a
       model with a 10 mV offset moves them by 0.02 FS and fails the 0.01 FS limit.
   * - 11
     - The sine record sat at the 30-minute limit at the plan's estimate of run time.
     - serious
     - 50 cycles are timed first, the sine bench gets at least 3.3 times its run (110 minutes now)
       with a 25-minute target, and faults aim at short benches.
     - ``doc/timing.md`` holds the 50-cycle timing; the CI log holds each bench's run time.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The first-integrator swing read on the continuous waveform includes the phase-2 feedthrough spike.
     - The swing is sampled at each falling ``clk`` edge.
     - A test in ``tests/test_measure.py`` feeds a spiked waveform.
   * - The coefficients must be those as built.
     - The model fits a1, the DAC's a1, g1, a2, c1 and c2 with their signs to a 40-cycle transient
       of both integrators (the first one extracted) and the summer at each corner, never taking
       nominal values.
     - ``model`` prints each coefficient and the fit residuals; ``tests/test_model.py`` recovers
       signed coefficients from a synthetic record and catches a factor-of-2 error in each.
   * - OTA1's NMOS sinks can add two to three times the input pair's flicker noise.
     - Sinks and pair are sized for flicker noise; the budget covers both from ``.noise``.
     - The model bench runs ``.noise`` of OTA1 with its phase-2 network and adds that spectrum,
       without the switches and reference resistors whose noise kT/C of C1 already holds, referred
       to the input, as a sampled noise sequence (an estimate, since ngspice has no periodic noise
       analysis). ``tests/test_model.py`` splits a known three-resistor spectrum.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Outcome
     - Covered by
   * - The offset bisection could draw new mismatch at every step if each step re-parsed the deck,
       so a bad sample would read as several smaller offsets.
     - Handled: the comparator bench steps its input source with ``alter`` and never resets, so one
       mismatch draw serves the whole search.
     - ``comparator`` runs the search twice in the same run and prints the difference,
       ``offset_repeat_diff_mv``, held at zero by the row ``comparator_repeat``.
   * - The settling time was measured against the value at the end of phase 2, which a slow tail
       can still be leaving.
     - Fixed in the bench: ``clk`` is held low for 600 ns after the step, the final value is read
       there, and the 0.1% band is taken relative to the step.
     - ``settle`` at every corner.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, benches and the dc records of a clean-clone CI run.
Findings 12 to 15 and the minor points below come from that review; the last rows are cases met
while drawing the first integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 12
     - Reset diode-connected the PMOS loads, so the outputs sat at the load gate level and the
       CMFB dragged the summing nodes when reset ended. At ss_cold the tails were in triode while
       bits were counted (least tail Vsd 0.18 and 0.11 V).
     - Reset shorts the outputs and ties the summing nodes to refn while the clock and the SC CMFB
       run, with no diode-connected load, for 16 cycles in every bench (dc, sine, startup, settle
       and the int1 settle bench).
     - Rows ``ota1_ocm``, ``ota2_ocm``, ``ota1_icm``, ``ota2_icm``, ``ota1_tail`` and ``ota2_tail``,
       each ``_fast`` and ``_slow``, from the dc bench at every corner; ``startup`` and
       ``startup_slow``.
   * - 13
     - Starving OTA2 cannot fail the model's SNDR.
     - The planted model fault is an uncrossed Cg path, which flips g1, made alike in the
       schematic and the layout script so that LVS still matches.
     - The ``[[fault]]`` of ``signoff/lowfeed.toml`` with ``tests/faults/int1_cg_uncrossed.patch``,
       which must fail ``model_sndr`` through the model bench at every corner; the model bench reads
       g1 with its sign from the extracted netlist. ``tests/test_model.py`` checks that the ideal
       loop with g1 flipped reads 64.5 to 67 dB.
   * - 14
     - The OTA benches loaded each OTA with a copy of its network, with other sizes.
     - Each integrator is split into its OTA, the CMFB and a network subcircuit
       (``int1_network``, ``int2_network``). The OTA benches break the loop at the OTA outputs and
       load them with the integrator's own network and CMFB, the next stage's network and the
       summer. The OTA1 bench adds the extracted parasitics of the drawn integrator as lumped loads.
     - ``ota1`` and ``ota2`` at every corner, rows ``ota1_gain``, ``ota1_pm``, ``ota1_cm_pm``,
       ``ota1_gain_mismatch``, ``ota2_pm`` and ``ota2_cm_pm``.
   * - 15
     - The run-time budget did not close, and a loaded CI could fail the sine row by a time-out.
     - Each bench's ``minutes`` comes from its loaded rate, and every clean-clone run records its
       wall time, CPU time and bench times.
     - ``doc/timing.md``, from the final clean-clone run.
   * - minor
     - The layout must include OTA1's two 150 fF compensation caps and the 28 small units.
     - Both are drawn.
     - LVS of ``int1`` in ``signoff/int1.toml``.
   * - minor
     - The area estimate was above the plan's first target.
     - The drawn area is printed as the stretch row ``int1_area``.
     - ``signoff/int1.toml``.
   * - minor
     - A model run without mismatch sees only the systematic comparator offset.
     - The model takes the specification's 30 mV limit.
     - ``model`` prints ``comparator_offset_v = 0.03`` at every corner.
   * - layout
     - The first extraction of int1 held 114 fF between the summing nodes and 185 fF between the
       outputs, and the settling at ss_hot read 41.8 ns.
     - vss shields in the array channels, reordered trunks and wider phase-2 switches.
     - ``int1_settling`` on the extracted int1, in ``signoff/lowfeed.toml`` (whole modulator)
       and ``signoff/int1.toml`` (int1 alone), at every corner.
   * - layout
     - Routing parasitics between the CMFB's Cs nets upset its 4 : 1 split, and OTA1's output
       common mode read 0.468 V at tt.
     - The small array was redrawn with shielded risers.
     - ``ota1_ocm_fast`` and ``ota1_ocm_slow`` on the extracted int1 at every corner.
   * - layout
     - A wiring slip in the layout script (a missing via) must not pass.
     - The planted fault ``tests/faults/int1_c1rn_via_missing.patch``.
     - The ``[[fault]]`` of ``signoff/int1.toml``, which must fail LVS.
   * - crossings
     - The corners pair slow transistors with the low supply only; a block could fail at a crossing
       of the specification's ranges.
     - Each block's shortest bench was run at six crossings. Every row held. At ss, 1.98 V and
       -20 C the settle bench's 1 mV decision first went the wrong way; the cause was the
       transient's error on the comparator's kickback path, and the settle bench now takes a
       0.25 ns step at reltol 1e-4.
     - ``make crossings`` (outside CI), recorded in ``doc/crossings.md``; ``settle`` at every
       corner in CI.

Model and decimator
-------------------

Cases met while building the model, its benches and the decimator.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Failing case
     - Fix
     - Covered by
   * - As phase 2 starts, w1 jumps back by 1.6 to 1.7 times its step before the OTA responds, so
       a settling term on the step alone would understate the distance slewed, and the steepest
       slope in the record (1021 V/us at tt) is the switching edge, not slewing.
     - The model bench measures the jump and the steepest slope over 2 ns from 1.5 ns into
       phase 2 (about 55 V/us at tt), and the model slews over the step plus the jump.
     - ``model`` prints ``kick1``, ``kick2``, ``slew1_v_per_us`` and ``slew2_v_per_us`` at every
       corner; ``tests/test_model.py`` checks the settling term with and without the jump.
   * - The coefficients fitted from a closed loop would mix g1 (1.6e-3) with settling errors.
     - The block transient drives the DAC gates from a chosen decision sequence that steers w2
       over about +-0.3 V, so every regressor moves on its own; the fit residuals are printed.
     - ``model`` prints ``fit_rms_w1_v`` (9 uV at tt in a ``signoff sim`` run of commit d31fccd)
       and the planted Cg fault, which must flip the sign of the fitted g1.
   * - A decimator register left out of reset holds X after reset.
     - Every register is cleared by the synchronous reset.
     - ``decimator.unknown_outputs`` (row ``decimator_reset``). During development, copies of the
       RTL with one register's reset removed, in scratch folders outside the project, each reported
       unknown outputs; CI does not run them.
   * - The clock uncertainty applied to hold made the flow add 106 hold buffers.
     - Hold uncertainty of 0.05 ns, setup uncertainty of 0.25 ns.
     - Rows ``flow_hold_slow`` and ``flow_hold_fast``.

Review of the signed-off design
-------------------------------

The signed-off design was reviewed from its netlists, layout, benches and a clean-clone CI run, and
the plan beyond the specification was worked through by hand from the netlists and the kit's model
files. Findings 16 to 20 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 16
     - The extracted first integrator settled a full DAC step in 39.2 ns at ss_hot against 40 ns,
       a 2% margin with no mismatch and no wire resistance in the run.
     - OTA1 takes 70 uA more: a 220 uA tail, 210 uA sinks and 100 uA cascode branches, so it
       slews at 100 to 110 uA either way, with an input pair twice as wide. int1 is redrawn
       compactly, with OTA1 beside the switch row on the channel and short summing-node routes
       (59,722 um2 against 84,032).
     - The goals on ``spec.int1_settling`` (34 ns at every corner) and ``int1.area_um2``
       (60,000 um2) in ``signoff/int1.toml``, on the extracted int1.
   * - 17
     - After power-down, the gate lines recharge from their 5 uA replicas and the SC CMFB then
       needs 14 cycles, about 3.5 us in fast mode at ss_cold, against a first counted bit at 1.7 us.
     - A longer reset after ``pd`` falls, chosen from a wake-up bench, and a 5 us row on the bias
       cell's gate lines.
     - Bench ``wakeup`` with rows ``wake_fast`` and ``wake_ota1_ocm`` to ``wake_ota2_tail`` at every
       corner in both modes, on the extracted blocks; the host holds ``rst`` for 32 cycles after
       ``pd`` falls, chosen at ss_cold. Row ``bias_wake`` in ``signoff/bias.toml`` on the extracted
       bias cell at every corner.
   * - 18
     - With the bias reference cut in power-down, the bench current into ``ibias`` has no path, or
       flows from ``vdd`` to ``vss`` at ten times the power-down budget.
     - ``ibias`` keeps its diode in power-down, the benches feed it from its own source and print
       its pin voltage.
     - Bench ``powerdown`` with rows ``pd_current_tt`` (1 uA) and ``pd_current`` (10 uA at the
       other corners); it prints ``ibias_pd_v``. The planted fault
       ``bias_sink_line_unclamped.patch`` must fail ``pd_current_tt``.
   * - 19
     - Magic's conservative merge writes one finger's width with M = n, so each merged device
       draws one mismatch value sized for a single finger.
     - ``tools/merge_fingers.py`` merges the fingers of Magic's flat extraction itself and writes
       each device with its whole width and finger count (w = n w_finger, nf = n), as the
       schematics do. Its netlist is int1's ``extracted`` view in both configurations.
     - ``tests/test_merge_fingers.py``; the 40-sample offset bench ``int1_offset`` on the
       schematic, Magic's flat netlist and the merged one, and the settle and dc benches with both
       netlists at tt and ss_hot (``make extraction``, outside CI), recorded in ``doc/timing.md``;
       the sign-off's own check that the view matches the schematic and holds Magic's
       capacitance.
   * - 20
     - Every kit standard cell uses pfet_01v8_hvt, which the specification's device list does not
       include.
     - The clock generator is drawn from its own transistors.
     - LVS of the drawn clock generator against ``circuits/clockgen.spice`` and its non-overlap
       rows extracted at every corner in ``signoff/clockgen.toml``; the modulator benches simulate
       that extraction. No kit standard cell stands inside the IP (``circuits/``).
   * - minor
     - The run-time table leaves about 127 CPU-minutes for the modulator benches before the new
       configurations.
     - The merged extraction and the shorter startup record; 50 cycles of each newly drawn level
       are timed before its benches go in, and the DC-accuracy figures come from block runs.
     - ``doc/timing.md``, from each clean-clone run, and ``make cycles`` (50 modulator cycles at
       tt, outside CI), run before the extractions of int2 and the quantizer went into the
       benches.
   * - minor
     - In power-down the comparator strobe, the SR latch and the first clock stage must rest in a
       known state.
     - The first two clock stages are NANDs with ``pdb``, the strobe stage a NOR with ``pd``, and
       ``pd`` is a third input of the latch's NOR.
     - Bench ``powerdown`` prints the largest p1, p2 and DAC-gate level, the least strobe level and
       the largest ``dout`` level over ten cycles with ``pd`` high and the clock running.
   * - minor
     - The 34 ns goal against the 1.2 mW cap leaves about 85 uA for OTA1.
     - OTA1 takes 70 uA of it, and the fast-mode power at tt reads 1.165 mW (``signoff sim`` of
       the dc bench at tt on commit 79046d7).
     - ``power_fast`` at tt and the goal on it in ``signoff/lowfeed.toml``.

Review of the plan for the modes
--------------------------------

The plan for power-down, the chopped mode, the mode change and the decimator's modes was worked
through with transistor runs of a live mode change and behavioural runs of the loop equations.
Findings 21 to 23 and 25 are covered below; finding 24, the overload flag, comes with the
decimator's modes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 21
     - A live change between fast and slow mode moved OTA1's output common mode from 0.47 to
       0.80 V at ss_cold and left a tail with 0.17 V, because the CMFB control follows the new
       load-gate replica only through its capacitors.
     - A mode change is made under ``rst``: the host raises it, changes ``slow`` and the clock
       together and holds it for 16 cycles of the new clock, chosen at ss_cold in both
       directions and stated in the datasheet.
     - Bench ``modechange`` (fast to slow and slow to fast, +0.5 FS) with the rows ``mode_*`` at
       ss_cold in ``signoff/lowfeed.toml``: the dc bench's common-mode windows at the first
       counted bit, its least tail Vsd and its 200-bit mean. The other corners run from
       ``make corners``, recorded in the datasheet.
   * - 22
     - (A - B)/2 keeps the gain error, which at +0.5 FS alone exceeds the 50 uV budget, and a
       200-bit plain mean or one sinc3 word cannot resolve 1e-4 FS.
     - The chopped offset is read at zero input, each half by the agreement bench's corrected
       mean, on 4 fixed mismatch seeds at ss_hot.
     - Bench ``chop`` with the row ``chop_offset`` (at most 50 uV in every seed, ss_hot,
       ``samples = 4``) and the unchopped offset printed beside it; the estimator's resolution on
       the model's noiseless bitstream of the same length is printed by the same bench
       (``model_resolution_uv``) and tested in ``tests/test_chop.py``.
   * - 23
     - A swap is a step of twice the input, and from a running state it drives w2 past its range
       near full scale.
     - Each swap raises ``rst`` for two cycles, so each half starts from the zero state. The
       chopper takes ``chop`` only while phase 2 is high and opens both pairs then, so a swap
       lands between samples and never joins the host's inputs.
     - The chop bench's record at 0.8 FS at ss_cold, recorded in the chopped-mode note: the
       common-mode windows at the first bit after the clear, and w1 and w2 at the strobes. The
       chopper's own bench (``signoff/inchop.toml``) judges the current through the open pair, and
       the planted fault ``inchop_crossed_on_straight_drive.patch`` must fail it. The decimator's
       drop-and-pair check comes with the decimator's modes.
   * - 25
     - The CI budget does not close with every new row at every corner.
     - Each new row runs in CI at its bounding corner (chop at ss_hot with mismatch, mode change
       and wake-up at ss_cold), the other corners from ``make corners``; the sine record drops 48
       settling cycles, every modulator bench takes the next stage's flip-flop as its pin
       capacitance, the chop halves are 64 bits; every bench's time-out is at least 4.5 times its
       longest run.
     - The run-time notes of the clean-clone run, with a line for each new bench.
   * - minor
     - The start-up rows hold only after a 10 us supply ramp, and power-down current passes 10 uA
       with fast transistors at 100 C.
     - Both conditions are stated in the datasheet.
     - Its operating conditions and power-down section.
