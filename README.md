# Lowfeed

Lowfeed is a second-order, 1-bit switched-capacitor delta-sigma modulator for SKY130. It is the power-telemetry ADC of a processor die and digitizes a differential rail or current-sense voltage. In fast mode it runs from a 10 MHz clock at an oversampling ratio of 64 (78.1 kHz band) and tracks load steps. In slow mode it runs from 2.5 MHz at a quarter of the bias current (19.5 kHz band) for idle periods. The `slow` pin selects the mode. The clock, a differential reference and a 10 uA bias current come from the bench. The `pd` pin powers it down while the die idles.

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
| Second integrator | `circuits/int2.spice` | connects OTA2, its CMFB and its network; drawn in `layout/` |
| Second network | `circuits/int2_network.spice` | C2, Ci2, reset switches |
| Passive summer | `circuits/summer.spice` | Cx : Cw1 : Cw2 = 50 : 400 : 400 fF, split left plates |
| Comparator | `circuits/comparator.spice` | PMOS-input StrongARM with SR latch, which `pd` clears |
| Quantizer | `circuits/quantizer.spice` | joins the summer and the comparator; drawn in `layout/` |
| Clock generator | `circuits/clockgen.spice` | non-overlapping phases, early phase, DAC gates, held by `pd`; drawn in `layout/` |
| Input chopper | `circuits/inchop.spice` | straight and crossed transmission gates ahead of C1 and Cx, `chop` latched in phase 2; drawn in `layout/` |
| Bias cell | `circuits/bias.spice` | cascode bias from `ibias`, quarter current when `slow` is high, lines clamped off by `pd`; drawn in `layout/` |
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
| ibias | in | 10 uA from the host's own source, sunk by a diode-connected nfet, also in power-down |
| clk | in | 10 MHz (fast) or 2.5 MHz (slow), 50% duty |
| rst | in | high clears both integrators; hold it for at least 16 clock cycles, and 32 after `pd` falls |
| slow | in | high selects slow mode |
| pd | in | high powers the modulator down with the clock running; `dout` is then held low |
| chop | in | high swaps `inp` and `inn` ahead of every sampling path; taken while phase 2 is high, with `rst` raised for two cycles at each swap |
| dout | out | bitstream, 1 is +FS |

<!-- results: begin -->
## Results

Written by `tools/results_table.py` from the `signoff run` of each configuration in the CI run of .ci/run on a clean clone of commit 89a4b43 on 2026-12-25, with an empty HOME on 8 cores (55 minutes in all).
Every block of the modulator is drawn, so every modulator bench (dc, sine, startup, powerdown, wakeup,
modechange, chop, and the block runs of the model and agreement benches) simulates the project's extraction
of the layouts of the drawn cells it holds: int1, int2, the quantizer, the bias cell, the clock generator
and the input chopper (Magic, capacitance only, parallel fingers merged by `tools/merge_fingers.py`).
The model, decimator and flow figures come from command benches. The OTA benches load each OTA with the
schematic network plus the extracted parasitics as lumped loads. In the lowfeed table the sign-off command
writes "met on the schematic" for some rows whose bench simulates extracted cells too; the datasheet's
performance table says what each row was simulated on.
The open items are listed in `signoff/pending`.

### lowfeed

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast mode, -6 dBFS in-band sine, 2048 bits, noiseless transistor SNDR in 78.1 kHz | at least 60 | 72.506 | dB | tt | 72.506 | 72.506 | met |
| First integrator peak differential swing at -6 dBFS | at most 0.25 | 0.21333 | V | tt | 0.21333 | 0.21333 | met (stretch) |
| Fast mode, DC input of +0.5 and -0.5 FS: mean of 200 bits after reset, error | at most 0.02 | 0 | FS | tt xin=0.5 | 0 | 0 | met |
| Slow mode, DC input of +0.5 FS: mean of 200 bits after reset, error | at most 0.02 | 0 | FS | tt slow=1 xin=0.5 | 0 | 0 | met |
| Supply power, fast mode, clock running | at most 3 | 1.1792 | mW | tt xin=0.5 | 1.1792 | 1.1792 | met |
| Supply power, slow mode, clock running | at most 0.8 | 0.29714 | mW | tt slow=1 xin=0.5 | 0.29714 | 0.29714 | met |
| OTA1 DC gain at the integrator feedback factor and load | at least 55 | 62.115 | dB | ss_hot | 62.115 | 69.576 | met on the schematic |
| OTA1 differential loop phase margin at the integrator feedback factor and load | at least 60 | 72.174 | deg | ff_cold | 72.174 | 78.82 | met on the schematic |
| OTA1 common-mode feedback loop phase margin | at least 45 | 95.14 | deg | tt | 95.14 | 96.04 | met on the schematic |
| OTA2 differential loop phase margin at its feedback factor and load | at least 60 | 73.408 | deg | ff_cold | 73.408 | 79.093 | met on the schematic |
| OTA2 common-mode feedback loop phase margin | at least 45 | 90.958 | deg | ff_cold | 90.958 | 92.138 | met on the schematic |
| From the end of a 10 us supply ramp, bias currents and OTA output common modes settled | at most 10 | 0.29 | us | tt | 0 | 0.29 | met |
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | at most 40 | 34.118 | ns | ss_hot | 20.189 | 34.118 | met on the schematic |
| OTA1 DC gain, every one of 40 mismatch samples | at least 55 | 59.541 | dB | ss_hot sample 13 | 59.541 | 66.591 | met on the schematic |
| Comparator input offset, untrimmed, every one of 40 mismatch samples | at most 30 | 13.887 | mV | ss_hot sample 38 | 0.095853 | 13.887 | met on the schematic |
| Model SNDR in 78.1 kHz at -6 dBFS, fast mode, with this corner's block parameters | at least 68 | 71.86 | dB | tt | 71.86 | 72.58 | met on the schematic |
| Model SNDR, stretch | at least 72 | 71.86 | dB | tt | 71.86 | 72.58 | missed on the schematic (stretch) |
| Bitstream mean, model against transistors | at most 0.01 | 0.000289 | FS | ss_hot | 4.7e-05 | 0.000289 | met on the schematic |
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
| Chopped offset (A - B)/2 at zero input, every one of 4 mismatch seeds | at most 50 | 1.295 | uV | ss_hot sample 2 | 0.118 | 1.295 | met on the schematic |
| Offset with chop low, (A + B)/2, at zero input, the same 4 seeds | no limit | -1741.7 | uV | ss_hot sample 1 | -1782 | 1237.1 | measured on the schematic (stretch) |
| After a mode change: OTA1 output common mode at the first counted edge, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.48855 | V | ss_cold to_slow=0 | 0.48855 | 0.50095 | met |
| After a mode change: OTA2 output common mode at the first counted edge, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.48666 | V | ss_cold to_slow=0 | 0.48666 | 0.50053 | met |
| After a mode change: OTA1 input common mode at the first counted edge, refn within 30 mV | at least 0.07, at most 0.13 | 0.10189 | V | ss_cold to_slow=0 | 0.10043 | 0.10189 | met |
| After a mode change: OTA2 input common mode at the first counted edge, refn within 30 mV | at least 0.07, at most 0.13 | 0.10295 | V | ss_cold to_slow=0 | 0.097166 | 0.10295 | met |
| After a mode change: OTA1 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.30904 | V | ss_cold to_slow=0 | 0.30904 | 0.36813 | met |
| After a mode change: OTA2 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.28146 | V | ss_cold to_slow=0 | 0.28146 | 0.35035 | met |
| After a mode change, DC input of +0.5 FS: mean of 200 bits, error | at most 0.02 | 0 | FS | ss_cold to_slow=0 | 0 | 0 | met |
| Input switch resistance from 0.1 to 0.6 V | at most 1000 | 428.58 | ohm | ss_hot | 80.138 | 428.58 | met on the schematic |
| Phase-2 series path of the first integrator: reference, DAC switch, right-plate switch | at most 1200 | 336.9 | ohm | ss_hot | 119.15 | 336.9 | met on the schematic |
| CMFB switch (1/0.15 um each side) at 0.8 V | at most 5000 | 1446.1 | ohm | ff_cold | 1446.1 | 1446.1 | met on the schematic |
| Slow mode: from the end of a 10 us supply ramp, bias currents and OTA output common modes settled | at most 10 | 4.36 | us | ss_cold slow=1 | 1.96 | 4.36 | met |
| Comparator offset search run twice in one run: difference | at most 0 | 0 | mV | tt | 0 | 0 | met on the schematic |
| Comparator decision at 1 mV, slower sign | at most 3 | 1.3976 | ns | ss_cold | 0.39126 | 1.3976 | met on the schematic |
| Non-overlap of p1 and p2, shortest gap | at least 0.5 | 0.98048 | ns | ff_cold | 0.98048 | 2.0206 | met on the schematic |
| Non-overlap of p1 and p2, longest gap | at most 2.5 | 2.1282 | ns | ss_cold | 1.0491 | 2.1282 | met on the schematic |
| p1e falls ahead of p1 | at least 0.3 | 0.83924 | ns | ff_cold | 0.83924 | 1.8052 | met on the schematic |
| Slowest 10-90% edge of p1, p2 and dacp | at most 0.5 | 0.39919 | ns | ss_cold | 0.23009 | 0.39919 | met on the schematic |
| Fast mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.493 | V | ss_cold xin=0.5 | 0.493 | 0.50576 | met |
| Fast mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.48964 | V | ss_cold xin=-0.5 | 0.48964 | 0.50375 | met |
| Fast mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.10255 | V | ff_cold xin=-0.5 | 0.099588 | 0.10255 | met |
| Fast mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.097526 | V | ff_cold xin=0.5 | 0.097526 | 0.10058 | met |
| Fast mode: OTA1 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.30798 | V | ss_cold xin=-0.5 | 0.30798 | 0.61513 | met |
| Fast mode: OTA2 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.28149 | V | ss_cold xin=-0.5 | 0.28149 | 0.59946 | met |
| Slow mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.50605 | V | ff_cold slow=1 xin=0.5 | 0.50047 | 0.50605 | met |
| Slow mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.50608 | V | ff_cold slow=1 xin=0.5 | 0.50013 | 0.50608 | met |
| Slow mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.10168 | V | ff_cold slow=1 xin=0.5 | 0.10068 | 0.10168 | met |
| Slow mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | at least 0.07, at most 0.13 | 0.095482 | V | ff_cold slow=1 xin=0.5 | 0.095482 | 0.098916 | met |
| Slow mode: OTA1 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.36809 | V | ss_cold slow=1 xin=0.5 | 0.36809 | 0.67573 | met |
| Slow mode: OTA2 tail source-drain voltage, least over the counted bits | at least 0.25 | 0.35004 | V | ss_cold slow=1 xin=0.5 | 0.35004 | 0.66435 | met |
| Power-down: vdd current with pd high and the clock running, typical | at most 1 | 0.036468 | uA | tt | 0.036468 | 0.036468 | met |
| Power-down: vdd current with pd high and the clock running | at most 10 | 0.13079 | uA | ss_hot | 0.01404 | 0.13079 | met |
| Power-down: p1, p2, both DAC gates and dout, sum of their levels, clock running | at most 0.05 | 1.4965e-05 | V | ss_hot | 4.1775e-06 | 1.4965e-05 | met |
| Power-down: comparator strobe below vdd, held in reset, clock running | at most 0.05 | 4.4022e-07 | V | ss_hot | 2.7552e-07 | 4.4022e-07 | met |
| Fast mode: from pd falling to the first counted bit | at most 10 | 3.3005 | us | ss_cold slow=0 | 3.3005 | 3.3005 | met |
| Slow mode: from pd falling to the first counted bit | no limit | 13.2 | us | ss_cold slow=1 | 13.2 | 13.2 | measured (stretch) |
| After wake-up: OTA1 output common mode at the first counted edge, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.49007 | V | ss_cold slow=0 | 0.49007 | 0.50072 | met |
| After wake-up: OTA2 output common mode at the first counted edge, 0.50 V within 30 mV | at least 0.47, at most 0.53 | 0.48802 | V | ss_cold slow=0 | 0.48802 | 0.50039 | met |
| After wake-up: OTA1 input common mode at the first counted edge, refn within 30 mV | at least 0.07, at most 0.13 | 0.10114 | V | ss_cold slow=0 | 0.10054 | 0.10114 | met |
| After wake-up: OTA2 input common mode at the first counted edge, refn within 30 mV | at least 0.07, at most 0.13 | 0.09733 | V | ss_cold slow=1 | 0.09733 | 0.10183 | met |
| After wake-up: OTA1 tail source-drain voltage, least over the first 32 counted bits | at least 0.25 | 0.30965 | V | ss_cold slow=0 | 0.30965 | 0.36871 | met |
| After wake-up: OTA2 tail source-drain voltage, least over the first 32 counted bits | at least 0.25 | 0.28184 | V | ss_cold slow=0 | 0.28184 | 0.35023 | met |

### int1

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | at most 40 | 33.018 | ns | ss_hot | 20.514 | 33.018 | met |
| First integrator layout area | no limit | 59722 | um2 | the bounding box of int1 | 59722 | 59722 | measured (stretch) |

### int2

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Second integrator: a full step at its input settles to 0.1% within phase 2, extracted | at most 45 | 29.895 | ns | ss_hot | 16.044 | 29.895 | met |
| Second integrator layout area | no limit | 23713 | um2 | the bounding box of int2 | 23713 | 23713 | measured (stretch) |

### quantizer

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quantizer: a decision at 1 mV through the summer, slower sign, extracted | at most 3 | 2.7324 | ns | ss_cold | 0.82259 | 2.7324 | met |
| Quantizer layout area | no limit | 13845 | um2 | the bounding box of quantizer | 13845 | 13845 | measured (stretch) |

### bias

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias cell: every gate line within 1% of its final gate drive 5 us after pd falls, fast mode, extracted | at most 1 | 0.00077423 | % | ff_cold | 0.00012576 | 0.00077423 | met |
| Bias cell layout area | no limit | 2514.9 | um2 | the bounding box of bias | 2514.9 | 2514.9 | measured (stretch) |

### clockgen

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock generator: shortest gap between p1 and p2, extracted | at least 0.5 | 0.98048 | ns | ff_cold | 0.98048 | 2.0206 | met |
| Clock generator: longest gap between p1 and p2, extracted | at most 2.5 | 2.1282 | ns | ss_cold | 1.0491 | 2.1282 | met |
| Clock generator layout area | no limit | 2665 | um2 | the bounding box of clockgen | 2665 | 2665 | measured (stretch) |

### inchop

Its last line was SIGNOFF PASS, so it is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Path from inp to C1's left plate, chopper and int1's input switch, from 0.1 to 0.6 V, chop low, extracted | at most 1000 | 885.99 | ohm | ss_hot | 185.16 | 885.99 | met |
| Path from inp to C1's left plate, chopper and int1's input switch, from 0.1 to 0.6 V, chop high, extracted | at most 1000 | 885.99 | ohm | ss_hot | 185.16 | 885.99 | met |
| Current through the open crossed pair, 0.6 V on inp and 0.1 V on inn, chop low, extracted | at most 1000 | 21.394 | pA | ss_hot | 3.0458 | 21.394 | met |
| Current through the open straight pair, 0.6 V on inp and 0.1 V on inn, chop high, extracted | at most 1000 | 21.394 | pA | ss_hot | 3.0458 | 21.394 | met |
| Load on p2 through its fall, extracted | no limit | 5.5987 | fF | tt | 5.5407 | 5.6359 | measured (stretch) |
| Load on p2b through its rise, extracted | no limit | 5.4166 | fF | tt | 5.3546 | 5.4593 | measured (stretch) |
| Input chopper layout area | no limit | 1019.6 | um2 | the bounding box of inchop | 1019.6 | 1019.6 | measured (stretch) |

<!-- results: end -->

## Layout

Every block of the modulator is drawn in Magic from the kit's device generators, as six cells, each DRC and LVS clean with its own configuration and row. The sizes below are printed by `make layout`, and the areas are the sign-off's figures.

| Cell | Contents | Size | Area |
|---|---|---|---|
| `int1` | OTA1, its CMFB, C1, Ci1 and Cg in common-centroid arrays with dummy rings, and their switches | 222.8 x 268.1 um | 59,722 um2 |
| `int2` | OTA2, its CMFB, C2 and Ci2 in one common-centroid array with a dummy ring, and their switches | 141.3 x 167.8 um | 23,713 um2 |
| `quantizer` | the summer's units common-centroid per side with dummy rings, their switches, and the StrongARM with its SR latch | 193.0 x 71.8 um | 13,845 um2 |
| `bias` | the reference and unit mirrors in two common-centroid rows with dummies, each replica branch under its own tail finger, the mode switches and clamps at the row ends | 52.9 x 47.5 um | 2,515 um2 |
| `clockgen` | one NMOS and one PMOS row of the kit's transistors, gate by gate, with the phase outputs and DAC gates on the top edge and equal driver-to-pin wires on p1, p1b, p2 and p2b | 127.5 x 20.9 um | 2,665 um2 |
| `inchop` | the four switches in one row with the switch-row procedure of the integrators, each output with one straight and one crossed gate, and the latch and drivers in the clock generator's logic rows | 42.7 x 23.9 um | 1,020 um2 |

The six cells add up to 103,480 um2 before the wiring between them; the drawn top, which places and wires them, comes later. The pictures are `doc/int1_layout.png`, `doc/int2_layout.png`, `doc/quantizer_layout.png`, `doc/bias_layout.png`, `doc/clockgen_layout.png` and `doc/inchop_layout.png`.

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every row of the specification), ngspice with the SKY130 PDK under `$PDK_ROOT`, Magic, Netgen and KLayout for the layout checks, Icarus Verilog for the decimator's benches, Yosys and OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME` for the decimator's flow, GNU make and Python 3 with its `venv` module and numpy. Only SIGNOFF PASS on the last line of a `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints.

    make          # the modulator at typical, fast and slow mode (dc bench)
    make check    # the tests and the whole sign-off

`make check` makes a virtual environment in `.venv` with the pinned packages of `requirements.txt` (numpy, pytest, and matplotlib with its dependencies) and runs the tests. Beside them it draws the six cells into `build/CELL.gds` and extracts each (`make layout`), then runs `signoff run` on every configuration in `signoff/` side by side (`lowfeed.toml` for the modulator, and `int1.toml`, `int2.toml`, `quantizer.toml`, `bias.toml`, `clockgen.toml` and `inchop.toml` for the drawn cells). It prints each log when all have ended, then the antenna check of every drawn cell (`make antenna`), then `signoff/pending`. The extraction is Magic's, flat and capacitance only, and `tools/merge_fingers.py` merges the parallel fingers of each transistor into one device with its whole width and finger count, as the schematics write them, so that the kit draws the right mismatch for it. The result, `build/CELL_merged.spice`, is the netlist that every bench holding that cell simulates, and the sign-off checks that it matches the schematic and holds Magic's capacitance. The sign-off does not check antennas, so the extraction script also runs Magic's antenna rules, and `tools/antenna_report.py` fails `make check` on any violation or on a log where the check did not finish. `make extraction` compares int1's merged netlist with Magic's flat netlist and the schematic, outside CI (see `doc/timing.md`). `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI (see `doc/crossings.md`), `make cycles` times 50 modulator cycles at tt with the drawn cells extracted and with every block a schematic, outside CI (see `doc/timing.md`), `make corners` runs the chop and mode-change benches at the corners that CI leaves out and the sine record at ss_hot and ff_cold, outside CI (see `doc/chopped_mode.md` and the datasheet), and `make doc/CELL_layout.png` draws the picture of a cell's layout. `.ci/run` installs the Debian packages that these need and runs `make check`. The post scripts and the model, agreement, decimator and flow benches run under the system Python with Debian's numpy. `make datasheet RUN="..."` redraws the datasheet's plots and performance table from the last whole run in `build/signoff/`. Scipy is not installed, because nothing in the project imports it: the model and the measurements need numpy alone, and the plots matplotlib.

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, and each must fail its row.

| Slip | Patch in `tests/faults/` | Must fail |
|---|---|---|
| OTA1's NMOS cascode gates on the sink bias line | `ota1_cascode_gate_on_sink_line.patch` | `ota1_gain` |
| A missing via on the first integrator's C1 right plate (layout) | `int1_c1rn_via_missing.patch` | LVS of `int1` |
| The Cg path uncrossed, alike in schematic and layout, which flips g1 | `int1_cg_uncrossed.patch` | `model_sndr` at every corner |
| The decimator's third comb delay loaded from the first comb | `decimator_comb_delay.patch` | `decimator_failures` |
| The refn unit of the second integrator's negative C2 wired to the refp part's bottom plate (layout) | `int2_c2lbn_unit_on_c2lan.patch` | LVS of `int2` |
| The via3 from the quantizer's negative top-plate bus to its riser left out (layout) | `quantizer_cmpn_via3_missing.patch` | LVS of `quantizer` |
| The clamp of the vbnc line with its gate on pdb (layout) | `bias_clamp_gate_on_pdb.patch` | LVS of `bias` |
| The via2 from the f2 lane to its gate track left out (layout) | `clockgen_f2_via2_missing.patch` | LVS of `clockgen` |
| The clamp of the sink gate line vbn left out, alike in schematic and layout | `bias_sink_line_unclamped.patch` | `pd_current_tt` |
| The chopper's crossed pair driven from the straight pair's gate lines, alike in schematic and layout | `inchop_crossed_on_straight_drive.patch` | `inchop_offpair_straight` |
| The via2 from the chopper's x lane to its switch-row track left out (layout) | `inchop_x_via2_missing.patch` | LVS of `inchop` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | Magic Tcl scripts of the drawn cells: the bias cell, the clock generator and the input chopper, which share the logic-row procedures of `comparator.tcl`, the capacitor arrays, OTA and switch-row procedures and the channel join that both integrators call with their own sizes (`int1.tcl`, `int2.tcl`), the summer arrays and the comparator that `quantizer.tcl` joins, and `extract.tcl`, the flat extraction and antenna check of a drawn cell |
| `extraction/` | the configuration that compares int1's netlists, run by `make extraction`, the one that times 50 cycles, run by `make cycles`, and the one of the new modes' corners outside CI, run by `make corners` |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the decimator's configuration and script for the stock OpenROAD flow |
| `tools/` | the finger merge of the extraction, the antenna report, the README's results table, the datasheet's plots and table, the layout picture, the model bitstreams of the decimator bench, the offset share of the first integrator |
| `benches/` | ngspice decks and their post scripts |
| `lowfeed/` | the measurement package that turns waveforms into figures, the behavioural model, the block runs that give its parameters, and the agreement measure |
| `signoff/` | the sign-off configurations, their locked limits and the pending list |
| `tests/` | tests of the measurement package, the model and the decimator, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, review table, design failures, run-time notes, crossings, notes on the decimator, the planted Cg fault, DC accuracy and the model's noise |
