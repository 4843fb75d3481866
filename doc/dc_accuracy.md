# DC accuracy

Lowfeed is read for its DC value. At a DC input x (in FS), the mean of the bitstream is

    mean(v) = (1 + eps) x + e

where e is the input-referred offset and eps the gain error. One C1 a side samples the input in phase 1 and takes the DAC charge in phase 2, so a mismatch of C1 gives no gain error. Each C1 also sees the same common mode in both phases (0.35 V from the input and from the DAC pair, against refn on its right plate), so a mismatch between the P and N sides gives no offset either. What remains is OTA1's offset, which reaches the input nearly one for one, and a small gain error from the resonator.

## Offset of the first integrator

In phase 1 the bottom-plate switch holds each C1 right plate at refn. In phase 2 the plate joins the summing node, which OTA1 holds at refn plus or minus half of its differential input vid = v(sp) - v(sn). The P-side C1 (into sn) therefore moves C1 (inp - vdacp + v(sn) - refn) into Ci1 instead of C1 (inp - vdacp). Cg's right plate also starts at refn, so it adds the same error scaled by Cg, and so does every capacitance Cr that hangs on the right-plate nets (wiring to the substrate and to the summing nodes, the switches' junctions), because it too swings from refn to the summing node. Differentially:

    Ci1 (w1[n+1] - w1[n]) = C1 (x - FS v - vid) - Cg (w2 + vid) - Cr vid

The charge that Ci1 and the summing node's own parasitics hold in phase 1 comes back in phase 2, because the same OTA holds the same offset in both phases. At DC, vid = Vos + w1/A1, where Vos is OTA1's input offset (the vid at which its output is balanced). The w1/A1 part is the leakage p1 and the gain error m1 of the model, and w1 averages near zero at DC. The input-referred offset of the first integrator is therefore

    e1 = -(1 + (Cg + Cr)/C1) Vos

Cg's share is g1/a1, 0.0064 as planned and 0.0073 with the g1 and a1 that the model bench measures at ss_hot. The extracted int1 puts about 77 fF on each C1 right-plate net and 31 fF on each Cg right-plate net, besides the 110 fF that lies across C1 and adds to it, so (77 + 31)/2000 puts Cr/C1 near 0.054 before the switches' junctions are counted. Cr carries no signal charge, so it moves neither a1 nor the gain.

`tools/offset_share.py` measures the whole factor on the extracted int1. It reruns the model bench's block transient with a source of +10 mV and then -10 mV between sp and the gates of OTA1's P-input fingers, and fits the first integrator's offset each time, as the model bench does. A source of +10 mV is an OTA with Vos = -10 mV. On the model bench runs of 2026-12-24 (commit 603bfe2) it gave:

| Corner | Fitted offset, +10 mV | Fitted offset, -10 mV | 1 + (Cg + Cr)/C1 |
|---|---|---|---|
| ss_hot | +10.696 mV | -10.577 mV | 1.064 |
| ss_cold | +10.798 mV | -10.625 mV | 1.071 |

So the sign of e1 is as derived, and the factor is 1.06 to 1.07 rather than 1.0064. The OTA1 bench holds the schematic network without the right-plate wiring, so its `offset_mv` uses 1 + g1/a1 and reads about 6% low on today's layout. The bench's `ota1_offset_mv` is the OTA's own figure and needs no factor.

## Through the loop at DC

Averaged over a long record, the change of each state divided by the record length goes to zero, and the model's equations give

    p1 w1 = (1 - m1) (a1 (x + e1 - v) - g1 w2)
    p2 w2 = (1 - m2) a2 (w1 + e2)

so that

    mean(v) = x + e1 + p1 e2 / (a1 (1 - m1)) - gamma w2
    gamma   = g1/a1 + p1 p2 / (a1 a2 (1 - m1)(1 - m2))

Note that m1 scales a1, the DAC's a1 and g1 alike, so it gives no gain error. The resonator gives the loop filter a finite DC gain (c2/gamma, about 1250 from the summer input to the comparator), so the mean of w2 does not vanish. The summer sets it: mean(w2) = (mean(y) - x - c1 mean(w1)) / c2, with y the comparator input referred to x. With the comparator's mean gain kq at DC, mean(w2) is close to r x with r = (1/kq - 1)/c2, which gives the gain error and the offset terms:

    eps = -gamma r                      (+ a1/a1dac - 1 where the two coefficients differ)
    e   = e1 + (g1/a1) Vc / (k c2) - (g1/a1)(c1/c2) e2

Vc is the comparator offset at its own input and k the summer gain from x to it. e2 is OTA2's offset referred to w1, which reaches the input at g1/a1 (c1 = c2).

| Source | Input-referred offset | Size |
|---|---|---|
| OTA1 offset Vos | -(1 + (Cg + Cr)/C1) Vos | sigma 1.00 mV times 1.06 to 1.07, below |
| Comparator offset Vc | Vc g1 / (a1 c2 k) = Vc/62 at ss_hot | 0.18 mV for the 11.0 mV worst comparator sample of the CI run of commit d96c1f7 |
| OTA2 offset | about 0.007 of it | not simulated, OTA2 has no mismatch bench |
| Systematic charge injection | the chop bench's unchopped half, (A + B)/2 at zero input, no mismatch | 85 to 97 uV over the corners (the chop line of `make corners` on commit 37c6675); the model bench's fitted offset read 36 to 56 uV in the CI run of commit d96c1f7, because a fit of a 40-cycle block transient is not a whole-modulator reading |
| Mismatch of the switches' charge injection | not derived | not simulated |

The gain error as planned follows from r alone. Model runs with `python3 -m lowfeed.model --gain-error --samples 131072` (25 DC levels from -0.6 to +0.6 FS, seeds 1 and 2) on a parameter file of the planned loop (`model.ideal()` with kT/C noise of C1 and C2 at 27 C, and both OTA gains set) give r = 0.101 (printed as `w2_slope`) and eps = -644 ppm, and the levels stay within 7e-5 FS of the fitted line. The resonator's term g1/a1 r is the whole of it at any OTA gain the design reaches.

## Check against the model

The model is the loop's difference equations, so the averaged equations above hold in it exactly, and what the check shows is how r and gamma move with the OTA gains. Both OTAs were set to the same gain in each run.

| OTA gain | eps, model | r, model | -gamma r with the model's r | -gamma r with r = 0.101 |
|---|---|---|---|---|
| infinite | -644 ppm | 0.1009 | -645 ppm | -646 ppm |
| 1000 | -642 ppm | 0.1001 | -641 ppm | -647 ppm |
| 300 | -629 ppm | 0.0980 | -628 ppm | -648 ppm |
| 100 | -601 ppm | 0.0922 | -599 ppm | -657 ppm |
| 30 | -597 ppm | 0.0793 | -596 ppm | -760 ppm |

Down to a gain of 300 the fixed r predicts the model within 3%, and at OTA1's lowest sample gain (58.5 dB, 841) within about 1%. Below 100 the leakage term of gamma grows as 1/A^2, but r falls about as fast, so the model's gain error barely moves. The fixed r overstates it there.

The comparator term was checked the same way. The planned loop with a summer gain of 0.0577 and Vc = +30 mV and -30 mV, at 0.0037 FS (four seeds of 2^17 samples), moved the mean by +8.316e-4 FS and -8.316e-4 FS, against 8.319e-4 FS from the formula. The model's own offset term (`offset_v`) is e1 directly, and the agreement tests show it moving the mean one for one.

With the coefficients that the model bench measures, the a1 against a1dac term joins the resonator's. The model bench runs of 2026-12-24 at each corner (after the noise change, commit c58ef33), with `--gain-error` run on the parameters they wrote, give:

| Corner | g1/a1 | a1/a1dac - 1 | eps, model |
|---|---|---|---|
| tt | 0.0071 | -280 ppm | -972 ppm |
| ss_hot | 0.0073 | -320 ppm | -1028 ppm |
| ss_cold | 0.0074 | -400 ppm | -1099 ppm |
| ff_cold | 0.0069 | -1000 ppm | -1688 ppm |

The difference between a1 and a1dac comes from the fit of the 40-cycle block transient, and its cause has not been traced. The DAC switch to refp is wider than the one to refn, so the charge they leave on C1 as they open depends on the decision, which would look like this. No transistor run has measured a DC gain error to this resolution, because the dc bench's 200 bits resolve 0.01 FS.

## Spread over mismatch

The OTA1 loop bench holds two copies of the first integrator's loop, one in the phase-1 switch state and one in the phase-2 state, and each draws its own mismatch. Its operating point closes OTA1's DC loop at unity through the 1e12 H helpers, so the summing nodes of each copy sit apart by Vos A/(1 + A). At DC both copies are the same circuit, since the switches only change which capacitors hang on the nodes, so the two are independent samples of one OTA. The modulator has one OTA1, so the bench takes the phase-2 copy alone. That copy holds C1 and Cg on its summing node, the state in which the offset enters the loop, and its operating point is the one the bench already reports for the input common mode and the current. Averaging the two copies would halve the variance, and taking the larger of the two would inflate it.

The bench prints:

| Figure | Meaning |
|---|---|
| `ota1_offset_mv` | Vos of the phase-2 copy, mV |
| `ota1_offset_ph1_mv` | Vos of the phase-1 copy, mV, as a check of the spread |
| `offset_mv` | -(1 + g1/a1) Vos, mV at the input, without Cr |
| `offset_ppm` | `offset_mv` in ppm of FS (0.5 V) |
| `gain_error_ppm` | -gamma r with this sample's OTA1 gain, OTA2 taken at the same gain, g1/a1 = 0.0064 and r = 0.101 |

The run `signoff sim signoff/lowfeed.toml ota1 --corner ss_hot,ss_cold --samples 40 -j 2` of 2026-12-24 at commit bac5ca5 (OTA1 schematic with the extracted loads) gave the figures below. A repeat at ss_hot after the figures moved to the end of the bench (commit 523ecad) gave the same values in every sample.

| Figure | Corner | Mean | Sigma | Worst |
|---|---|---|---|---|
| offset_mv | ss_hot | +0.102 mV | 1.00 mV | -2.456 mV |
| offset_mv | ss_cold | +0.102 mV | 0.97 mV | -2.395 mV |
| ota1_offset_mv | ss_hot | -0.102 mV | 1.00 mV | +2.441 mV |
| ota1_offset_mv | ss_cold | -0.102 mV | 0.97 mV | +2.379 mV |
| ota1_offset_ph1_mv | ss_hot | +0.058 mV | 1.24 mV | |
| ota1_offset_ph1_mv | ss_cold | +0.066 mV | 1.21 mV | |
| gain_error_ppm | ss_hot | -646.5 ppm | 0.02 ppm | -646.5 ppm |
| gain_error_ppm | ss_cold | -646.4 ppm | 0.01 ppm | -646.5 ppm |

The two copies are uncorrelated (-0.04), and their variances differ by a factor of 1.5, inside the 95% bounds (0.53 to 1.89) of two 40-sample variances. Each sample draws the same devices at both corners (the offsets of one sample at ss_hot and ss_cold correlate at 0.999 and differ by at most 0.10 mV), so the two corners differ by temperature alone. Without mismatch the offset is below 1e-10 mV.

With the factor of the extracted int1, the offset's sigma is 1.06 mV (0.21% of FS) at ss_hot and 1.04 mV at ss_cold, and the worst sample reads 2.60 mV (0.52% of FS). The sigma alone is twice the 0.1% of FS at which the architecture's list of later modes (Lowfeed architecture, section Modes and views after the drawing) calls for a chopped mode. The gain error does not move with mismatch, because OTA1's gain enters it only through p1 p2.

## What was not run

- No transistor modulator was run with mismatch. The sign and the factor of e1 were checked on the block transient only, with a source in series with OTA1's input, at ss_hot and ss_cold.
- The offset of OTA2 and the mismatch of the switches' charge injection were not simulated.
- The comparator term uses the worst sample of the comparator's own 40-sample run in the CI run of commit d96c1f7, which was not repeated here.

## After the resize of OTA1

The runs above were made before OTA1's input pair was doubled (32 fingers a side) for the first integrator's settling margin. In the clean-clone CI runs of commits 521e079, 60e79e0 and f53a2e9, which read the same, the same bench gives an input-referred offset with a sigma of 0.79 mV at ss_hot and 0.75 mV at ss_cold (worst sample 1.87 mV), against 1.00 and 0.97 mV before; the datasheet holds the table of the last. The gain error, -646 ppm as planned and -982 to -1053 ppm with the measured coefficients at ss_hot and ss_cold, did not move. The factor of the right-plate parasitics was not measured again on the redrawn int1.

A second view of the same spread comes from the offset bench of the whole extracted int1 (`benches/int1_offset.sp`, zero input and an alternating DAC, so the switches' charge injection and their mismatch are in it too). Its 40 samples at ss_hot (`make extraction` on commit 79046d7) read a sigma of 0.81 mV on the merged extraction and 0.76 mV on the schematic, close to the OTA1 bench's figure, so the mismatch of the switches adds little.
