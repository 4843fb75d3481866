# OTA1 noise in the model

The model adds two noise terms at the first integrator's input: kT/C of C1 (4kT/C1 differential, for both phases) and OTA1's noise from a `.noise` run of the OTA1 loop bench in its phase-2 state. That run also holds the series path of C1 in phase 2 (the DAC switch, the right-plate switch and the reference resistor), whose noise integrates to the kT/C1 of phase 2 that the first term already holds. The model bench therefore removes every switch of the first integrator's network and both reference resistors from the `.noise` spectrum, using the contribution that ngspice keeps for each source. The derivation is in the model's docstring.

The switches' noise is thermal and spreads to hundreds of MHz, so it takes 7.6% to 11.5% of the total OTA1 noise but almost nothing in band. It enters the model almost entirely through the part of the total that folds from above fs/2.

| Corner | Switches' share of the total | Total before | Total after | In band (to 78.1 kHz), after |
|---|---|---|---|---|
| tt | 10.4% | 12.9e-9 V2 | 11.6e-9 V2 | 1.18e-10 V2 |
| ss_hot | 11.3% | 16.1e-9 V2 | 14.3e-9 V2 | 1.41e-10 V2 |
| ss_cold | 11.5% | 10.2e-9 V2 | 9.0e-9 V2 | 1.04e-10 V2 |
| ff_cold | 7.6% | 10.8e-9 V2 | 10.0e-9 V2 | 1.02e-10 V2 |

The figures before are those of the CI run of commit d96c1f7, which model bench runs of commit 59f03b5 on 2026-12-24 repeat at tt and ss_hot. The figures after are from model bench runs of commit c58ef33 on 2026-12-24 (`signoff sim signoff/lowfeed.toml model --corner X`). The in-band figure that the bench printed before (1.398e-10 V2 at ss_hot) was slightly low, because the text reader skipped the 10 Hz point. The removed switches take 0.14% of the in-band noise at ss_hot.

| Corner | SNDR before | SNDR after | After, 16 seeds: mean and sigma |
|---|---|---|---|
| tt | 72.85 dB | 72.98 dB | 72.51 and 0.35 dB |
| ss_hot | 71.82 dB | 72.40 dB | 72.27 and 0.38 dB |
| ss_cold | 72.15 dB | 72.57 dB | 72.55 and 0.31 dB |
| ff_cold | 72.81 dB | 72.86 dB | 72.70 and 0.30 dB |

The bench's figure uses seed 1, and the before figures at ss_cold and ff_cold are from the CI run of commit d96c1f7. With the parameters of the runs before, 16 seeds give 72.16 and 0.34 dB at ss_hot, and 72.64 and 0.31 dB at tt. The change moves the 16-seed mean by +0.11 dB at ss_hot and -0.13 dB at tt, inside the standard error of a 16-seed mean (0.09 dB). So the removed noise is too small to move the SNDR. The move of seed 1 at ss_hot (71.82 to 72.40 dB) is mostly a new noise sequence, because the spectrum that shapes it changed. The stretch row (72 dB) now reads met at every corner with seed 1, with 0.40 dB of margin at ss_hot, which is about one seed sigma.
