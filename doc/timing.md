# Run time

Every run below is ngspice 45 on one thread. The machine has 8 cores, and most runs had other
simulations beside them, so the figures are those of a loaded machine, as in CI.

## The final clean-clone run

`.ci/run` on a clean clone of commit 3906f61, with an empty HOME, under `/usr/bin/time`:

| Quantity | Figure |
|---|---|
| Wall time | 2060 s (34.3 minutes) |
| CPU time, user and system, all processes | 7494 s (125 CPU-minutes) |
| `signoff run signoff/int1.toml` | about 1 minute (DRC, LVS, extraction, settle at 4 corners, the planted fault) |
| `signoff run signoff/lowfeed.toml`, spec check | 2022 s |

Each bench of that run, from `tools/bench_times.py` on its build folders (a run's time is from its
deck being written to the last line of its log):

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| int1 | settle | 4 | ff_cold | 0.2 | 0.6 |
| lowfeed | clockgen | 4 | ss_cold | 0.1 | 0.4 |
| lowfeed | comparator | 84 | ss_hot_sample_22 | 0.5 | 14.4 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 6.2 | 48.8 |
| lowfeed | ota1 | 84 | ss_cold_sample_8 | 0.1 | 3.7 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.2 |
| lowfeed | settle | 4 | ff_cold | 0.9 | 2.5 |
| lowfeed | sine | 1 | tt | 30.3 | 30.3 |
| lowfeed | startup | 8 | ff_cold | 6.4 | 23.0 |
| lowfeed | tgate | 4 | ss_cold | 0.0 | 0.0 |

A second clean-clone run, of commit f1dfd05 (docs, tools and the crossings target changed since),
gave the same table of figures in 2298 s wall (38.3 minutes) and 8786 s of CPU time, with the sine
record at 33.1 minutes, the dc bench at 62.7 core-minutes and startup at 25.6. The same machine
therefore moves by about 10% between runs.

The sine record is the long pole. It shared the machine with the other benches for its first ten
minutes or so and then ran alone. Everything else adds up to about 94 core-minutes, so on a machine
with 4 cores the other benches (on 3 cores, about 31 minutes) end inside the sine record and CI
should take about the same 35 minutes. On 2 cores they need about 94 minutes on the one core the
sine record leaves, and CI would take about 100 minutes, close to the 120-minute wall.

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
missed, with 30.3 minutes in the final run. The next step is fewer transistors in the extracted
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
| others | under 30 cycles or AC | under 3 minutes | default |

The sine record cannot run at the loaded rate for its whole length inside CI's 120-minute wall. It
gets 110 minutes, which covers 3.1 s a cycle on average, and in CI it runs alone after the first
ten minutes.
