# Run time

Every run below is ngspice 45 on one thread. The machine has 8 cores, and most runs had other
simulations beside them, so the figures are those of a loaded machine, as in CI.

## The datasheet conditions of start-up and power-down

`.ci/run` ran on a clean clone of commit 89a4b43, with an empty HOME and CI=true, under
`/usr/bin/time`, on 2026-12-25 from 15:01 to 15:56, with nothing else of ours running beside it.
It is our first clean-clone run on the cross-coupled chopper of commit 2c8d6ba and its run-time cuts.
Every modulator bench simulated the six drawn cells extracted. It ended SIGNOFF PASS in all seven
configurations (lowfeed 66 of 66 spec items and 4 planted faults, int1, int2, quantizer, bias,
clockgen, inchop), with 143 tests passed and no antenna violation, exit 0. It ran once more on a
clean clone of commit c144886, which adds the tables and notes of the first run and the two table
scripts that CI does not run, in the same way on the same machine from 16:07 to 17:21, with the
same verdicts, and each configuration's table of figures came out byte for byte as in the first.
The machine ran the benches more slowly the second time (the sine record 1.41 times and the flow
1.2 times as long), with no other work of ours beside it.

| Quantity | 89a4b43 | c144886 | cd653cf | Budget of the plan |
|---|---|---|---|---|
| Wall time | 3282 s (54.7 minutes) | 4416 s (73.6 minutes) | 10126 s (168.8 minutes) | 25 minutes: missed |
| CPU time, user and system, all processes | 17891 s (298.2 CPU-minutes) | 25120 s (418.7 CPU-minutes) | 60471 s (1007.9 CPU-minutes) | 150 CPU-minutes: missed |
| Longest single run, the sine record | 45.9 minutes | 64.6 minutes | 96.7 minutes | 22 minutes: missed |
| `signoff run signoff/lowfeed.toml`, spec check | 2766 s | 3891 s | | |
| `signoff run signoff/lowfeed.toml`, the planted faults | 476 s (four) | 476 s (four) | | |

In the first run the machine ran the benches about twice as fast as the one of the cd653cf run (the flow, which
holds no circuit, 3.5 against 4.9 minutes; the sine record, dc, settle, agree and modechange 1.9
to 2.1 times as fast, the model bench 1.7), so the cuts of commit 2c8d6ba cannot be read off the
wall time alone. The startup bench is back at its cost before the chopper (19.3 run-minutes in
all, 3.8 at the longest), and the chop records with 64-bit halves took 21.0 run-minutes against
54.6. The sums come to 281 run-minutes (399 in the second run). The sine record ended the spec check, and the faults ran
after it. On a machine of the cd653cf run's speed the same work would take about 110 minutes of
wall time, inside CI's 120-minute wall by little; CI's own run of the landing of commit 618637c
passed in 5645 s (94 minutes).

Each bench of both runs, from `tools/bench_times.py` on their build folders (the longest run named
is the first run's):

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min | c144886 longest, min | c144886 sum, min |
|---|---|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 11.3 | 41.8 | 15.7 | 59.7 |
| lowfeed | chop | 4 | ss_hot_sample_2 | 6.2 | 21.0 | 7.8 | 27.8 |
| lowfeed | clockgen | 4 | ss_cold | 0.2 | 0.7 | 0.2 | 0.8 |
| lowfeed | comparator | 84 | ss_hot_sample_22 | 0.7 | 27.8 | 1.0 | 34.5 |
| lowfeed | dc | 12 | ss_hot_slow_1_xin_0.5 | 7.2 | 67.0 | 10.7 | 100.1 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 3.5 | 3.5 | 4.2 | 4.2 |
| lowfeed | modechange | 2 | ss_cold_to_slow_1 | 8.1 | 15.2 | 10.3 | 20.6 |
| lowfeed | model | 4 | ff_cold | 2.0 | 7.0 | 3.7 | 12.3 |
| lowfeed | ota1 | 84 | ss_cold_sample_25 | 0.2 | 6.7 | 0.2 | 8.3 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.3 | 0.2 | 0.4 |
| lowfeed | powerdown | 4 | ss_hot | 0.5 | 1.9 | 0.9 | 2.8 |
| lowfeed | settle | 4 | ss_hot | 3.4 | 12.4 | 4.9 | 18.9 |
| lowfeed | sine | 1 | tt | 45.9 | 45.9 | 64.6 | 64.6 |
| lowfeed | startup | 8 | tt | 3.8 | 19.3 | 6.1 | 29.9 |
| lowfeed | tgate | 4 | ss_cold | 0.0 | 0.0 | 0.0 | 0.0 |
| lowfeed | wakeup | 2 | ss_cold_slow_0 | 1.5 | 2.9 | 2.3 | 4.4 |
| int1 | settle | 4 | tt | 0.8 | 2.5 | 0.9 | 3.0 |
| int2 | int2_settle | 4 | ss_cold | 0.6 | 1.6 | 0.6 | 1.9 |
| quantizer | quantizer_decision | 4 | tt | 0.5 | 1.4 | 0.5 | 1.8 |
| bias | bias_wake | 4 | ss_hot | 0.1 | 0.3 | 0.1 | 0.2 |
| clockgen | clockgen | 4 | ss_hot | 0.6 | 2.0 | 0.8 | 2.3 |
| inchop | inchop | 4 | tt | 0.0 | 0.1 | 0.2 | 0.4 |

## The chopped mode and the mode change

`.ci/run` ran once on a clean clone of commit cd653cf, with an empty HOME and CI=true, under
`/usr/bin/time`, on 2026-12-25 from 03:43, on the same machine kind as the f30c106 run below. Every
modulator bench simulated six drawn cells extracted, the chopper among them. It ended SIGNOFF FAIL for lowfeed, whose spec check passed 64 of 66 items: the startup bench's eight runs (rows `startup` and `startup_slow`) had not finished after their 50-minute time-outs. The four planted faults were caught, the other six configurations (int1, int2, quantizer, bias, clockgen, inchop) ended SIGNOFF PASS, and `.ci/run` exited 2. Other simulations of ours ran beside the run's last 40 minutes.

| Quantity | cd653cf | f30c106 | Budget of the plan |
|---|---|---|---|
| Wall time | 10126 s (168.8 minutes), of which about 50 were the startup runs' time-outs | 7111 s (118.5 minutes) | 25 minutes: missed |
| CPU time, user and system, all processes | 60471 s (1007.9 CPU-minutes), of which about 400 were the startup runs | 38274 s (637.9 CPU-minutes) | 150 CPU-minutes: missed |
| Longest single run, the sine record | 96.7 minutes | 103.2 minutes | 22 minutes: missed |

The sine record lost 48 of its 64 settling cycles and takes the next stage's flip-flop as its
1.7 fF D-pin load, which 50-cycle runs at tt put at 6.5% of a cycle's time (142.7 s against
152.7 s, three runs side by side), and it ran 96.7 minutes against 103.2. Everything but the startup
bench had ended by 122 minutes into the run, 23 minutes after the sine record. The startup bench's
fast-mode runs ended after 3 s with a cut log, and its slow-mode runs ran over 35 CPU-minutes each
(3.2 before) until their time-out: the first chopper left its outputs floating in every phase 2,
which made the supply ramp crawl (the design failure notes have the runs). Commit 2c8d6ba mends
the chopper; on it, a `signoff sim` of the startup bench at tt took 8.8 minutes in fast mode and
3.2 in slow mode, as before the chopper, and met both rows (0.29 and 2.76 us).

Each bench of this run, from `tools/bench_times.py` on its build folders:

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 21.6 | 77.4 |
| lowfeed | chop | 4 | ss_hot_sample_2 | 15.0 | 54.6 |
| lowfeed | clockgen | 4 | ss_hot | 0.5 | 1.3 |
| lowfeed | comparator | 84 | ss_hot_sample_19 | 1.8 | 63.6 |
| lowfeed | dc | 12 | tt_slow_1_xin_0.5 | 15.2 | 153.9 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 4.9 | 4.9 |
| lowfeed | modechange | 2 | ss_cold_to_slow_1 | 17.4 | 33.6 |
| lowfeed | model | 4 | ss_cold | 3.4 | 12.9 |
| lowfeed | ota1 | 84 | ff_cold | 0.3 | 12.5 |
| lowfeed | ota2 | 4 | ss_cold | 0.2 | 0.7 |
| lowfeed | powerdown | 4 | ff_cold | 0.9 | 3.4 |
| lowfeed | settle | 4 | ss_hot | 6.4 | 25.0 |
| lowfeed | sine | 1 | tt | 96.7 | 96.7 |
| lowfeed | startup | 8 | slow-mode runs | 50 (time-out) | about 200; the fast-mode runs ended after 3 s with a cut log |
| lowfeed | tgate | 4 | ff_cold | 0.0 | 0.0 |
| lowfeed | wakeup | 8 | ss_hot_slow_1 | 4.4 | 28.6 |
| int1 | settle | 4 | ss_hot | 2.4 | 5.3 |
| int2 | int2_settle | 4 | ss_hot | 0.9 | 3.1 |
| quantizer | quantizer_decision | 4 | ss_hot | 0.8 | 2.3 |
| bias | bias_wake | 4 | ff_cold | 0.2 | 0.5 |
| clockgen | clockgen | 4 | ss_hot | 1.4 | 3.9 |
| inchop | inchop | 4 | ff_cold | 0.1 | 0.2 |

The new benches: chop (4 runs at ss_hot, each a 218-cycle record with 100-bit halves beside the
block runs on a second thread, 15.0 minutes at the longest), modechange (2 runs at ss_cold, 17.4
minutes at the longest) and the chopper's own bench (0.2 minutes in all). The chop records ran
alongside the agreement bench, and both use two threads a run, so up to twelve processes shared the
eight cores while they ran.

After this run, commit 2c8d6ba cuts more, measured by single-bench runs and not by a whole CI run:
every modulator bench takes the flip-flop as its pin load (6.5% of a cycle), the chop halves are 64
bits (the record is 146 cycles against 218; a `signoff sim` of the four ss_hot seeds on commit
2178701 took 6.3 minutes at the longest and 25.0 in all, against 15.0 and 54.6 in this run), and
the wake-up rows run in CI at ss_cold alone, with the other corners in `make corners` (about 22
run-minutes fewer). With the startup bench back at its old cost, an estimate from this run's sums
puts the work at about 580 run-minutes, the sine record's 97 included, against 612 in the f30c106
run, so the work beside the sine record fits seven cores inside it (about 69 minutes), and the wall
time should fall back to the sine record plus the planted faults and the set-up, about 113 minutes
on this machine kind. That is an estimate, not a run: it leaves about 7 minutes inside CI's
120-minute wall, and the budget of the plan (25 minutes, 150 CPU-minutes) stays missed by a factor
of four.

## Power-down, the drawn bias cell and clock generator

`.ci/run` ran once on a clean clone of commit f30c106, with an empty HOME and CI=true, under
`/usr/bin/time`, on 2026-12-24 from 21:57 to 23:56, on the machine kind of the d2deab0 run below
(the one that ran every bench 3.0 to 3.4 times as long as the run of cffae14). Every modulator bench
simulated all five drawn cells extracted. It ended SIGNOFF PASS in all six configurations (lowfeed
58 of 58 spec items and 4 planted faults, int1, int2, quantizer, bias, clockgen), with 135 tests
passed and no antenna violation, exit 0.

| Quantity | f30c106 | d2deab0, same machine kind | Budget of the issue | Budget of the plan |
|---|---|---|---|---|
| Wall time | 7111 s (118.5 minutes) | 4975 s (82.9 minutes) | 30 minutes: missed | 25 minutes: missed |
| CPU time, user and system, all processes | 38274 s (637.9 CPU-minutes) | 28542 s (475.7 CPU-minutes) | 150 CPU-minutes: missed | the same |
| Longest single run, the sine record | 103.2 minutes | 75.1 minutes | 25 minutes: missed | 22 minutes: missed |
| `signoff run signoff/lowfeed.toml`, spec check | 6206 s | 4519 s | | |
| `signoff run signoff/lowfeed.toml`, the planted faults | 846 s (four) | 413 s (three) | | |

The run ended 1.5 minutes inside CI's 120-minute wall, and the sine record used 103.2 of its 120
minutes. Both margins are too thin for a machine a few per cent slower, so the run time must come
down before any more benches or cells are added. The faults ran after the sine record, and the
uncrossed-Cg fault ran its four model corners one after another (about 3.5 minutes each), which
put 14 minutes of faults after the 103 minutes of the spec check.

Each bench of this run, from `tools/bench_times.py` on its build folders, against the d2deab0 run:

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min | d2deab0 sum, min |
|---|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 19.9 | 75.3 | 66.0 |
| lowfeed | clockgen | 4 | tt | 0.7 | 2.2 | 1.3 |
| lowfeed | comparator | 84 | ss_hot_sample_8 | 2.5 | 89.2 | 46.1 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 16.8 | 168.0 | 141.3 |
| lowfeed | decimator | 1 | tt | 0.1 | 0.1 | 0.1 |
| lowfeed | flow | 1 | tt | 6.0 | 6.0 | 6.3 |
| lowfeed | model | 4 | ss_cold | 4.8 | 18.6 | 17.8 |
| lowfeed | ota1 | 84 | ss_cold_sample_9 | 0.3 | 15.6 | 12.0 |
| lowfeed | ota2 | 4 | ff_cold | 0.4 | 0.9 | 0.7 |
| lowfeed | powerdown (new) | 4 | ff_cold | 1.0 | 3.7 | |
| lowfeed | settle | 4 | ff_cold | 7.8 | 29.3 | 20.6 |
| lowfeed | sine | 1 | tt | 103.2 | 103.2 | 75.1 |
| lowfeed | startup | 8 | ff_cold | 10.2 | 51.9 | 45.7 |
| lowfeed | tgate | 4 | tt | 0.0 | 0.0 | 0.1 |
| lowfeed | wakeup (new) | 8 | ff_cold_slow_0 | 3.9 | 30.1 | |
| int1 | settle | 4 | tt | 2.6 | 6.5 | 3.8 |
| int2 | int2_settle | 4 | ss_hot | 1.2 | 3.7 | 2.2 |
| quantizer | quantizer_decision | 4 | ff_cold | 1.3 | 3.2 | 2.3 |
| bias | bias_wake (new) | 4 | tt | 0.3 | 0.7 | |
| clockgen | clockgen (new) | 4 | ss_hot | 1.4 | 4.3 | |

The flow, which holds no circuit, ran as long as in the d2deab0 run (6.0 against 6.3 minutes), so
the machines were of one speed and the rise is the work. The benches that hold the modulator ran
1.14 to 1.42 times as long (sine 1.37, settle 1.42, dc 1.19, agree and startup 1.14), and the
comparator bench, which holds the clock generator and a comparator alone, 1.93 times. The new
benches add 38 run-minutes. The sums come to 612 run-minutes, so on 2 cores this work would take
about 5 hours.

Before the CI run, 50 modulator cycles at tt (`make cycles`, on the working tree of commit
c9075a8) took 139.6 s with every block extracted and 100.2 s with every block a schematic, the two
side by side. Two more runs, each in a copy of the project with one layout key removed, took 112.9 s
with the clock generator as a schematic and 130.3 s with the bias cell as one. Repeated with
ngspice's `rusage`, the extracted clock generator took 6047 accepted time points and 35,923
iterations in 113.1 s, against 5318 and 33,421 in 100.9 s with its schematic and wire estimates:
its coupling capacitances add about 14% more time points, while the cost of an iteration moves by
4%. Dropping its 281 coupling capacitors under 0.1 fF (4.9 of its 611 fF) gave 133.2 s, within the
spread of these runs, so they are not the cause. The same configuration took 113 to 140 s between
runs on this machine, so these comparisons are good to about 20%.

## The drawn second integrator and quantizer

`.ci/run` ran three times on clean clones, with an empty HOME, under `/usr/bin/time`, on
2026-12-24, with int1, int2 and the quantizer extracted in every modulator bench: on commit 576e91a
from 15:47 to 16:17, on commit cffae14 (the same code, with the documents of the first run) from
16:27 to 16:57, and on commit d2deab0 (the review mends, which leave every merged extraction the
same, and the sine record's time-out at 120 minutes) from 17:21 to 18:44, on another machine of the
same kind. All three ended SIGNOFF PASS in all four configurations, with 133 tests passed, no
antenna violation, and every figure of the four results tables the same in all three.

| Quantity | 576e91a | cffae14 | d2deab0 (final) | Budget of the issue | Budget of the plan |
|---|---|---|---|---|---|
| Wall time | 1803 s (30.1 minutes) | 1748 s (29.1 minutes) | 4975 s (82.9 minutes) | 30 minutes: missed, met, missed | 25 minutes: missed in all three |
| CPU time, user and system, all processes | 9891 s (164.9 CPU-minutes) | 9366 s (156.1 CPU-minutes) | 28542 s (475.7 CPU-minutes) | 150 CPU-minutes: missed in all three | the same |
| Longest single run, the sine record | 25.9 minutes | 24.7 minutes | 75.1 minutes | 25 minutes: missed, met, missed | 22 minutes: missed in all three |
| `signoff run signoff/lowfeed.toml`, spec check | 1562 s | 1492 s | 4519 s | | |
| `signoff run signoff/lowfeed.toml`, the three planted faults | 211 s | 228 s | 413 s | | |

The machine of the final run ran every bench 3.0 to 3.4 times as long as the run of cffae14 (sine
75.1 against 24.7 minutes, dc 141.3 against 42.1 run-minutes, agree 66.0 against 20.9, startup 45.7
against 14.0, comparator 46.1 against 17.0, the flow, which holds no circuit, 6.3 against 3.0), the
same spread as the second machine that the plan's section "Run time" names (3.3 times), so the
change of machine, not the code, made the difference. The run still ended 37 minutes inside CI's
120-minute wall, with the sine record started first and the rest beside it. There the sine record
used 75.1 of its 120 minutes (1.6 times), the agreement bench 21.1 of 45, the dc bench 18.6 of 40,
the flow 6.3 of 15, the model 6.0 of 20 and the startup bench 10.9 of 45, so no row came near a
time-out, but the plan's 4.5 times holds only against the faster machine's runs. On 2 cores this
run's per-bench sums (441 run-minutes, 476 CPU-minutes with the faults and the tests) would take
about 240 minutes, twice CI's wall: on a 2-core machine of this speed the sign-off cannot finish
until the total work falls by more than half.

Each bench of the final run, from `tools/bench_times.py` on its build folders:

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 21.1 | 66.0 |
| lowfeed | clockgen | 4 | ff_cold | 0.4 | 1.3 |
| lowfeed | comparator | 84 | ss_hot_sample_23 | 1.3 | 46.1 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 18.6 | 141.3 |
| lowfeed | decimator | 1 | tt | 0.1 | 0.1 |
| lowfeed | flow | 1 | tt | 6.3 | 6.3 |
| lowfeed | model | 4 | ff_cold | 6.0 | 17.8 |
| lowfeed | ota1 | 84 | ss_cold_sample_8 | 0.2 | 12.0 |
| lowfeed | ota2 | 4 | ff_cold | 0.3 | 0.7 |
| lowfeed | settle | 4 | tt | 5.6 | 20.6 |
| lowfeed | sine | 1 | tt | 75.1 | 75.1 |
| lowfeed | startup | 8 | ff_cold | 10.9 | 45.7 |
| lowfeed | tgate | 4 | ff_cold | 0.0 | 0.1 |
| int1 | settle | 4 | ss_hot | 1.4 | 3.8 |
| int2 | int2_settle | 4 | tt | 1.0 | 2.2 |
| quantizer | quantizer_decision | 4 | ss_cold | 0.8 | 2.3 |

Each bench of the run of cffae14:

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 6.8 | 20.9 |
| lowfeed | clockgen | 4 | ss_hot | 0.1 | 0.5 |
| lowfeed | comparator | 84 | ss_hot_sample_31 | 0.4 | 17.0 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 5.1 | 42.1 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 3.0 | 3.0 |
| lowfeed | model | 4 | ff_cold | 1.7 | 5.2 |
| lowfeed | ota1 | 84 | ss_cold_sample_8 | 0.1 | 4.5 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.2 |
| lowfeed | settle | 4 | tt | 1.7 | 6.5 |
| lowfeed | sine | 1 | tt | 24.7 | 24.7 |
| lowfeed | startup | 8 | ff_cold | 3.5 | 14.0 |
| lowfeed | tgate | 4 | ss_hot | 0.0 | 0.0 |
| int1 | settle | 4 | tt | 0.8 | 2.1 |
| int2 | int2_settle | 4 | ss_cold | 0.5 | 1.2 |
| quantizer | quantizer_decision | 4 | ff_cold | 0.3 | 1.0 |

Each bench of the run of 576e91a:

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 7.8 | 23.7 |
| lowfeed | clockgen | 4 | tt | 0.1 | 0.5 |
| lowfeed | comparator | 84 | ss_hot_sample_10 | 0.5 | 17.5 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 5.5 | 44.5 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 3.1 | 3.1 |
| lowfeed | model | 4 | ff_cold | 1.8 | 5.3 |
| lowfeed | ota1 | 84 | ss_cold_sample_12 | 0.1 | 4.6 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.3 |
| lowfeed | settle | 4 | ff_cold | 1.7 | 6.3 |
| lowfeed | sine | 1 | tt | 25.9 | 25.9 |
| lowfeed | startup | 8 | ff_cold | 3.5 | 15.0 |
| lowfeed | tgate | 4 | tt | 0.0 | 0.0 |
| int1 | settle | 4 | tt | 0.4 | 1.1 |
| int2 | int2_settle | 4 | ss_cold | 0.5 | 1.5 |
| quantizer | quantizer_decision | 4 | ss_hot | 0.4 | 1.3 |

Against the run of commit f53a2e9 below, in the run of 576e91a the benches that do not hold the new extractions ran 1.35
to 1.42 times as long (comparator 17.5 against 12.3 run-minutes, though it lost its wire loads, ota1
4.6 against 3.4, and the flow, which holds no circuit at all, 3.1 against 2.2), and those that hold
the modulator 1.56 to 1.62 times (sine 25.9 against 16.0, dc 44.5 against 28.4, startup 15.0
against 9.6, agree 23.7 against 15.0). So most of the rise is the machine's speed in this run, as
between the three runs of the same work below, and the two new extractions add about 14% to a
modulator bench (1.6 / 1.4). At the speed of the f53a2e9 run this work would take about 18
minutes of sine record, 22 minutes of wall time and 120 CPU-minutes.

Before the CI run, 50 modulator cycles at tt (`benches/cycles.sp`, fast mode from reset) were
timed on commit 576e91a with three views side by side, by `make cycles` for two of them and, for
the third, a copy of its configuration with only int1's layout key, written in `build/` for that
run:

| View | 50 cycles, s | s a cycle |
|---|---|---|
| int1 extracted, the rest schematics, as before this work | 35.0 | 0.70 |
| int1, int2 and the quantizer extracted | 35.4 | 0.71 |
| every block a schematic | 31.3 | 0.63 |

A record that is one third reset shows the new extractions adding about 1% to a cycle, while the
bench times of the whole run above suggest up to 14% on the converting cycles of the long records;
neither makes a cycle several times dearer, as Magic's unmerged int1 once did. The cells alone, 20
cycles of their own benches at tt on one thread, ran 0.24 s a cycle extracted against 0.19 s for
the int2 schematic, and 0.92 to 0.98 s against 0.67 to 0.81 s for the quantizer's decision bench (a
0.1 ns step at reltol 1e-4).

Each new bench's `minutes` is the default 30, against a longest run of 0.5 minutes. The modulator
benches keep at least 4.6 times their longest run in the first two runs (sine 25.9 against 120, agree 7.8 against
45, dc 5.5 against 40, startup 3.5 against 45, model 1.8 against 20, flow 3.1 against 15). On 2
cores, the per-bench sums of the first run come to 151 run-minutes and about 160 with the faults, so about 80 to
90 minutes of wall time at this run's speed, inside CI's 120-minute wall only while no bench grows.

## The clean-clone run of the first integrator's last issue

`.ci/run` on a clean clone of commit f53a2e9, with an empty HOME, under `/usr/bin/time`, on
2026-12-24 from 06:51 to 07:11. Both configurations ended SIGNOFF PASS. The tests run beside the
sign-off, and the two configurations run side by side, the modulator's on 7 cores and int1's on one.

| Quantity | Figure | Budget |
|---|---|---|
| Wall time | 1206 s (20.1 minutes) | 30 minutes, met |
| CPU time, user and system, all processes | 6345 s (105.8 CPU-minutes) | 150 CPU-minutes, met |
| Longest single run | the sine record, 16.0 minutes | 25 minutes, met |
| `signoff run signoff/int1.toml` | about 2 minutes (DRC 18 s, extraction 20 s, LVS 21 s, settle at 4 corners 44 s, the planted fault 9 s) | |
| `signoff run signoff/lowfeed.toml`, spec check | 1083 s | |
| `signoff run signoff/lowfeed.toml`, the three planted faults | 116 s | |

Each bench of that run, from `tools/bench_times.py` on its build folders (a run's time is from its
deck, or a command's command line, being written to the last line of its log):

| Configuration | Bench | Runs | Longest run | Longest, min | Sum of runs, min |
|---|---|---|---|---|---|
| lowfeed | agree | 4 | ff_cold | 4.7 | 15.0 |
| lowfeed | clockgen | 4 | ff_cold | 0.1 | 0.3 |
| lowfeed | comparator | 84 | ss_hot_sample_22 | 0.4 | 12.3 |
| lowfeed | dc | 12 | ff_cold_slow_1_xin_0.5 | 3.7 | 28.4 |
| lowfeed | decimator | 1 | tt | 0.0 | 0.0 |
| lowfeed | flow | 1 | tt | 2.2 | 2.2 |
| lowfeed | model | 4 | ff_cold | 1.4 | 4.3 |
| lowfeed | ota1 | 84 | ff_cold | 0.1 | 3.4 |
| lowfeed | ota2 | 4 | ff_cold | 0.1 | 0.2 |
| lowfeed | settle | 4 | tt | 1.1 | 4.3 |
| lowfeed | sine | 1 | tt | 16.0 | 16.0 |
| lowfeed | startup | 8 | ff_cold | 2.3 | 9.6 |
| lowfeed | tgate | 4 | tt | 0.0 | 0.0 |
| int1 | settle | 4 | tt | 0.3 | 0.7 |

Every bench's `minutes` allows at least 3.3 times its longest run here, and also in the slowest
run below (28.6 minutes of sine record against 110, 8.4 of agree against 45, 6.0 of dc against 40,
3.8 of startup against 45, 2.2 of model against 20, 3.7 of flow against 15, and 2.4 or less against
the default of 30 for the rest).

The sine record started about 2 minutes into the run, behind the dc runs that the sign-off starts
first (it starts the runs in the order of the locked rows; putting the sine bench first in
the configuration, on commit 521e079, did not change that), ran 16.0 minutes (0.45 s a cycle) and
was the last spec run to end; the faults took 1.9 minutes after it. A machine 3.3 times slower would
take about 66 minutes for the whole run, inside CI's 120-minute wall. On 2 cores, the per-bench sums
come to 97 run-minutes, with about 10 more for the agreement bench's second thread and about 6 for
the faults, so about 113 run-minutes in all (the run's CPU time, 106 minutes, agrees); we estimate
60 to 65 minutes there, with the sine record on one core beside the rest.

### The same work at other speeds

Three clean-clone runs of the same circuits and benches, on 2026-12-24, read the same figures and
ended SIGNOFF PASS for both configurations, at three speeds (the commits differ in documents, in the
order of the benches in the modulator's configuration, which does not change the order of the runs,
in the parser of the datasheet tool and in how the OTA1 layout script writes its widths, whose GDS
compares equal in KLayout):

| Commit | Wall, min | CPU, min | Sine record, min | dc, run-minutes | agree, run-minutes |
|---|---|---|---|---|---|
| 521e079 | 35.8 | 183 | 28.6 | 45.4 | 27.0 |
| 60e79e0 | 23.6 | 122 | 18.4 | 34.1 | 17.2 |
| f53a2e9 (final) | 20.1 | 106 | 16.0 | 28.4 | 15.0 |

Every bench moved by about the same factor, so the machine itself ran at different speeds; what
else ran on its host cannot be seen from here, and the cause was not established. The budget is met
on the two later runs and missed on the first: the final run's margin (9.9 minutes of wall time and
44 CPU-minutes) is smaller than the spread seen. The run of commit 8df76b4 (the tests before the
sign-off, the modulator on all 8 cores) took 2105 s and 170 CPU-minutes, and the run before this
round, of commit d96c1f7, took 2768 s and 221 CPU-minutes, with a 37.0-minute sine record.

Where more time could come from, in the order we would try it:

- The sine record costs 0.45 to 0.8 s a cycle with every block simulated. Dropping the extraction's
  187 capacitors under 0.1 fF (4 fF of 4383) saved 5% on a dc record at tt; it was not adopted
  without a whole run to check it. The kit flip-flop that loads `dout` holds 24 of the modulator's
  400 or so transistors, but it is the next stage that the specification has the benches load each
  block with, so it stays.
- A clock edge written as a smooth function, with no breakpoints, cut the dc record at tt from 160
  to 72 s, but the simulator then stepped over events and the record was wrong (error 0.12 FS), so
  it is no option as it stands.
- The dc runs could be shorter only by fewer counted bits, which the rows do not allow.

Where a cycle's time goes, from ngspice's `rusage all` and `stat` on the sine deck that
`signoff sim` writes at tt, cut to 200 cycles and run alone, once each setting (2026-12-24):

| Setting | Wall, s | Timepoints | Rejected | Newton iterations |
|---|---|---|---|---|
| the bench as it stands (KLU, default tolerances, 10 ns largest step) | 80.6 | 26271 | 6189 | 134205 |
| at most 30 Newton iterations a timepoint in place of 10 | 123.5, with three other runs beside it | 26271 | 6189 | 134205 |
| largest step 2 ns | 145.9, with three other runs beside it | 32117 | 6191 | 150599 |
| largest step 1 ns | 155.4, with three other runs beside it | 41036 | 6133 | 177649 |
| Gear integration | 193.4, with three other runs beside it | 53493 | 14562 | 238036 |
| `newtrunc` | 79.5 | 26271 | 6189 | 134205 |

Alone, a cycle costs 0.40 s, of which 70% is the loading of the devices' equations, 15% the
factoring and 4% the solving. Every setting tried either did nothing (the 30-iteration limit shows
that the rejected steps come from the truncation-error check, not from Newton failing; this build of
ngspice does not act on `newtrunc`) or added timepoints, so the bench keeps its settings. The same
deck with the same work (the 30-iteration run) took 1.53 times as long with three other runs beside
it as alone, and the CI runs' 0.45 to 0.8 s a cycle are 1.1 to 2 times the 0.40 s of a run alone:
on this machine a run beside seven others goes slower, by an amount that changed from one CI run to
the next, so the run time falls only with the total work.
Of the modulator's roughly 400 transistors, the clock generator's schematic holds 116, the most of
any block, but an earlier trial that removed one of its stages saved nothing (the sine record,
below), so the device count alone does not tell where the time goes.

## The merged extraction

Magic extracts one transistor a finger, so its flat netlist of the drawn int1 holds 408
transistors against 76 in the schematic, and every modulator bench paid for them. `make layout`
now writes the project's own extraction: `layout/extract.tcl` flattens int1 and extracts it with
Magic, capacitance only, one device a finger, and `tools/merge_fingers.py` merges the parallel
fingers of each transistor into one device with the whole width and the finger count
(w = n w_finger, nf = n), names the nets as the schematic does and gives the subcircuit the
schematic's ports. Magic's own conservative merge writes one finger's width with M = n, which the
kit's mismatch (slope/sqrt(l w mult)) reads as one draw sized for a single finger, so it is not
used. Both configurations name `build/int1_merged.spice` as int1's `extracted` view, and the
sign-off checks that it matches the schematic and holds Magic's capacitance.

Before it replaced Magic's netlist, `make extraction` compared the two on the final layout
(commit 79046d7, the compact floorplan), each with `signoff sim`, Magic's netlist taken with
`-D int1_view=`:

| Bench, corner | Figure | Magic's flat netlist | Merged netlist |
|---|---|---|---|
| settle, tt | t_ns | 26.139 | 26.121 |
| settle, ss_hot | t_ns | 34.231 | 34.085 |
| dc +0.5 FS fast, tt | error_fs, power_mw | 0, 1.1647 | 0, 1.1648 |
| dc +0.5 FS fast, tt | OTA1 / OTA2 output CM, V | 0.50096 / 0.50298 | 0.50097 / 0.50301 |
| dc +0.5 FS fast, ss_hot | error_fs, power_mw | 0, 1.0163 | 0, 1.0223 |
| dc +0.5 FS fast, ss_hot | OTA1 / OTA2 output CM, V | 0.49859 / 0.50073 | 0.49635 / 0.50063 |
| dc +0.5 FS slow, tt | error_fs, power_mw | 0, 0.3071 | 0, 0.30707 |
| dc +0.5 FS slow, ss_hot | error_fs, power_mw | 0, 0.26929 | 0, 0.27161 |
| pex | int1.wiring_fF | 4383.3 | 4383.3 |

The settling times agree within 0.15 ns, the dc rows read the same, every common mode and tail
Vsd agrees within 2.3 mV, and the wiring capacitance is the same, pair of nets by pair of nets.
The peak of w1 over a dc record differs (0.191 V against 0.129 V at tt in fast mode) because the
two netlists give different but equally valid bit sequences at +0.5 FS; it is no row.

The mismatch spread, from the 40-sample run of `benches/int1_offset.sp` at ss_hot (int1 alone,
zero input, alternating DAC, the offset read from eight cycles of drift):

| Netlist | Mean, mV | Sigma, mV | Least, mV | Greatest, mV |
|---|---|---|---|---|
| schematic | -0.024 | 0.763 | -2.099 | 1.548 |
| merged | -0.064 | 0.809 | -1.846 | 1.755 |
| Magic's flat netlist, one device a finger | 0.159 | 1.074 | -1.747 | 2.570 |

The merged netlist shows the schematic's spread (6% apart, inside the scatter of two 40-sample
sigmas). A merged device written with M = n would have shown it about four times wider. Magic's
unmerged netlist reads 1.4 times wider than the schematic (about 3.5 standard errors of a
40-sample sigma apart). We have not traced why. Reading the kit's pfet model card on this machine
shows one mismatch slope for every bin and a draw of slope/sqrt(l w mult) for each instance, so n
fingers of width w and one device of width n w with nf = n should spread alike, and the gap lies in
Magic's netlist or the bench rather than in the kit. Tracing it would take a device-by-device
comparison of the 408-transistor netlist with the schematic over 40 samples, which this work did not
make. The merged view stands because it is the netlist every bench simulates, the sign-off matches
it to the schematic, and its spread agrees with the schematic's within the scatter of two 40-sample
sigmas, while the unmerged view is simulated nowhere.

The cost of a modulator cycle, from a fast-mode dc record at tt (217.5 cycles) with the three
netlists run at once on the same machine (commit 8df76b4):

| int1 netlist | Transistors | Run | Per cycle |
|---|---|---|---|
| schematic | as in `circuits/` | 133.9 s | 0.62 s |
| merged extraction | 76, with 639 wiring capacitors | 165.0 s | 0.76 s |
| Magic's flat extraction | 408 | 276.2 s | 1.27 s |

## Record lengths

Each record was checked against what its row needs.

| Bench | Record | Needed | Change |
|---|---|---|---|
| startup | 30 us (a 10 us ramp, then 20 us) | the 10 us row, and a margin after it to see a slower start-up | cut to 22 us, 12 us after the ramp |
| dc | 217.5 cycles | 16.25 of reset, 200 counted bits, one period after the last for the post script | none |
| agree | two records of 217.5 cycles | the same 200 bits at +0.3 and -0.6 FS | none |
| sine | 2129 cycles | 16.25 of reset, 64 settling cycles, 2048 counted bits | none |
| settle | 2650 ns | 16 cycles of reset, four cycles before the step, 600 ns of held phase 2 for the final value | none |

The startup cut, at ss_cold with the merged extraction of the layout before OTA1 was resized
(`signoff sim` of both decks on commit efe6dc8, two runs at once):

| Mode | settle_us, 30 us record | settle_us, 22 us record | Run, 30 us | Run, 22 us |
|---|---|---|---|---|
| fast | 0.09 | 0.19 | 3.0 min | 2.0 min |
| slow | 3.56 | 3.56 | 1.1 min | 0.7 min |

The fast-mode figure moves because its final value is read at the end of the record, and the last
sample outside the 10 mV band moves with it; both are far inside 10 us. In the final CI run (commit
f53a2e9) the startup bench summed 9.6 minutes over its 8 runs (15.5 in the slowest run, of commit
521e079), against 29.9 in the run of commit d96c1f7,
and read 0.39 us (fast, ff_cold) and 4.36 us (slow, ss_cold); the slow figure grew with OTA1's
larger devices, which a run of the old deck on the resized OTA1 also showed.

## The sine record

The plan aims at 25 minutes. The record is 2129 cycles (16.25 of reset, 64 settling cycles, 2048
counted). These trials were made on a 67.5-cycle cut at tt in an earlier round, with Magic's one-device-a-finger
netlist of the old int1 layout:

| Change | Analysis time | Accepted points, iterations | Used |
|---|---|---|---|
| none, schematic int1 (KLU) | 35.9 s | 7024, 46084 | |
| clock generator without its second input inverter | 35.9 s | 7008 | no, nothing saved |
| `.tran` step of 20 ns instead of 5 ns | 36.7 s | 6464, 44611 | no |
| Gear integration | 62.8 s (wall) | | no, slower |
| default solver instead of KLU | 45.5 s (wall) | | no, slower |
| none, extracted int1 (KLU) | 66.8 s | 7135, 46240 | the deck then |
| abstol = 1e-10 | 85.4 s, 4 runs at once | 7148, 46199 | no |
| vntol = 1e-5 | 92.7 s, 4 runs at once | 7127, 45345 | no |
| trtol = 10 | 80.9 s, 4 runs at once | 6326, 40656 | no, see below |

A looser `trtol` is the only option that cuts the work, by 12% in iterations, and an earlier
record at trtol = 20 lost a cycle, so the deck keeps the default tolerances. The clock generator
is not where the time goes: removing one of its stages changed nothing. The record took 37.0 minutes in the
run of commit d96c1f7 with Magic's netlist, and with the merged one 16.0 minutes in the final run
(commit f53a2e9) and 28.6 minutes in the slowest run, of commit 521e079, so the 25-minute target is
met on the final run and was missed on the slowest (see the final run above).

Earlier figures, from the first cut with the schematic int1: the sine record took 38 to 42
minutes of a 45 to 51 minute CI on this kind of machine, and 20 of 21 minutes on another machine of
the same kind, so the figures move by a factor of two between machines. KLU gave the same 200 bits
as the default solver on the dc record, 17% sooner.
