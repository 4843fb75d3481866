# Lowfeed datasheet

Lowfeed is a second-order, 1-bit switched-capacitor delta-sigma modulator on SKY130, the power-telemetry ADC of a processor die. It uses the low-distortion input-feedforward loop with two delaying integrators, a small resonator path (Cg) and a passive summer ahead of a PMOS-input StrongARM comparator. In fast mode it runs from a 10 MHz clock at OSR 64 (78.1 kHz band), and in slow mode from 2.5 MHz at a quarter of the bias current (19.5 kHz band). A sinc3 decimator by 64 in SystemVerilog turns the bitstream into 20-bit words.

Every figure here comes from the CI run of .ci/run on a clean clone of commit 89a4b43 on 2026-12-25, with an empty HOME on 8 cores, unless a line names another run.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | analog input, 0.35 V common mode, 0.5 V differential full scale (FS) |
| refp, refn | in | reference, 0.60 V and 0.10 V |
| ibias | in | 10 uA, sunk by a diode-connected nfet |
| clk | in | 10 MHz (fast) or 2.5 MHz (slow) |
| rst | in | high clears both integrators |
| slow | in | high selects slow mode |
| pd | in | high powers the modulator down: the bias lines are clamped off, the phases and the strobe are held, `dout` is held low |
| chop | in | high swaps `inp` and `inn` ahead of every sampling path; taken by the chopper while phase 2 is high, so a change lands between samples |
| dout | out | bitstream, 1 is +FS; changes after `clk` falls |

The decimator (`rtl/sinc3_decimator.sv`) runs from the same `clk` and registers `dout` on the rising edge.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | modulator clock |
| rst | in | 1 | synchronous reset, active high |
| dout | in | 1 | modulator bit |
| data | out | 20 | two's complement word, full scale +-2^18 |
| valid | out | 1 | high for one clock every 64 clocks when `data` is new |

## Operating conditions

The figures assume these conditions, which every bench applies. The start-up bench alone ramps the supply, and the others start with it up.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Supply ramp | from 0 V in 10 us, with the clock, reference, input and bias current following it and `rst` held through the ramp and for 16 cycles after it |
| Faster supply ramp | with `rst` held as above, the bias lines and the OTA common modes settle only after its 16 cycles have ended, so the common modes at the first counted bit fail their windows |
| Temperature | -20 to 100 C |
| Clock | 50% duty, 1 ns edges, through 50 ohm |
| Clock jitter | 10 ps rms on the input sample (in the model) |
| Reset | at least 16 clock cycles with the clock running (1.6 us fast, 6.4 us slow) |
| Reset after `pd` falls | at least 32 clock cycles with the clock running (3.2 us fast, 12.8 us slow) |
| Reset after a mode change | at least 16 cycles of the new clock, `rst` raised before `slow` and the clock change |
| Reset at a swap of `chop` | two clock cycles, `rst` raised with the change of `chop` |
| Reference | 0.60 and 0.10 V, each through 50 ohm |
| Input | 0.35 V common mode, each side through 100 ohm |
| Bias | 10 uA into `ibias` from the host's own source, not counted in the supply current |
| Load on dout | the D pin of one sky130_fd_sc_hd__dfxtp_1 flip-flop (1.7 fF) |

The 200-bit count of the DC rows starts at the first rising `clk` edge after `rst` falls.

## Performance

Each row says what it was simulated on. The transistor benches hold every analog block as transistors, with every block (the two integrators, the quantizer, the bias cell, the clock generator and the input chopper) taken from the extraction of its layout (Magic, capacitance only, parallel fingers merged into one device each). The settle bench is the one exception: it holds a fixed 1 mV at the comparator, so it keeps the summer and the comparator apart as schematics beside the extracted integrators, bias cell and clock generator. The transistor bitstream is noiseless, because ngspice devices make no noise in a transient. The model's SNDR includes noise, which is an estimate from `.noise` since ngspice has no periodic noise analysis.

<!-- performance: begin -->
Written by `tools/datasheet_table.py` from the CI run of .ci/run on a clean clone of commit 89a4b43 on 2026-12-25, with an empty HOME on 8 cores (55 minutes in all). Each figure is the worst over the corners,
modes and samples that its row covers.

| Parameter | Worst | Unit | Where | Limit | Simulated on |
|---|---|---|---|---|---|
| Fast mode, -6 dBFS in-band sine, 2048 bits, noiseless transistor SNDR in 78.1 kHz | 72.51 | dB | tt | at least 60 | transistors, every block extracted |
| First integrator peak differential swing at -6 dBFS (stretch) | 0.2133 | V | tt | at most 0.25 | transistors, every block extracted |
| Fast mode, DC input of +0.5 and -0.5 FS: mean of 200 bits after reset, error | 0 | FS | tt xin=0.5 | at most 0.02 | transistors, every block extracted |
| Slow mode, DC input of +0.5 FS: mean of 200 bits after reset, error | 0 | FS | tt slow=1 xin=0.5 | at most 0.02 | transistors, every block extracted |
| Supply power, fast mode, clock running | 1.179 | mW | tt xin=0.5 | at most 3 | transistors, every block extracted |
| Supply power, slow mode, clock running | 0.2971 | mW | tt slow=1 xin=0.5 | at most 0.8 | transistors, every block extracted |
| OTA1 DC gain at the integrator feedback factor and load | 62.12 | dB | ss_hot | at least 55 | schematic, extracted loads |
| OTA1 differential loop phase margin at the integrator feedback factor and load | 72.17 | deg | ff_cold | at least 60 | schematic, extracted loads |
| OTA1 common-mode feedback loop phase margin | 95.14 | deg | tt | at least 45 | schematic, extracted loads |
| OTA2 differential loop phase margin at its feedback factor and load | 73.41 | deg | ff_cold | at least 60 | schematic, extracted loads |
| OTA2 common-mode feedback loop phase margin | 90.96 | deg | ff_cold | at least 45 | schematic, extracted loads |
| From the end of a 10 us supply ramp, bias currents and OTA output common modes settled | 0.29 | us | tt | at most 10 | transistors, every block extracted |
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | 34.12 | ns | ss_hot | at most 40 | transistors, extracted int1, int2, bias cell and clock generator |
| OTA1 DC gain, every one of 40 mismatch samples | 59.54 | dB | ss_hot sample 13 | at least 55 | schematic, extracted loads |
| Comparator input offset, untrimmed, every one of 40 mismatch samples | 13.89 | mV | ss_hot sample 38 | at most 30 | schematic |
| Model SNDR in 78.1 kHz at -6 dBFS, fast mode, with this corner's block parameters | 71.86 | dB | tt | at least 68 | model, block runs with every block extracted |
| Model SNDR, stretch | 71.86 | dB | tt | at least 72 | model, block runs with every block extracted |
| Bitstream mean, model against transistors | 0.000289 | FS | ss_hot | at most 0.01 | transistors, every block extracted, and model |
| First integrator layout area (stretch) | 59722 | um2 | the bounding box of int1 | printed | layout |
| Self-checking bench: output words that differ from the reference model | 0 |  | logic, no corner | at most 0 | RTL in Icarus |
| Self-checking bench: output words compared | 1280 |  | logic, no corner | at least 1000 | RTL in Icarus |
| Reset test in Icarus: output samples with an unknown bit | 0 |  | logic, no corner | at most 0 | RTL in Icarus |
| Decimator, stock OpenROAD flow: routing violations | 0 |  | the flow's slow and fast corners | at most 0 | decimator layout, OpenROAD |
| On-chip variation derate applied in timing | 5 | % | the flow's slow and fast corners | at least 5 | decimator layout, OpenROAD |
| Decimator flow: worst setup slack, slow corner | 28.54 | ns | the flow's slow and fast corners | at least 0 | decimator layout, OpenROAD |
| Decimator flow: worst hold slack, slow corner | 0.638 | ns | the flow's slow and fast corners | at least 0 | decimator layout, OpenROAD |
| Decimator flow: worst setup slack, fast corner | 36.66 | ns | the flow's slow and fast corners | at least 0 | decimator layout, OpenROAD |
| Decimator flow: worst hold slack, fast corner | 0.14 | ns | the flow's slow and fast corners | at least 0 | decimator layout, OpenROAD |
| Chopped offset (A - B)/2 at zero input, every one of 4 mismatch seeds | 1.295 | uV | ss_hot sample 2 | at most 50 | transistors, every block extracted, and block runs |
| Offset with chop low, (A + B)/2, at zero input, the same 4 seeds (stretch) | 1237 | uV | ss_hot sample 2 | printed | transistors, every block extracted, and block runs |
| After a mode change: OTA1 output common mode at the first counted edge, 0.50 V within 30 mV | 0.4886 | V | ss_cold to_slow=0 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| After a mode change: OTA2 output common mode at the first counted edge, 0.50 V within 30 mV | 0.4867 | V | ss_cold to_slow=0 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| After a mode change: OTA1 input common mode at the first counted edge, refn within 30 mV | 0.1004 | V | ss_cold to_slow=1 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| After a mode change: OTA2 input common mode at the first counted edge, refn within 30 mV | 0.09717 | V | ss_cold to_slow=1 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| After a mode change: OTA1 tail source-drain voltage, least over the counted bits | 0.309 | V | ss_cold to_slow=0 | at least 0.25 | transistors, every block extracted |
| After a mode change: OTA2 tail source-drain voltage, least over the counted bits | 0.2815 | V | ss_cold to_slow=0 | at least 0.25 | transistors, every block extracted |
| After a mode change, DC input of +0.5 FS: mean of 200 bits, error | 0 | FS | ss_cold to_slow=1 | at most 0.02 | transistors, every block extracted |
| Input switch resistance from 0.1 to 0.6 V | 428.6 | ohm | ss_hot | at most 1000 | schematic |
| Phase-2 series path of the first integrator: reference, DAC switch, right-plate switch | 336.9 | ohm | ss_hot | at most 1200 | schematic |
| CMFB switch (1/0.15 um each side) at 0.8 V | 1446 | ohm | ff_cold | at most 5000 | schematic |
| Slow mode: from the end of a 10 us supply ramp, bias currents and OTA output common modes settled | 4.36 | us | ss_cold slow=1 | at most 10 | transistors, every block extracted |
| Comparator offset search run twice in one run: difference | 0 | mV | tt | at most 0 | schematic |
| Comparator decision at 1 mV, slower sign | 1.398 | ns | ss_cold | at most 3 | schematic |
| Non-overlap of p1 and p2, shortest gap | 0.9805 | ns | ff_cold | at least 0.5 | extracted clock generator |
| Non-overlap of p1 and p2, longest gap | 2.128 | ns | ss_cold | at most 2.5 | extracted clock generator |
| p1e falls ahead of p1 | 0.8392 | ns | ff_cold | at least 0.3 | extracted clock generator |
| Slowest 10-90% edge of p1, p2 and dacp | 0.3992 | ns | ss_cold | at most 0.5 | extracted clock generator |
| Fast mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | 0.493 | V | ss_cold xin=0.5 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| Fast mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | 0.4896 | V | ss_cold xin=-0.5 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| Fast mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | 0.09959 | V | ss_cold xin=0.5 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| Fast mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | 0.09753 | V | ff_cold xin=0.5 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| Fast mode: OTA1 tail source-drain voltage, least over the counted bits | 0.308 | V | ss_cold xin=-0.5 | at least 0.25 | transistors, every block extracted |
| Fast mode: OTA2 tail source-drain voltage, least over the counted bits | 0.2815 | V | ss_cold xin=-0.5 | at least 0.25 | transistors, every block extracted |
| Slow mode: OTA1 output common mode at the first counted edge after reset, 0.50 V within 30 mV | 0.5005 | V | ss_cold slow=1 xin=0.5 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| Slow mode: OTA2 output common mode at the first counted edge after reset, 0.50 V within 30 mV | 0.5001 | V | ss_cold slow=1 xin=0.5 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| Slow mode: OTA1 input common mode at the first counted edge after reset, refn within 30 mV | 0.1007 | V | ss_cold slow=1 xin=0.5 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| Slow mode: OTA2 input common mode at the first counted edge after reset, refn within 30 mV | 0.09548 | V | ff_cold slow=1 xin=0.5 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| Slow mode: OTA1 tail source-drain voltage, least over the counted bits | 0.3681 | V | ss_cold slow=1 xin=0.5 | at least 0.25 | transistors, every block extracted |
| Slow mode: OTA2 tail source-drain voltage, least over the counted bits | 0.35 | V | ss_cold slow=1 xin=0.5 | at least 0.25 | transistors, every block extracted |
| Power-down: vdd current with pd high and the clock running, typical | 0.03647 | uA | tt | at most 1 | transistors, every block extracted |
| Power-down: vdd current with pd high and the clock running | 0.1308 | uA | ss_hot | at most 10 | transistors, every block extracted |
| Power-down: p1, p2, both DAC gates and dout, sum of their levels, clock running | 1.496e-05 | V | ss_hot | at most 0.05 | transistors, every block extracted |
| Power-down: comparator strobe below vdd, held in reset, clock running | 4.402e-07 | V | ss_hot | at most 0.05 | transistors, every block extracted |
| Fast mode: from pd falling to the first counted bit | 3.3 | us | ss_cold slow=0 | at most 10 | transistors, every block extracted |
| Slow mode: from pd falling to the first counted bit (stretch) | 13.2 | us | ss_cold slow=1 | printed | transistors, every block extracted |
| After wake-up: OTA1 output common mode at the first counted edge, 0.50 V within 30 mV | 0.4901 | V | ss_cold slow=0 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| After wake-up: OTA2 output common mode at the first counted edge, 0.50 V within 30 mV | 0.488 | V | ss_cold slow=0 | at least 0.47 and at most 0.53 | transistors, every block extracted |
| After wake-up: OTA1 input common mode at the first counted edge, refn within 30 mV | 0.1005 | V | ss_cold slow=1 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| After wake-up: OTA2 input common mode at the first counted edge, refn within 30 mV | 0.09733 | V | ss_cold slow=1 | at least 0.07 and at most 0.13 | transistors, every block extracted |
| After wake-up: OTA1 tail source-drain voltage, least over the first 32 counted bits | 0.3096 | V | ss_cold slow=0 | at least 0.25 | transistors, every block extracted |
| After wake-up: OTA2 tail source-drain voltage, least over the first 32 counted bits | 0.2818 | V | ss_cold slow=0 | at least 0.25 | transistors, every block extracted |
| First integrator, fast mode: a full DAC step settles to 0.1%, extracted | 33.02 | ns | ss_hot | at most 40 | extracted int1 alone |
| First integrator layout area (stretch) | 59722 | um2 | the bounding box of int1 | printed | layout |
| Second integrator: a full step at its input settles to 0.1% within phase 2, extracted | 29.89 | ns | ss_hot | at most 45 | extracted int2 alone |
| Second integrator layout area (stretch) | 23713 | um2 | the bounding box of int2 | printed | layout |
| Quantizer: a decision at 1 mV through the summer, slower sign, extracted | 2.732 | ns | ss_cold | at most 3 | extracted quantizer alone |
| Quantizer layout area (stretch) | 13845 | um2 | the bounding box of quantizer | printed | layout |
| Bias cell: every gate line within 1% of its final gate drive 5 us after pd falls, fast mode, extracted | 0.0007742 | % | ff_cold | at most 1 | extracted bias alone |
| Bias cell layout area (stretch) | 2515 | um2 | the bounding box of bias | printed | layout |
| Clock generator: shortest gap between p1 and p2, extracted | 0.9805 | ns | ff_cold | at least 0.5 | layout |
| Clock generator: longest gap between p1 and p2, extracted | 2.128 | ns | ss_cold | at most 2.5 | layout |
| Clock generator layout area (stretch) | 2665 | um2 | the bounding box of clockgen | printed | layout |
| Path from inp to C1's left plate, chopper and int1's input switch, from 0.1 to 0.6 V, chop low, extracted | 886 | ohm | ss_hot | at most 1000 | layout |
| Path from inp to C1's left plate, chopper and int1's input switch, from 0.1 to 0.6 V, chop high, extracted | 886 | ohm | ss_hot | at most 1000 | layout |
| Current through the open crossed pair, 0.6 V on inp and 0.1 V on inn, chop low, extracted | 21.39 | pA | ss_hot | at most 1000 | layout |
| Current through the open straight pair, 0.6 V on inp and 0.1 V on inn, chop high, extracted | 21.39 | pA | ss_hot | at most 1000 | layout |
| Load on p2 through its fall, extracted (stretch) | 5.636 | fF | ff_cold | printed | layout |
| Load on p2b through its rise, extracted (stretch) | 5.459 | fF | ff_cold | printed | layout |
| Input chopper layout area (stretch) | 1020 | um2 | the bounding box of inchop | printed | layout |
| Schreier figure of merit, SNDR + 10 log10(BW/P), from 71.86 dB and 1.179 mW | 150.1 | dB | model tt, power at tt | printed | model, block runs with every block extracted; transistors, every block extracted |

DC accuracy over the 40 mismatch samples of the OTA1 loop bench at each corner (schematic, extracted
loads), and the model's gain error with each corner's measured coefficients. The offset is OTA1's,
referred to the modulator's input through C1 and Cg. The parasitics of the right-plate nets, which the
bench's network leaves out, add a few percent on the extracted int1. The bench's gain error is that of
the loop as planned, and the other contributions are in the DC accuracy note.

| Quantity | Corner | Mean | Sigma | Worst | Unit | Simulated on |
|---|---|---|---|---|---|---|
| Input-referred offset from OTA1 | ss_hot | +0.069 | 0.761 | +2.225 | mV | schematic, extracted loads |
| Input-referred offset from OTA1 | ss_cold | +0.070 | 0.722 | +2.165 | mV | schematic, extracted loads |
| OTA1 input offset, phase-2 copy | ss_hot | -0.069 | 0.757 | -2.211 | mV | schematic, extracted loads |
| OTA1 input offset, phase-2 copy | ss_cold | -0.070 | 0.717 | -2.151 | mV | schematic, extracted loads |
| Gain error of the loop as planned at this OTA1 gain, slope over +-0.6 FS | ss_hot | -646.5 | 0.01 | -646.5 | ppm | schematic, extracted loads |
| Gain error of the loop as planned at this OTA1 gain, slope over +-0.6 FS | ss_cold | -646.4 | 0.01 | -646.4 | ppm | schematic, extracted loads |
| Gain error, model with this corner's coefficients, slope over +-0.6 FS | ss_hot | -530.8 | one run | -530.8 | ppm | model, block runs with every block extracted |
| Gain error, model with this corner's coefficients, slope over +-0.6 FS | ss_cold | -911.3 | one run | -911.3 | ppm | model, block runs with every block extracted |
<!-- performance: end -->

## Model

The model (`lowfeed/model.py`) runs the loop's difference equations with one term for each non-ideality: leakage and gain error of both integrators from finite gain (equation (11) of section 2-3 of 'Design of a Single-Loop Fifth-Order Sigma-Delta Modulator with 12 MHz Nyquist Bandwidth and 15-Bit Resolution'), kT/C noise of C1 and C2, OTA1's noise from `.noise`, single-pole settling with slew limiting and the output's jump as phase 2 starts, the comparator's offset, and jitter on the input sample. At each corner the model bench takes its parameters from runs of the blocks as built:

- the loop-gain benches of OTA1 and OTA2 give each DC gain and crossover,
- a 40-cycle transient of both integrators (the first one extracted) and the summer, under a chosen input and decision sequence, gives a1, the DAC's a1, g1, a2, c1, c2 with their signs, the first integrator's offset, the summer gain, each output's steepest slope and its jump at the start of phase 2,
- `.noise` of OTA1 with its phase-2 network gives the noise spectrum, less the part of the first integrator's switches and the reference resistors, whose noise the kT/C term of C1 already holds, referred to the input through the noise gain 1 + a1 + g1.

The comparator offset is the specification's limit of 30 mV at every corner, because a run without mismatch shows only its systematic part. The sampling capacitors for kT/C are the drawn ones (2.0 and 0.5 pF a side).

<!-- model: begin -->
Written by `tools/datasheet_table.py` from the model bench of the CI run of .ci/run on a clean clone of commit 89a4b43 on 2026-12-25, with an empty HOME on 8 cores (55 minutes in all).

| Parameter | Unit | ff_cold | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|
| a1 |  | 0.2500 | 0.2499 | 0.2499 | 0.2499 |
| a1_dac |  | 0.2506 | 0.2500 | 0.2498 | 0.2502 |
| g1 | 1e-3 | +1.509 | +1.746 | +1.781 | +1.659 |
| a2 |  | 0.5005 | 0.4996 | 0.4977 | 0.4997 |
| c1 |  | 8.053 | 7.730 | 7.725 | 7.889 |
| c2 |  | 8.041 | 7.723 | 7.714 | 7.881 |
| summer_gain |  | 0.0553 | 0.0582 | 0.0583 | 0.0568 |
| offset_v | uV | 11 | 78 | 83 | 83 |
| gain1 | V/V | 3012 | 1935 | 1276 | 2381 |
| gain2 | V/V | 2667 | 1713 | 1161 | 2149 |
| tau1_ns | ns | 1.93 | 2.39 | 3.13 | 2.43 |
| tau2_ns | ns | 2.22 | 2.79 | 3.59 | 2.78 |
| slew1_v_per_us | V/us | 72 | 57 | 53 | 63 |
| slew2_v_per_us | V/us | 28 | 27 | 24 | 28 |
| kick1 | steps | 1.53 | 1.55 | 1.47 | 1.54 |
| kick2 | steps | 1.62 | 1.61 | 1.66 | 1.65 |
| phase2_ns | ns | 48.3 | 46.5 | 46.6 | 47.7 |
| ota1_noise_total_v2 | 1e-9 V2 | 9.6 | 8.6 | 14.0 | 11.2 |
| temp_c | C | -20 | -20 | 100 | 27 |
| SNDR at -6 dBFS | dB | 72.34 | 72.58 | 72.27 | 71.86 |
<!-- model: end -->

## Power-down and wake-up

While `pd` is high the bias cell opens its mirror units and clamps each gate line to the rail that turns its devices off, so no OTA, replica or CMFB branch conducts. The clock generator holds both of its first stages high, which keeps p1, p2 and every DAC gate low and the comparator strobe in reset whatever `clk` does, and the SR latch is cleared, so `dout` stays low. The `ibias` pin keeps its diode, so the host's current still has a path and the pin stays near 0.7 V. The supply current is then junction and subthreshold leakage.

After `pd` falls the gate lines recharge from their replicas and the SC CMFB brings the common modes back, so the host must hold `rst` for at least 32 cycles after the fall, twice the count of a normal start. The count was chosen from the wake-up bench at ss_cold in both modes. The first counted bit then comes 33 cycles after `pd` falls.

<!-- powerdown: begin -->
Written by `tools/datasheet_table.py` from the CI run of .ci/run on a clean clone of commit 89a4b43 on 2026-12-25, with an empty HOME on 8 cores (55 minutes in all).

| Quantity | Unit | ff_cold | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|
| Supply current in power-down, clock running | uA | 0.041 | 0.014 | 0.131 | 0.036 |
| From pd falling to the first counted bit, fast mode | us | outside CI | 3.30 | outside CI | outside CI |
| The same, slow mode | us | outside CI | 13.20 | outside CI | outside CI |
| `ibias` pin in power-down, 10 uA from the host | V | 0.695 | 0.729 | 0.678 | 0.690 |
<!-- powerdown: end -->

These figures are at the four sign-off corners. With fast transistors at 1.98 V and 100 C, which no sign-off corner holds, the power-down current fails the 10 uA row.

## Chopped mode

With `chop` high the chopper swaps `inp` and `inn` ahead of C1 and Cx. It takes `chop` while phase 2 is high, so a swap lands between two samples, and each pair closes only after the other has opened. The host raises `rst` for two cycles at every swap, so that each half starts from the zero state (a swap is a step of twice the input, which from a running state drives the second integrator past its range near full scale). With A the reading of a half with `chop` low and B of a half with `chop` high, (A - B)/2 is the input without the offset and (A + B)/2 is the offset. The gain error stays in (A - B)/2. The decimator does not drive this sequence yet, so the host or its own logic must.

Each half is read by the corrected mean of the agreement bench in the chop bench, 64 bits a half at zero input (100 bits in the runs below), whose resolution on the model's noiseless bitstream of the same length is 1.3 to 3.2 uV over the corners (0.9 to 1.9 uV with 100 bits). The chopped-mode note has the design and the record of a swap at 0.8 FS.

| Quantity | Unit | ff_cold | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|
| Offset with `chop` low, (A + B)/2, no mismatch | uV | 96.6 | 87.5 | 85.1 | 95.4 |
| Chopped offset, (A - B)/2, no mismatch | uV | 22.1 | 1.5 | 0.7 | 6.1 |

These come from the chop line of `make corners` on commit 37c6675 (`signoff sim extraction/corners.toml chop --samples 0` at the four corners). The first line is the modulator's systematic offset, mostly the switches' charge injection. They were taken with the first chopper, which opened both pairs in every phase 2, and 100-bit halves. With the cross-coupled drivers of commit 2c8d6ba and 64-bit halves, the same bench at tt read 96.4 uV unchopped and 2.0 uV chopped; the other corners were not run again.

With mismatch, the CI row `chop_offset` at ss_hot, 4 fixed seeds, every block extracted, first chopper and 100-bit halves (`signoff sim signoff/lowfeed.toml chop --corner ss_hot` on commit 37c6675, and the same figures in the clean-clone CI run of commit cd653cf):

| Seed | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Offset with `chop` low, uV | -1736.5 | +1241.8 | +434.7 | -1782.1 |
| Chopped offset, uV (at most 50) | 0.73 | 0.38 | 0.61 | 0.05 |

## Mode change

A change between fast and slow mode is made under reset: the host raises `rst`, changes `slow` and the clock together, and holds `rst` for at least 16 cycles of the new clock. The count was chosen from the mode-change bench at ss_cold in both directions, and a chopped pair starts again after a change.

Figures of the mode-change bench at +0.5 FS with a 16-cycle reset (`signoff sim` of the bench at each corner on commit 406010e with the bench added, the chopper then a schematic). The 200-bit mean read exactly 0.5 FS in every run. CI judges the dc bench's limits at ss_cold in both directions.

| Quantity | Direction | Unit | ff_cold | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|---|
| OTA1 output common mode at the first bit | slow to fast | V | 0.503 | 0.489 | 0.491 | 0.499 |
| OTA2 output common mode at the first bit | slow to fast | V | 0.503 | 0.487 | 0.490 | 0.498 |
| OTA1 input common mode at the first bit | slow to fast | V | 0.103 | 0.102 | 0.104 | 0.104 |
| OTA2 input common mode at the first bit | slow to fast | V | 0.099 | 0.103 | 0.105 | 0.101 |
| Least OTA1 tail Vsd over the 200 bits | slow to fast | V | 0.615 | 0.309 | 0.475 | 0.526 |
| Least OTA2 tail Vsd over the 200 bits | slow to fast | V | 0.598 | 0.281 | 0.436 | 0.499 |
| OTA1 output common mode at the first bit | fast to slow | V | 0.507 | 0.501 | 0.502 | 0.504 |
| OTA2 output common mode at the first bit | fast to slow | V | 0.507 | 0.501 | 0.501 | 0.504 |
| OTA1 input common mode at the first bit | fast to slow | V | 0.101 | 0.100 | 0.101 | 0.101 |
| OTA2 input common mode at the first bit | fast to slow | V | 0.095 | 0.097 | 0.099 | 0.097 |
| Least OTA1 tail Vsd over the 200 bits | fast to slow | V | 0.676 | 0.368 | 0.555 | 0.596 |
| Least OTA2 tail Vsd over the 200 bits | fast to slow | V | 0.666 | 0.350 | 0.526 | 0.577 |

## Area and power

| Quantity | Value | Source |
|---|---|---|
| Supply power, fast mode | 1.179 mW | transistors at tt, DC input of +0.5 FS, clock running, `ibias` fed from its own source |
| Supply power, slow mode | 0.297 mW | transistors at tt, DC input of +0.5 FS, clock running, `ibias` fed from its own source |
| First integrator (OTA1, its CMFB, switches and capacitors), drawn | 222.8 x 268.1 um, 59,722 um2 | `make layout` |
| Second integrator (OTA2, its CMFB, switches and capacitors), drawn | 141.3 x 167.8 um, 23,713 um2 | `make layout` |
| Quantizer (summer, StrongARM and SR latch), drawn | 193.0 x 71.8 um, 13,845 um2 | `make layout` |
| Bias cell (mirrors, replicas, mode switches and power-down clamps), drawn | 52.9 x 47.5 um, 2,515 um2 | `make layout`, area from the sign-off |
| Clock generator, drawn | 127.5 x 20.9 um, 2,665 um2 | `make layout` |
| Input chopper, drawn | 42.7 x 23.9 um, 1,020 um2 | `make layout` |
| Decimator, stock flow on sky130hd | 26,450 um2 die, 10,187 um2 of cells | `flow` bench |

Every block is drawn, and the six cells add up to 103,480 um2 before the wiring between them. There is no drawn top yet, so the modulator's whole area is not known.

## Plots

The plots are drawn by `tools/datasheet_plots.py` (`make datasheet`) from the run folders of the same run.

![Model spectrum](plots/model_spectrum.png)

The model's output at the corner with the lowest SNDR, with that corner's parameters, Hann window, 2^16 samples. The dashed line is the band edge.

![Model SNDR against level](plots/model_sndr_level.png)

SNDR against input level from the model at tt and at the worst corner, 2^16 samples a level. This curve is not a sign-off row; it is computed from the model parameters that the model bench wrote in the run.

![Transistor spectrum](plots/sine_spectrum.png)

The transistor record at tt: 2048 bits of a -6 dBFS sine in bin 5 after 16 settling cycles, Hann window. The band ends at bin 16, the signal takes bins 3 to 7, and bins 0 to 2 are left out, so the in-band noise is read from nine bins (8 to 16). The record is noiseless, so its SNDR (72.5 dB) is a quantization and distortion figure with a coarse noise floor, not a noise figure. The CI runs of commit d2deab0, before the bias cell and the clock generator were drawn, and of commit f30c106, before the chopper and with 64 settling cycles, read 77.9 and 74.1 dB. Nine bins make a coarse floor that moves by several dB with any change of the loop's idle patterns, and we have not isolated which change moved it. The row asks for 60 dB. Outside CI, the same record read 71.53 dB at ss_hot (`signoff sim` on commit 03a878f, the chopper then a schematic) and 69.52 dB at ff_cold (on commit 406010e, with 64 settling cycles). At ff_cold the error of each cycle's integration is the simulator's time step across clock edges that fall between the bench clock's breakpoints, and it falls from 70 to 5 uV rms on w1 at reltol 1e-4 in shorter records, so these figures are records at the default tolerances rather than the circuit's limit. In 20 behavioural runs of the ideal loop with a white input error of 21 to 52 uV rms, a single 2048-bit figure fell anywhere from 70 to 81 dB.

![OTA1 loop gain](plots/ota1_loop.png)

OTA1's differential loop gain at tt in both switch states of the first integrator, loaded by its own network and CMFB, the second integrator's network and the summer, plus the extracted parasitics as lumped loads.

![Settling](plots/settle.png)

The extracted first integrator at ss_hot after a 2 FS DAC step, in the whole-modulator settle bench: w1, and its distance from the final value against the step. The dashed line is 0.1% and the dotted line the 40 ns limit.

![Layout of int1](int1_layout.png)

The drawn first integrator (`make doc/int1_layout.png`).

![Layout of int2](int2_layout.png)

The drawn second integrator (`make doc/int2_layout.png`): OTA2 on the left of the channel, the switch row on the right, C2 and Ci2 in one array below with the CMFB's two small arrays beside it.

![Layout of the quantizer](quantizer_layout.png)

The drawn quantizer (`make doc/quantizer_layout.png`): the comparator in the middle, each side's summer array and switch row mirrored about it.

![Layout of the bias cell](bias_layout.png)

The drawn bias cell (`make doc/bias_layout.png`): the two mirror rows below, the replica, switch and clamp rows above, every port on the top edge.

![Layout of the clock generator](clockgen_layout.png)

The drawn clock generator (`make doc/clockgen_layout.png`): the PMOS row over the NMOS row, the outputs on the top edge and the inputs on the bottom edge.

## Open items

- OTA1's offset reaches the input nearly one for one: over 40 mismatch samples its sigma is 0.761 mV at ss_hot in the OTA1 bench (0.15% of full scale, about 6% more with the right-plate parasitics of the layout), and the worst sample reads 2.23 mV. The chopped mode removes it (the chopped-mode section), but the decimator does not drive the swap sequence yet, so a user who runs the modulator plain must calibrate the offset out. The DC accuracy note gives the derivation.
- The extracted quantizer decides a 1 mV input in 2.73 ns at ss_cold against 3 ns (1.40 ns on the schematic in the comparator bench), because in the extraction each latch node carries about 30 fF and the pair's tail about 42 fF. Its decision bench also prints a systematic threshold of 1.8 to 3.2 mV over the corners, against 0.1 mV on the schematic, from small asymmetries of the drawn latch. Both are inside their rows, the first with a margin of 9%.
- The transistor benches are noiseless, and the model's noise is an estimate from `.noise`.
- The model's SNDR at tt reads 71.86 dB against the 72 dB stretch target (the 68 dB row is met at every corner). It is one record with one noise seed, and its spread is large: with the same block parameters seeds 2 to 4 give 72.2 to 72.5 dB, and moving a1 by 0.004% moves seed 1 from 71.86 to 73.26 dB (a Python rerun of the model on the parameters of a `signoff sim` model run at tt of commit f30c106). With the clock generator as a schematic the same seed read 72.54 dB.
- CI took 55 minutes of wall time and 298 CPU-minutes in the run above, against the plan's 25 minutes and 150 CPU-minutes, and its sine record alone took 46 minutes (74 minutes, 419 CPU-minutes and 65 minutes in a second run of commit c144886 on the same machine, with the same figures). The run of commit f30c106 took 119 minutes on a slower machine. The run-time notes have the figures.
- The clock generator's own configuration loads clkc with the comparator's schematic, read by the bench's own include, because the sign-off judges a row on the schematic when a cell without layout is listed.
- The decimator's port delays in the flow (20% of the period) are budgets, not the modulator's own timing, and both flow corners use the flow's one nominal parasitic extraction.
