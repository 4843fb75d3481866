# Lowfeed

Lowfeed is a second-order, 1-bit switched-capacitor delta-sigma modulator for SKY130. It is the power-telemetry ADC of a processor die and digitizes a differential rail or current-sense voltage. In fast mode it runs from a 10 MHz clock at an oversampling ratio of 64 (78.1 kHz band) and tracks load steps. In slow mode it runs from 2.5 MHz at a quarter of the bias current (19.5 kHz band) for idle periods. The `slow` pin selects the mode. The clock, a differential reference and a 10 uA bias current come from the bench.

The loop is the low-distortion input-feedforward form. The input is fed forward to a passive capacitive summer ahead of the comparator, so the signal transfer is unity and the two integrators carry only shaped quantization noise.

```
                 x (Cx)
  inp/inn --+------------------------------------------------------+
            |                                                      |
            |    +--------------+  w1     +--------------+  w2     v
            +--> | int1         |---+---> | int2         |---+--> summer --> StrongARM --> SR latch --> dout
            C1   | OTA1, Ci1    |   |  C2 | OTA2, Ci2    |   |   (Cw1, Cw2)    |
                 +--------------+   |     +--------------+   |                 | outp, outn
                    ^    ^          +------------------------|-> summer        |
                    |    +--- Cg (-g1 w2) <------------------+                 |
                    +---- DAC: refp/refn on p2 AND outp/outn <-----------------+
```

| Block | File | Contents |
|---|---|---|
| Transmission gate | `circuits/tgate.spice` | NMOS and PMOS switch, sizes as parameters |
| OTA1, OTA2 | `circuits/ota1.spice`, `circuits/ota2.spice` | folded cascode, PMOS inputs, 420 and 150 uA |
| SC CMFB | `circuits/cmfb.spice` | switched-capacitor common-mode feedback onto the PMOS load gates |
| First integrator | `circuits/int1.spice` | connects OTA1, its CMFB and its network; drawn in `layout/` |
| First network | `circuits/int1_network.spice` | C1, Ci1, Cg, DAC and reset switches |
| Second integrator | `circuits/int2.spice` | connects OTA2, its CMFB and its network |
| Second network | `circuits/int2_network.spice` | C2, Ci2, reset switches |
| Passive summer | `circuits/summer.spice` | Cx : Cw1 : Cw2 = 50 : 400 : 400 fF, split left plates |
| Comparator | `circuits/comparator.spice` | PMOS-input StrongARM with SR latch |
| Clock generator | `circuits/clockgen.spice` | non-overlapping phases, early phase, DAC gates |
| Bias cell | `circuits/bias.spice` | cascode bias from `ibias`, quarter current when `slow` is high |
| Top level | `circuits/lowfeed.spice` | instances only |
| Decimator | `rtl/sinc3_decimator.sv` | sinc3 by 64, Hogenauer form, 20-bit output with a valid strobe |
| Model | `lowfeed/model.py` | the loop's difference equations with each non-ideality as a term |

The datasheet, with the performance table of the last clean-clone CI run and its plots, is `doc/datasheet.md`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | analog input, 0.35 V common mode, 0.5 V differential full scale |
| refp, refn | in | reference, 0.60 V and 0.10 V |
| ibias | in | 10 uA from the bench, sunk by a diode-connected nfet |
| clk | in | 10 MHz (fast) or 2.5 MHz (slow), 50% duty |
| rst | in | high clears both integrators; hold it for at least 16 clock cycles |
| slow | in | high selects slow mode |
| dout | out | bitstream, 1 is +FS |

<!-- results: begin -->
## Results

Written by `tools/results_table.py` from the `signoff run` of each configuration in the CI run of .ci/run on a clean clone of commit f53a2e9 on 2026-12-24, with an empty HOME on 8 cores (20 minutes in all).
The first integrator is drawn, so every modulator bench that holds `int1` (dc, sine, startup, settle,
and the block runs of the model and agreement benches) simulates the project's extraction of its layout
(Magic, capacitance only, parallel fingers merged by `tools/merge_fingers.py`),
and the other blocks are schematics. The model, decimator and flow figures come from command benches. The OTA benches
load each OTA with the schematic network plus the extracted parasitics as lumped loads. In the
lowfeed table the sign-off command writes "met on the schematic" for every met row, also for the
rows whose bench holds the extracted int1.
The open items are listed in `signoff/pending`.

### lowfeed

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast mode, DC input of +0.5 and -0.5 FS: mean of 200 bits after reset, error | at most 0.02 | 0 | FS | tt xin=0.5 | 0 | 0 | met on the schematic |
| Slow mode, DC input of +0.5 FS: mean of 200 bits after reset, error | at most 0.02 | 0 | FS | tt slow=1 xin=0.5 | 0 | 0 | met on the schematic |
| Fast mode, -6 dBFS in-band sine, 2048 bits, noiseless transistor SNDR in 78.1 kHz | at least 60 | 76.851 | dB | tt | 76.851 | 76.851 | met on the schematic |
| First integrator peak differential swing at -6 dBFS | at most 0.25 | 0.20542 | V | tt | 0.20542 | 0.20542 | met on the schematic (stretch) |
| Supply power, fast mode, clock running | at most 3 | 1.1648 | mW | tt xin=0.5 | 1.1648 | 1.1648 | met on the schematic |
| Supply power, slow mode, clock running | at most 0.8 | 0.30707 | mW | tt slow=1 xin=0.5 | 0.30707 | 0.30707 | met on the schematic |
| OTA1 DC gain at the integrator feedback factor and load | at least 55 | 62.119 | dB | ss_hot | 62.119 | 69.575 | met on the schematic |
| OTA1 differential loop phase margin at the integrator feedback factor and load | at least 60 | 72.506 | deg | ff_cold | 72.506 | 79.077 | met on the schematic |
| OTA1 common-mode feedback loop phase margin | at least 45 | 95.115 | deg | tt | 95.115 | 95.995 | met on the schematic |
| OTA2 differential loop phase margin at its feedback factor and load | at least 60 | 71.305 | deg | ff_cold | 71.305 | 79.84 | met on the schematic |
| OTA2 common-mode feedback loop phase margin | at least 45 | 90.752 | deg | ff_cold | 90.752 | 92.098 | met on the schematic |
| From the end of a supply ramp, bias currents and OTA output common modes settled | at most 10 | 0.39 | us | ff_cold | 0.09 | 0.39 | met on the schematic |
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | at most 40 | 34.085 | ns | ss_hot | 20.196 | 34.085 | met on the schematic |
| OTA1 DC gain, every one of 40 mismatch samples | at least 55 | 59.139 | dB | ss_hot sample 34 | 59.139 | 66.966 | met on the schematic |
| Comparator input offset, untrimmed, every one of 40 mismatch samples | at most 30 | 11.006 | mV | ss_hot sample 10 | 0.095705 | 11.006 | met on the schematic |
| Model SNDR in 78.1 kHz at -6 dBFS, fast mode, with this corner's block parameters | at least 68 | 72.46 | dB | ss_cold | 72.46 | 72.71 | met on the schematic |
| Model SNDR, stretch | at least 72 | 72.46 | dB | ss_cold | 72.46 | 72.71 | met on the schematic (stretch) |
| Bitstream mean, model against transistors | at most 0.01 | 0.000199 | FS | ff_cold | 3.9e-05 | 0.000199 | met on the schematic |
| First integrator layout area | no limit | 59722 | um2 | the bounding box of int1 | 59722 | 59722 | measured (stretch) |
| Self-checking bench: output words that differ from the reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench: output words compared | at least 1000 | 1280 |  | tt | 1280 | 1280 | met |
| Reset test in Icarus: output samples with an unknown bit | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator, stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip variation derate applied in timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| flow_setup_slow | at least 0 | 28.541 | ns | tt | 28.541 | 28.541 | met |
| flow_hold_slow | at least 0 | 0.638 | ns | tt | 0.638 | 0.638 | met |
| flow_setup_fast | at least 0 | 36.656 | ns | tt | 36.656 | 36.656 | met |
| flow_hold_fast | at least 0 | 0.14 | ns | tt | 0.14 | 0.14 | met |
| Input switch resistance from 0.1 to 0.6 V | at most 1000 | 428.58 | ohm | ss_hot | 80.138 | 428.58 | met on the schematic |
| Phase-2 series path of the first integrator: reference, DAC switch, right-plate switch | at most 1200 | 336.9 | ohm | ss_hot | 119.15 | 336.9 | met on the schematic |
| CMFB switch (1/0.15 um each side) at 0.8 V | at most 5000 | 1446.1 | ohm | ff_cold | 1446.1 | 1446.1 | met on the schematic |
| Slow mode: from the end of a supply ramp, bias currents and OTA output common modes settled | at most 10 | 4.36 | us | ss_cold slow=1 | 1.96 | 4.36 | met on the schematic |
| Comparator offset search run twice in one run: difference | at most 0 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Comparator decision at 1 mV, slower sign | at most 3 | 1.4496 | ns | ss_cold | 0.4386 | 1.4496 | met on the schematic |
| Non-overlap of p1 and p2, shortest gap | at least 0.5 | 0.72153 | ns | ff_cold | 0.72153 | 1.445 | met on the schematic |
| Non-overlap of p1 and p2, longest gap | at most 2.5 | 1.5383 | ns | ss_cold | 0.78354 | 1.5383 | met on the schematic |
| p1e falls ahead of p1 | at least 0.3 | 0.58853 | ns | ff_cold | 0.58853 | 1.2615 | met on the schematic |
| Slowest 10-90% edge of p1, p2 and dacp | at most 0.5 | 0.34416 | ns | ss_cold | 0.19413 | 0.34416 | met on the schematic |
| Fast mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.50913 | V | ff_cold xin=-0.5 | 0.49176 | 0.50913 | met on the schematic |
| Fast mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.51316 | V | ff_cold xin=0.5 | 0.497 | 0.51316 | met on the schematic |
| Fast mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.1015 | V | ff_cold xin=-0.5 | 0.09924 | 0.1015 | met on the schematic |
| Fast mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.09341 | V | ff_cold xin=-0.5 | 0.09341 | 0.10007 | met on the schematic |
| Fast mode: OTA1 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.30656 | V | ss_cold xin=-0.5 | 0.30656 | 0.61401 | met on the schematic |
| Fast mode: OTA2 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.27382 | V | ss_cold xin=0.5 | 0.27382 | 0.59111 | met on the schematic |
| Slow mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.50743 | V | ff_cold slow=1 xin=0.5 | 0.50079 | 0.50743 | met on the schematic |
| Slow mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.51196 | V | ff_cold slow=1 xin=0.5 | 0.50487 | 0.51196 | met on the schematic |
| Slow mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.1013 | V | tt slow=1 xin=0.5 | 0.10036 | 0.1013 | met on the schematic |
| Slow mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.094089 | V | ff_cold slow=1 xin=0.5 | 0.094089 | 0.098398 | met on the schematic |
| Slow mode: OTA1 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.36611 | V | ss_cold slow=1 xin=0.5 | 0.36611 | 0.67475 | met on the schematic |
| Slow mode: OTA2 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.34723 | V | ss_cold slow=1 xin=0.5 | 0.34723 | 0.65809 | met on the schematic |

### int1

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | at most 40 | 33.018 | ns | ss_hot | 20.514 | 33.018 | met |
| First integrator layout area | no limit | 59722 | um2 | the bounding box of int1 | 59722 | 59722 | measured (stretch) |

<!-- results: end -->

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every row of the specification), ngspice with the SKY130 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout for the layout checks, Icarus Verilog for the decimator's benches, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` for the decimator's flow, GNU make and Python 3 with its `venv` module and numpy. Only SIGNOFF PASS on the last line of a `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

    make          # the modulator at typical, fast and slow mode (dc bench)
    make check    # the tests and the whole sign-off

`make check` makes a virtual environment in `.venv` with the pinned packages of `requirements.txt` (numpy, pytest, and matplotlib with its dependencies) and runs the tests. Beside them it draws the first integrator into `build/int1.gds` and extracts it (`make layout`), then runs `signoff run` on every configuration in `signoff/` side by side (`lowfeed.toml` for the modulator, `int1.toml` for the drawn first integrator). It prints each log when all have ended, then `signoff/pending`. The extraction is Magic's, flat and capacitance only, and `tools/merge_fingers.py` merges the parallel fingers of each transistor into one device with its whole width and finger count, as the schematics write them, so that the kit draws the right mismatch for it. The result, `build/int1_merged.spice`, is the netlist that every bench holding int1 simulates, and the sign-off checks that it matches the schematic and holds Magic's capacitance. `make extraction` compares it with Magic's flat netlist and the schematic, outside CI (see `doc/timing.md`). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI (see `doc/crossings.md`), and `make doc/int1_layout.png` draws the picture of the layout. `.ci/run` installs the Debian packages that these need and runs `make check`. The post scripts and the model, agreement, decimator and flow benches run under the system Python with Debian's numpy. `make datasheet RUN="..."` redraws the datasheet's plots and performance table from the last whole run in `build/signoff/`. Scipy is not installed, because nothing in the project imports it: the model and the measurements need numpy alone, and the plots matplotlib.

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, and each must fail its row.

| Slip | Patch in `tests/faults/` | Must fail |
|---|---|---|
| OTA1's NMOS cascode gates on the sink bias line | `ota1_cascode_gate_on_sink_line.patch` | `ota1_gain` |
| A missing via on the first integrator's C1 right plate (layout) | `int1_c1rn_via_missing.patch` | LVS of `int1` |
| The Cg path uncrossed, alike in schematic and layout, which flips g1 | `int1_cg_uncrossed.patch` | `model_sndr` at every corner |
| The decimator's third comb delay loaded from the first comb | `decimator_comb_delay.patch` | `decimator_failures` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | Magic Tcl scripts that draw the first integrator: capacitor arrays, OTA1, switch row, and `int1.tcl`, which joins them; `extract.tcl`, the flat extraction of a drawn cell |
| `extraction/` | the configuration that compares int1's netlists, run by `make extraction` |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the decimator's configuration and script for the stock OpenROAD flow |
| `tools/` | the finger merge of the extraction, the README's results table, the datasheet's plots and table, the layout picture, the model bitstreams of the decimator bench, the offset share of the first integrator |
| `benches/` | ngspice decks and their post scripts |
| `lowfeed/` | the measurement package that turns waveforms into figures, the behavioural model, the block runs that give its parameters, and the agreement measure |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | tests of the measurement package, the model and the decimator, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, review table, design failures, run-time notes, crossings, notes on the decimator, the planted Cg fault, DC accuracy and the model's noise |
