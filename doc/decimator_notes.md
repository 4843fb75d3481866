# Decimator notes

The decimator is a sinc3 filter by 64 in Hogenauer form (`rtl/sinc3_decimator.sv`). Three integrators run at the modulator clock, a 6-bit counter strobes the three combs once every 64 clocks, and all sums wrap modulo 2^20. Every true output lies within +-2^18, so the wrapped result is exact in 20 bits. The first integrator takes `dout` directly on the rising edge of `clk`. Reset is synchronous and active high, and it clears every register.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | modulator clock |
| rst | in | 1 | synchronous reset, active high |
| dout | in | 1 | modulator bit, 1 is +1 and 0 is -1 |
| data | out | 20 | two's complement word, full scale +-2^18 |
| valid | out | 1 | high for one clock when `data` is new, every 64 clocks |

Counting edges from the first one with `rst` low, the word strobed at edge m (m = 63, 127, ...) is the sum of h[n] x[m - 3 - n] over the 190 taps of three cascaded 64-tap boxcars, with bits before reset taken as 0. The three clocks of latency come from the integrator pipeline. Because the cleared state equals a zero history, the words straight after reset are exact too, and the bench compares them as well.

## Benches

`benches/decimator_tb.sv` reads bitstreams (one bit a line, `#` comments) given as `+case0=FILE`, `+case1=FILE` and so on. It resets the decimator before each stream, checks that `valid` rises exactly on every 64th clock, and compares every word with a direct convolution of the +-1 input with the 190-tap response, which it builds from three boxcars and checks to sum to 2^18. A line that is not a lone 0 or 1 stops the bench with an error. It prints `failures` and `checked`.

`benches/decimator_reset_tb.sv` drives `rst` and `dout` to X and Z before reset and `dout` to X and Z during it, holds reset for four clocks while the clock runs, and then feeds eight words of seeded random bits. It samples `data` and `valid` at every falling edge from the first rising edge with reset high and prints `unknown_outputs`, the number of samples with any unknown bit.

`benches/decimator.sh` compiles both benches into `$SIGNOFF_DIR`, runs them on the four committed streams and prints the three figures. It exits non-zero when a tool or a stream is missing, a compile or a run fails, or a figure line is absent.

The streams in `tests/cases/bitstream_*.txt` are written by `tools/make_bitstreams.py` from the behavioural model, and each says so in its first line.

## Flow

`flow/run.sh` runs the stock flow in `$FLOW_HOME` (sky130hd) with `WORK_HOME` under `$SIGNOFF_DIR/orfs` and `NUM_CORES=2`, from the run folder. The clock is 20 MHz (50 ns). The flow repairs at `CORNERS = slow fast`, with ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a hold margin of 0.1 ns and a setup margin of 0.5 ns. The SDC sets early and late derates of 0.95 and 1.05, a setup uncertainty of 0.25 ns and a hold uncertainty of 0.05 ns. Clock-tree repair is skipped in the flow's own step and is done in `flow/post_cts.tcl`, which reads the SDC again with propagated clocks.

After the flow, the script prints:

- `route_violations`, the last count in the detailed router's log;
- `derate_pct`, the smaller of the early and late derates in the flow's final SDC;
- the worst setup and hold slack at the slow and the fast corner, each from its own openroad session with only that corner's Liberty loaded, on the final database, the final SDC and the flow's extracted SPEF.

The SPEF comes from the flow's single nominal RC extraction, so both corners use the same parasitics. The stock `make lvs` was not run.

## Planted fault

`tests/faults/decimator_comb_delay.patch` loads the third comb's delay from the first comb instead of the second. It was applied with `git apply` to a copy of the tree outside the project, where the decimator bench reported failures (figures below). `tests/test_decimator.py` repeats this check on a generated stream.

## Results
We ran everything below on this machine, with Icarus Verilog 13.0, Yosys 0.69 and OpenROAD 26Q2.

| Run | Figures | Wall time |
|---|---|---|
| `bash benches/decimator.sh` on the four model streams (81920 bits) | failures = 0, checked = 1280, unknown_outputs = 0 | 0.9 s |
| The same with the planted fault applied to a copy | failures = 1272, checked = 1280, unknown_outputs = 0 | not timed |
| `bash flow/run.sh` | route_violations = 0, derate_pct = 5 | 112 s (144% CPU), 105 s under `signoff sim` |
| | setup_slack_slow_ns = 28.541, hold_slack_slow_ns = 0.638 | |
| | setup_slack_fast_ns = 36.656, hold_slack_fast_ns = 0.140 | |
| `pytest tests/test_decimator.py` | 6 passed | 0.5 s |

The four streams are a -6 dBFS sine of 32768 bits and 16384 bits each of +0.5 FS DC, -0.7 FS DC and a -1 dBFS sine, all from the ideal model with seed 1. With the planted fault, only the first two words after each reset still match, because the first two combs give the same value at the first strobe, while their delays are still cleared.

The flow gave the same six figures in two runs. Synthesis maps the design to 147 flip-flops and 9031 um2 of cells. After the flow, the cells take 10187 um2 of a 26450 um2 die (40% of the core), with one hold buffer. An earlier run that applied the 0.25 ns clock uncertainty to hold as well needed 106 hold buffers, so the hold uncertainty is now 0.05 ns. The flow's `minutes = 6` in the fragment is about three times the measured run.

The reset test was run against copies of the RTL with one reset removed at a time (made with sed in a scratch folder and not committed). Every copy made it fail:

| Reset removed | unknown_outputs |
|---|---|
| integrator1, integrator2 or integrator3 | 448 |
| decimation counter | 511 |
| delay1, delay2, delay3 | 192, 128, 64 |
| data | 67 |
| valid | 4 |

A missing reset on `valid` is seen only during reset, because `valid` is loaded from the counter after reset is released. This is why the samples start at the first reset edge.

Icarus 13 keeps `$isunknown` of a concatenation at 1 once it has seen an X, even after every bit is known. The reset bench tests `data` and `valid` separately for this reason.

## Open items

- The fragment `signoff/decimator.fragment.toml` was checked with `signoff validate` and `signoff sim` on a scratch copy of the configuration outside git, and the lead pastes it into `signoff/lowfeed.toml`. The fault entry was not run through `signoff run`.
- The input and output delays are 20% of the period against the ideal clock edge, and `dout` and `rst` have a minimum input delay of 0. They are budgets, not figures taken from the modulator's timing.
