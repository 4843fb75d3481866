# Run time

Every run below is ngspice 45 on one thread. The machine has 8 cores, and most runs had other
simulations beside them, so the figures are those of a loaded machine, as in CI.

## The final clean-clone run

`.ci/run` on a clean clone of commit d96c1f7, with an empty HOME, under `/usr/bin/time`. Both
configurations ended SIGNOFF PASS.

| Quantity | Figure |
|---|---|
| Wall time | 2768 s (46.1 minutes) |
| CPU time, user and system, all processes | 13270 s (221 CPU-minutes) |
| `signoff run signoff/int1.toml` | about 1.5 minutes (DRC, LVS, extraction, settle at 4 corners, the planted fault) |
| `signoff run signoff/lowfeed.toml`, spec check | 2485 s |
| `signoff run signoff/lowfeed.toml`, the three planted faults | 214 s |

Each bench of that run, from `tools/bench_times.py` on its build folders (a run's time is from its
deck, or a command's command line, being written to the last line of its log):

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| int1 | settle | 4 | ff_cold | 0.6 | 2.1 |
| lowfeed | agree | 4 | ff_cold | 10.5 | 33.1 |
| lowfeed | clockgen | 4 | ss_cold | 0.2 | 0.6 |
| lowfeed | comparator | 84 | ss_hot_sample_22 | 0.7 | 17.8 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 7.8 | 61.8 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 2.8 | 2.8 |
| lowfeed | model | 4 | ff_cold | 2.5 | 7.1 |
| lowfeed | ota1 | 84 | ff_cold | 0.1 | 4.1 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.3 |
| lowfeed | settle | 4 | ff_cold | 2.7 | 9.7 |
| lowfeed | sine | 1 | tt | 37.0 | 37.0 |
| lowfeed | startup | 8 | ff_cold | 7.3 | 29.9 |
| lowfeed | tgate | 4 | ss_hot | 0.0 | 0.0 |

A last clean-clone run, of commit a2629a0 (only the docs, the pending list and the wording of the
results-table tool changed since d96c1f7), also ended SIGNOFF PASS for both configurations, in
2956 s wall (49.3 minutes) and 14130 s of CPU time.

The agreement bench runs its two transistor records side by side, so its CPU time is about 1.7
times its wall time, and the flow runs on two threads. Two earlier clean-clone runs of this round
gave about the same times: commit 7945dd4 took 2716 s wall and 12152 s of CPU time (both
configurations SIGNOFF PASS, sine record 36.6 minutes), and commit 3238372 took 2634 s and 12833 s
and ended SIGNOFF FAIL, because its settle bench had no DAC step to time at ff_cold (see the design
failures). The run before this round, of commit 3906f61, took 2060 s and 7494 s, so the model, the
agreement bench, the decimator and its flow added about 10 minutes of wall time and 95 CPU-minutes.

The sine record is still the long pole, and CI now misses its 30-minute aim by about 16 minutes.
Everything else adds up to about 185 core-minutes, faults included. On 8 cores those end inside
the sine record. On 4 cores the other benches need about 62 minutes on the three cores the sine
record leaves, so CI would take about 65 minutes. On 2 cores they need about 185 minutes on one
core, and CI would pass the 120-minute wall. Such a machine needs the sine record shortened first
(fewer transistors in the extracted int1, see below) or the dc and startup benches trimmed.

## The extracted first integrator

Every modulator bench now simulates the extracted int1. Magic extracts one transistor a finger,
so the int1 netlist holds 328 transistors against 77 in its schematic, and about 600 wiring
capacitors. A 67.5-cycle cut of the dc deck at tt (16.25 cycles of reset) took 35.9 s of analysis
with the schematic and 66.8 s with the extracted int1, 0.53 and 0.99 s a cycle, with one to four
other runs beside each. Time steps and Newton iterations were the same (7024 and 7135 accepted
points), so the extra time is the cost of each iteration.

## The sine record

The plan aims at 25 minutes. The record is 2129 cycles (16.25 of reset, 64 settling cycles, 2048
counted). We tried these on the 67.5-cycle cut at tt:

| Change | Analysis time | Accepted points, iterations | Used |
|---|---|---|---|
| none, schematic int1 (KLU) | 35.9 s | 7024, 46084 | |
| clock generator without its second input inverter | 35.9 s | 7008 | no, nothing saved |
| `.tran` step of 20 ns instead of 5 ns | 36.7 s | 6464, 44611 | no |
| Gear integration | 62.8 s (wall) | | no, slower |
| default solver instead of KLU | 45.5 s (wall) | | no, slower |
| none, extracted int1 (KLU) | 66.8 s | 7135, 46240 | this is the deck |
| abstol = 1e-10 | 85.4 s, 4 runs at once | 7148, 46199 | no |
| vntol = 1e-5 | 92.7 s, 4 runs at once | 7127, 45345 | no |
| trtol = 10 | 80.9 s, 4 runs at once | 6326, 40656 | no, see below |

A looser `trtol` is the only option that cuts the work, by 12% in iterations, and an earlier
record at trtol = 20 lost a cycle, so the deck keeps the default tolerances. The clock generator
is not where the time goes: removing one of its stages changed nothing. The 25-minute target is
missed, with 37.0 minutes in the final run (30.3 minutes in the run of commit 3906f61, when fewer
benches ran beside it). The next step is fewer transistors in the extracted
netlist, for example OTA1's sinks and tail drawn with fewer, wider fingers once their replicas in
the bias cell follow.

Earlier figures, from the first cut with the schematic int1: the sine record took 38 to 42
minutes of a 45 to 51 minute CI on this kind of machine, and 20 of 21 minutes on another machine of
the same kind, so the figures move by a factor of two between machines. KLU gave the same 200 bits
as the default solver on the dc record, 17% sooner.

## Time-outs

Each bench's `minutes` comes from its rate on a loaded machine. With 9 runs at once the schematic
modulator took 3.0 s a cycle in fast mode and 3.6 s in slow mode, and the extracted int1 adds a
factor of 1.86.

| Bench | Longest record | At the loaded rate | minutes |
|---|---|---|---|
| dc | 217.5 cycles | 20 to 24 minutes | 40 |
| startup | 30 us, 300 fast cycles | 28 minutes | 45 |
| sine | 2129 cycles | 199 minutes | 110 |
| model | 56 cycles of the blocks, two AC runs, one `.noise` | 3 to 6 minutes | 20 |
| agree | the model's block runs, then two 217.5-cycle records side by side | 25 to 30 minutes | 45 |
| flow | the stock flow on two threads | 3 minutes in CI | 15 |
| settle | 26.5 cycles at a 0.25 ns step and reltol 1e-4 | under 5 minutes | default |
| others | under 30 cycles, AC, or logic | under 3 minutes | default |

The sine record cannot run at the loaded rate for its whole length inside CI's 120-minute wall. It
gets 110 minutes, which covers 3.1 s a cycle on average, and in CI it runs alone after the first
ten minutes.
