# Design failures

Each entry is a failure met while building the first cut, with its cause and its fix.

## Bias cell and OTAs

- **Tail replica wired as no diode.** The operating point fell back to a transient one with vbp at 1.72 V, because the replica's gate and drain were on different nets. The replica is now a diode.
- **Summing node pulled to 0.84 V in the OTA benches.** A 1e12 ohm DC path let the junction leakage of the open switches set the summing node. The benches now close the DC loop with a 1e12 H inductor, which is a short at DC and over 6e13 ohm from 10 Hz up.
- **Sinks ran 27% high.** A 2.9 um wide sink replica mirrored 100 um sinks, and the narrow-width threshold shift made the ratio wrong, so the output common mode sat at 338 mV. Every OTA device is now a whole number of the replica's fingers.
- **Tail current 17% low.** The tail replica ran at 1.25 V of Vsd against 0.54 V in the tail. An input-pair replica in series and L = 2 fixed it.
- **NMOS cascodes in triode at ss_hot.** A plain diode for vbnc let the folding node rise from 0.22 to 0.36 V, and the gain fell to 54 dB. vbnc now comes from a cascode replica over a triode device, and the sinks are 3 um long. The folding node stays between 0.22 and 0.29 V.
- **No operating point at ss_hot in the OTA benches.** `.nodeset` on the bias lines, outputs, control and summing nodes fixed it.
- **Output common-mode spread of 11 mV sigma.** Small PMOS replicas (2 um2) mismatched, and the least gain over mismatch was 57.6 dB. Tail fingers of 4/2 and a two-finger load replica brought the spread to about 6 mV and the least gain to 59.5 dB.
- **Wider sinks raised the current.** Because the mirror ratio is set by the finger count, widening the sinks for gain raised the OTA current. The width was restored, and the gain was raised with longer sink and cascode L instead.
- **Phase-1 margin of 58.5 degrees in slow mode at ff_cold.** The lead from the switch resistance is lost at the lower crossover. 150 fF on each OTA1 output brought it to 60.7 degrees, and the phase-2 crossover at ss_hot stays at 63 MHz.

## Integrators

- **Common mode not settled after reset.** The SC CMFB control node has no DC path, so the operating point left it wherever the solver put it, and 2 to 4 cycles of reset could not bring the OTA1 output common mode near 0.5 V (0.33 V at the first step in the settle bench, with the summing nodes dragged to 0.27 V). The first settle run read 114 ns at tt, most of it a slow drift of the common mode.
- **Output common mode at 1.2 V in reset.** The first fix tied each CMFB control to vcmb in reset. With the CM loop open, the small current imbalance of the folded cascode drove the shorted outputs to 1.2 V, and after reset the CMFB pulled them down 0.7 V and dragged the summing nodes to -0.22 V. The second fix tied the control to the shorted outputs, which diode-connected the PMOS loads, so the outputs sat near 0.42 V through reset at tt.
- **Common modes far from their working levels after reset.** With the loads diode-connected, the outputs sat at the load gate level through reset, from 0.18 V at ss_cold to 0.76 V at ff_cold in slow mode. When reset ended, the CMFB moved them to 0.5 V over several cycles and dragged the summing nodes with them through Ci1 and Ci2. In the CI run of commit ed2f021 at ss_cold in fast mode, OTA1's output common mode read 0.24 V at the first counted edge, and the least tail Vsd over the counted bits fell to 0.18 V (OTA1) and 0.11 V (OTA2), so both tails were in triode while bits were counted. The bitstream means were still exact, so no dc row could see it. Reset now only shorts the outputs and ties the summing nodes to refn while the clock and the SC CMFB keep running, and it lasts 16 cycles in every bench, since the CMFB removes 38% of its error a cycle. In a `signoff sim` run of the dc bench at ss_cold on commit 391e330, in fast mode, the first counted edge read 0.496 V at OTA1's outputs and 0.098 V at its inputs, and the least tail Vsd was 0.286 V (OTA1) and 0.277 V (OTA2). Rows on these figures were added at every corner in both modes.

## First integrator layout

- **Settling missed on the first extraction.** The first drawn int1 settled in 41.8 ns at ss_hot against 35.0 ns on the schematic (`signoff sim` of the settle bench on commit 30af80d's layout, before its shields). The capacitor array's channels ran the P and N tracks 0.4 um apart, and its trunks put sp beside sn and w1p beside w1n, so the extraction held 114 fF between the summing nodes and 185 fF between the outputs. A vss shield in every channel and trunks reordered so that a vss trunk parts sn and c1rp from sp and c1rn brought them to 42 and 113 fF and the settling to 40.6 ns. A lumped-load run of the schematic had shown that doubling the phase-2 switches (DAC switches to refp and right-plate switches, 16 um NMOS) gains 1.4 ns, and with them the extracted int1 settles in 38.7 ns at ss_hot.
- **Output common mode 30 mV low after the first layout.** With the extracted int1, OTA1's output common mode read 0.468 V at tt in the dc bench (row limit 0.47 V). The small array's risers and dense tracks added 8.6 fF between slp and srp, 3.6 fF between shp and srp and 7 fF from ctl to shp, against 13 fF units, so the Cs split was no longer 4 : 1 and the CMFB aimed at about 0.46 V. The small array was redrawn with one metal4 riser a net, vss shields between the risers and one column a capacitor group, which left the kit unit's own 0.7 fF of fringe and 2 to 3 fF from the switch row's wiring.
- **Every net shorted in LVS after a rebuild.** Magic loaded the `int1.mag` of the previous run from `build/` and the script placed a second copy of each subcell over the first. The script no longer saves a `.mag`, and `make layout` deletes any left in `build/`.
- **A DAC gate glitch in the int1 settle bench.** The ideal DAC gates switched from dacn to dacp at the start of cycle 20, while the last dacn pulse was still falling, and put 0.3 V on w1 before the step. The change now falls in phase 1, 10 ns into the cycle.
- **The settle row failed in the int1 configuration.** `signoff/int1.toml` judges rows only on drawn blocks, and the whole-modulator settle deck holds the schematic clock generator, comparator and second integrator. The int1 configuration has its own settle deck with int1 alone, ideal phases timed as the clock generator's, and bias lines from replicas of one OTA finger each, fed by ideal currents.

## First integrator margin

- **Settling margin of 2 to 4%.** The extracted int1 settled in 38.2 ns at ss_hot against the 40 ns row (`signoff sim signoff/int1.toml settle` on commit 59f03b5). In the waveform of that run, w1 first jumps 0.42 V the wrong way, then slews back at about 55 V/us for 10 ns, then settles with a time constant near 4 ns. The slew is set by the charge that Ci1 must take (about 1 pC a side) over the OTA's output current, and OTA1 gave only 75 uA one way, because its 175 uA sinks were smaller than its 200 uA tail. OTA1 now has a 220 uA tail, 210 uA sinks and 100 uA cascode branches, so it delivers 100 to 110 uA either way, and its input pair is twice as wide for gm. On commit 201e80f the extracted int1 settles in 33.2 ns at ss_hot in the same bench, and the fast-mode power at tt is 1.165 mW (`signoff sim signoff/lowfeed.toml dc --corner tt --at xin=0.5`).
- **A load finger count that did not match the sinks.** A trial on the extracted netlist with its device widths scaled, 220 uA sinks and loads of 105 uA against the 110 uA that the sinks leave them read 65 ns at ss_hot: the CMFB had to pull ctl far from vcmb to hold the common mode. The loads must carry exactly the sink current less half the tail, so the finger counts follow that sum.
- **Channel drops with no via.** The first compact floorplan drew its channel tracks 0.4 um wide, so each drop's via2 was 0.2 um tall. Magic cuts no via2 in a contact under 0.28 um, so the GDS held no cut and every OTA pin was open in LVS while DRC stayed clean. Tracks are now 0.5 um wide.
- **Long tracks beside the small capacitors.** With the switch row at the left end of the channel and OTA1 over the trunks, every switch net ran about 100 um of track to the array pins, 0.4 um from its neighbours. The extraction put 11.6 fF between cglp and cgrp (Cg is 13 fF) and 7 to 11 fF between the CMFB's Cs nets, and the settling at ss_hot went from 33.2 to 34.0 ns with a larger step (`signoff sim signoff/int1.toml settle`, uncommitted layout). The switch row now sits over the array pins as before, and OTA1 stands mirrored at the left end, so its summing-node pins fall next to those of the trunks.

## Comparator and clock generator

- **Comparator stalled at ss_cold.** The first latch (PMOS 4/0.3, NMOS 2/0.3) stopped with both nodes near 0.6 V, because the two thresholds add up to the 1.62 V supply there, and it took 3.86 ns to decide at 1 mV. A threshold sweep gave a PMOS |Vt| of 0.75 V at L = 0.15 and an NMOS Vt of 0.62 V at L = 0.6. A PMOS cross pair of 8/0.15 and an NMOS pair of 4/0.5 brought the decision to 1.45 ns.
- **Thin clock margins at ff_cold.** The first cut gave 0.56 ns of non-overlap and a 0.36 ns lead of p1e. Longer feedback inverters (L from 0.5 to 0.7) and a longer lead delay (L from 0.5 to 0.8) gave 0.72 and 0.59 ns.
- **Decision time read with a short overdrive.** When the negative-overdrive decision shared a run with the positive one, it took the reset switch's charge injection and saw 0.81 mV instead of 1 mV. Each sign now has its own run from the reset state.

## Benches

- **`par()` measures failed in the dc deck.** ngspice makes each `par()` expression a hidden source whose node the deck's `save` list did not keep, so the measures found no vector. The figures are now computed from `let` vectors in the control block.
- **Post script short of record.** The dc and sine records ended on the last counted edge, and the post scripts need the period after it. Both decks now run one period longer.
- **A 1 mV decision that followed the time step.** The settle bench feeds the comparator 1 mV through 2 kohm onto 0.85 pF. At its first 2 ns step it decided the wrong way at ss, 1.98 V and -20 C, and at a 0.25 ns step (clean-clone CI run of commit 3238372) the wrong way at ff_cold, so it had no DAC step to time. A scratch deck showed the input's kickback path is where the transient's error lands, and a neutralizing dummy pair in the comparator did not mend ff_cold. The bench now takes a 0.25 ns step at reltol 1e-4, which decides correctly at every corner and at that crossing (doc/crossings.md).
- **Sine record 10 dB low at ff_cold.** A run outside CI on commit e4022b5 read 65.9 dB at ff_cold against 76.9 dB at tt, and the full record on commit 406010e read 69.52 dB at ff_cold (`signoff sim` of the sine bench, 96 minutes). Its bits show no tone and harmonics at -73 and -72 dBc, and a per-cycle fit of the first integrator's step against x, the decision and w2 gives the designed coefficients and an error of 258 uV rms at the input, which matches the in-band spectrum of the bits within 1.4 dB. At 1.98 V and -20 C the clock generator switches while the bench clock is still ramping, between the source's breakpoints, where ngspice at the default tolerances steps 150 to 290 ps across edges shorter than that, against 20 to 40 ps at tt. In 300-cycle records at ff_cold the error on w1 fell from 70 uV rms to 5 uV at reltol 1e-4 and to 7 uV at trtol 1 (2.7 to 3.2 times the time points), so the per-cycle error is the simulator's, not the circuit's. No full record at a tight tolerance was run (about 4.5 hours here), so the harmonics are not shown to be numerical too. The circuit and the model are unchanged, since the mechanism is in the bench; the datasheet gives the ff_cold and ss_hot figures as records at default tolerances.
- **Supply-ramp startup record crawling with the chopper.** The first chopper opened both of its pairs for the whole of every phase 2 and closed the latched pair at p2's fall. In the clean-clone CI run of commit cd653cf the startup bench's fast-mode runs ended after 3 s with a cut log, and its slow-mode runs ran over 20 CPU-minutes each against 3 before. A run of the tt deck alone reached 5.9 us of its 22 us in 4 minutes, against 8.2 us in 90 s with the chopper replaced by wires and with its pairs held closed, so the cost came from the chopper's outputs left floating in every phase 2 while the supply ramped. Each pair's NAND now waits for the other pair's NAND output instead of p2b, so the latched pair stays closed between swaps and a swap still breaks before it makes; the latch still changes only while p2 is high.
- **Datasheet plot of the sine record stopped on a short record.** Commit 03a878f cut the sine record's settling cycles from 64 to 16 in the deck and its post script, but `tools/datasheet_plots.py` kept its own count of 64 and stopped on the record of the clean-clone CI run of commit 89a4b43 (2064 rising edges after reset, 2112 wanted). The plot script now takes the count of bits and settling cycles from the post script.

## Model and decimator

- **Slew rate read from a switching spike.** The model bench's first reading of OTA1's slew rate was 1021 V/us, the steepest point of w1 in phase 2, which is the edge where the DAC and right-plate switches close. In the same record at tt, w1 first jumps back by 1.6 to 1.7 times its step as phase 2 starts (the charge on C1 reaches the output through Ci1 before the OTA responds), then slews at about 55 V/us, then settles with a 3 ns time constant. The bench now takes the steepest slope over 2 ns from 1.5 ns after phase 2 starts, and measures the jump back, which the model's settling term adds to the distance the output has to cover.
- **The agreement bench could not build the modulator.** The command bench's netlist holds the listed cells only, so the top level (`circuits/lowfeed.spice`, which must not be listed above the drawn int1) and the kit's flip-flop that registers `dout` were missing. The bench keeps each `.include` of a block that the netlist does not provide and takes the flop from the kit's cell netlists.
- **Hold buffers from the clock uncertainty.** With the setup uncertainty of 0.25 ns also applied to hold, the flow added 106 hold buffers to the decimator. Hold uncertainty is 0.05 ns, and one hold buffer remains.
- **An unknown-bit check that stays set.** In Icarus 13, `$isunknown` of a concatenation of `data` and `valid` stayed 1 after it had once seen an X. The reset test checks the two separately.

## Merged extraction

- **The missing-via fault stopped the build.** A via left out of the layout splits a net into two pieces with the same label, and the first finger-merge script refused a second net of a name already taken, so `make layout` failed and the planted fault was no catch. The script now gives the second piece a numbered name and leaves LVS to find the cut.
- **3% of int1's capacitance lost.** Extracted cell by cell, Magic left out part of the capacitance to the substrate where the parent's wiring runs over the arrays and OTA1 of the compact floorplan, and the merged netlist held 4238 fF against 4383 fF in the sign-off's own flat extraction. The extraction script now flattens the cell first, and both hold 4383 fF.
- **The settle figure moved with the order of the netlist.** Magic's flat netlist of the old floorplan settled in 39.20 ns at ss_hot in the whole-modulator settle bench, and the same netlist with its lines reversed in 38.85 ns, against 38.83 ns for the merged one (`signoff sim` runs on commit efe6dc8's layout). The 0.1% exit of that bench moves by about 0.35 ns with the order of the solver's work alone, so a 0.2 ns match between two netlists is a match within the bench's own resolution.

## Second integrator layout

- **Metal3 spacing in the channel.** A drop from the switch row landed 0.07 um beside the array's own c2lap pin, and both Magic (met3.2) and KLayout (m3.2) failed. The channel join now merges a drop with a pin of the same net below it on their track.
- **OTA2's fold nodes settled slower than estimated.** The fold nodes extract at 72 to 77 fF against the 3 fF of the schematic's estimate, so the extracted int2 settles its step in 21.1 ns at tt against 14.5 ns on the schematic. The row (45 ns) holds with 15 ns to spare at ss_hot, and the OTA2 bench now loads those nodes with their extracted capacitance.

## Quantizer layout

- **46 mV systematic offset on the first extraction.** The mirrored nets of the comparator sat on different track levels beside different neighbours, which gave 2 fF of imbalance between dn and dp and uneven clkc coupling onto op and on. Each mirrored pair now shares one level on its own half, with shields and lanes on both sides, and the extracted threshold is 3 to 5 mV.
- **Decision at 3.06 ns at ss_cold after that fix.** The full-width cross-coupling tracks and edge lanes doubled the latch capacitance. The cross-coupling moved into the latch's gate band and the lanes moved in, for 2.69 ns against the 3 ns row.
- **Colliding columns of multi-finger short devices.** The kit's generator spreads the columns of a 0.15 um device with several fingers to stagger its gate contacts, so the computed column positions were wrong. Short-channel devices are drawn one finger to an instance.
- **Positive and negative plate nets shorted in the channel.** The trunk list kept the net names of the side drawn last. The trunks are stored without their side and named per side.
- **Negative switch row's tracks left open.** A stub pushed past the supply column makes a row's bounding box 0.3 um wider than its tracks, so the bridge over the comparator stopped short. Each bridge now reaches 0.5 um into its rows.
- **Tail tap unconnected.** Once no device column landed on it, the tap of the input pair's well had no via, and LVS failed. Every tap has its own vias at both ends.

## Clock generator layout

- **Non-overlap at 2.52 ns at ss_cold on the first extraction.** The first placement put the feedback delay stages beside the phase drivers and the comparator clock at the far end of the row, so the delay nets (f1a, f1, f2a, f2, d1, d2) ran the length of the cell on full-height metal3 lanes and carried 6 to 7 fF each against the 2 fF estimated in the schematic. Each delay stage now sits next to the gate it feeds and the comparator clock next to e1, for 2.13 ns against the 2.5 ns row.
