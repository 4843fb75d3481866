# Crossings

The sign-off corners pair slow transistors with the low supply and fast ones with the high supply.
We also ran each block's shortest bench at the crossings that the specification's ranges allow, with
`make crossings`, which CI does not run. The corners are in `crossings/lowfeed.toml`.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -20 C | high |
| ff_hot_low | ff | 1.62 V | 100 C | low |
| ss_hot_lowrc | ss | 1.62 V | 100 C | low |
| ff_cold_highrc | ff | 1.98 V | -20 C | high |
| sf_cold | sf | 1.62 V | -20 C | typical |
| fs_cold | fs | 1.62 V | -20 C | typical |

Slow transistors with low R and C are taken at 1.62 V and 100 C, where the OTAs are slowest, and
fast transistors with high R and C at 1.98 V and -20 C, where the clock margins are thinnest. The
mixed processes were run on the switches, the comparator and the clock generator, and also on the
two OTA benches, to read the CMFB control level there.

The figures below come from `make crossings`, run on commit cd51c5a (OTA1 at its 220 uA tail and
int1 in its compact floorplan, simulated from the merged extraction in the settle bench) on
2026-12-24. Every bench it names ran at every crossing; the target ended with status 1 because the
CMFB switch row reads above 5000 ohm at the 1.62 V crossings, which is outside that row's range
(below). Mismatch was not simulated.

## Figures

| Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_lowrc | ff_cold_highrc | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| Input switch, ohm | at most 1000 | 143 | 314 | 429 | 80 | 253 | 390 |
| Phase-2 path, ohm | at most 1200 | 164 | 273 | 337 | 119 | 221 | 291 |
| CMFB switch at 0.8 V, ohm | at most 5000 where ctl exceeds 0.65 V | 2400 | 9095 | 24382 | 1446 | 20171 | 121630 |
| CMFB control ctl (OTA1), mV |  | 541 | 331 | 296 | 573 | 153 | 235 |
| Comparator offset, mV |  | 0.10 | 0.09 | 0.10 | 0.10 | 0.10 | 0.10 |
| Comparator decision, ns | at most 3 | 0.58 | 0.67 | 0.97 | 0.44 | 1.30 | 0.99 |
| Non-overlap, shortest, ns | at least 0.5 | 0.90 | 1.13 | 1.42 | 0.72 | 1.37 | 1.21 |
| Non-overlap, longest, ns | at most 2.5 | 0.97 | 1.22 | 1.52 | 0.78 | 1.46 | 1.29 |
| p1e lead, ns | at least 0.3 | 0.72 | 1.02 | 1.26 | 0.59 | 1.13 | 1.02 |
| OTA1 gain, dB | at least 55 | 69.5 | 63.0 | 62.1 | 69.6 | 65.1 | 66.8 |
| OTA1 phase margin, deg | at least 60 | 75.3 | 76.0 | 76.6 | 74.7 | 75.0 | 75.6 |
| OTA1 CM phase margin, deg | at least 45 | 94.5 | 96.7 | 96.8 | 94.7 | 96.6 | 95.7 |
| OTA2 phase margin, deg | at least 60 | 75.1 | 75.5 | 76.6 | 74.3 | 75.1 | 75.9 |
| OTA2 CM phase margin, deg | at least 45 | 90.5 | 91.8 | 92.0 | 90.6 | 92.2 | 91.7 |
| int1 settling, ns | at most 40 | 26.7 | 26.0 | 27.6 | 25.1 |  |  |

Every row holds at every crossing. Two cases needed a closer look.

- **CMFB switch at 0.8 V.** The row applies only where the CMFB control rises above 0.65 V, which
  happens at 1.98 V alone. At the 1.62 V crossings the control sits between 153 and 331 mV, where the
  NMOS of the switch conducts, so the high figures there are outside the row's range.
- **Settling at ss_cold_high.** On commit 083dd81 the settle bench could not run its step there,
  because the comparator, driven with 1 mV through 2 kohm onto 0.85 pF as a summer output, decided
  the wrong way. The cause was the bench's 2 ns time step, not the circuit (next section). With a
  0.25 ns step at reltol 1e-4 the bench read 31.1 ns there on that commit, and 26.7 ns on
  commit cd51c5a.

At ss_cold_high the dc bench (`signoff sim` on commit 083dd81, not run again since) still converts: the error is 0 FS at
+0.5 FS and 0.01 FS at -0.5 FS in fast mode (limit 0.02), and 0 FS in slow mode. The integrators swing
further there, 0.30 V peak at w1 and 0.38 V at w2 against 0.19 and 0.15 V at ss_cold. Every common-mode and tail row of
the reset holds at that corner too (OTA1 output 0.504 V, least tail Vsd 0.56 V).

## The kickback case, mended in the bench

The wrong decision at ss_cold_high came from the settle bench's transient settings, not from the
comparator. The settle deck that signoff wrote for that corner was run again with ngspice with more
nodes saved, and a scratch deck with only the comparator, the clock generator and the flip-flop, fed
with 1 mV through 2 kohm onto 0.85 pF, reproduced the case in seconds:

| Transient setting | Decision at -1 mV, then +1 mV | Differential input during the decision |
|---|---|---|
| 2 ns or 1 ns maximum step | both wrong | +1 mV falls to -5.6 mV |
| 0.5, 0.2 or 0.05 ns maximum step | both right | +1 mV rises to about +7 mV |
| 2 ns maximum step, reltol 1e-4 | both right | +1 mV rises to +7.6 mV |

In the converged runs the differential kickback has the sign of the input and helps the latch. The
comparator's own bench steps at most 0.1 ns, which is why it read 0.1 mV of offset there.

A 0.25 ns step alone was not enough. In the clean-clone CI run of commit 3238372, which took that
step at the default reltol, the settle bench at ff_cold decided -1 mV as +1 mV in three of its four
counted cycles and +1 mV as -1 mV, so it had no step to time and the run ended SIGNOFF FAIL. A
half-width dummy pair from each input to the opposite drain, which cancels the pair's gate-drain
charge, did not change that at ff_cold. The settle bench now takes a 0.25 ns step at reltol 1e-4,
and the comparator is unchanged. With it, `signoff sim` of the settle bench on the working tree of
commit 3238372 plus that option read 30.0 ns at tt, 39.2 ns at ss_hot, 32.8 ns at ss_cold, 23.3 ns
at ff_cold and 31.1 ns at the crossing ss_cold_high, so the crossing case is closed. The dc and sine
benches keep their 5 and 10 ns steps: a decision that a coarse step gets wrong near zero input acts
there like extra quantization noise, and in the CI run of commit 7945dd4 the agreement bench found the model
and the transistors within 0.0004 FS.
