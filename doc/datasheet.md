# Lowfeed datasheet

Lowfeed is a second-order, 1-bit switched-capacitor delta-sigma modulator on SKY130, the power-telemetry ADC of a processor die. It uses the low-distortion input-feedforward loop with two delaying integrators, a small resonator path (Cg) and a passive summer ahead of a PMOS-input StrongARM comparator. In fast mode it runs from a 10 MHz clock at OSR 64 (78.1 kHz band), and in slow mode from 2.5 MHz at a quarter of the bias current (19.5 kHz band). A sinc3 decimator by 64 in SystemVerilog turns the bitstream into 20-bit words.

Every figure here comes from RUN_NAME, unless a line names another run.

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

The figures assume these conditions, which every bench applies.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 100 C |
| Clock | 50% duty, 1 ns edges, through 50 ohm |
| Clock jitter | 10 ps rms on the input sample (in the model) |
| Reset | at least 16 clock cycles with the clock running (1.6 us fast, 6.4 us slow) |
| Reference | 0.60 and 0.10 V, each through 50 ohm |
| Input | 0.35 V common mode, each side through 100 ohm |
| Bias | 10 uA into `ibias` |
| Load on dout | one sky130_fd_sc_hd__dfxtp_1 flip-flop |

The 200-bit count of the DC rows starts at the first rising `clk` edge after `rst` falls.

## Performance

Each row says what it was simulated on. The transistor benches hold every analog block as transistors, with the first integrator taken from its extracted layout (capacitance only) and the other blocks as schematics with wire-load estimates. The transistor bitstream is noiseless, because ngspice devices make no noise in a transient. The model's SNDR includes noise, which is an estimate from `.noise` since ngspice has no periodic noise analysis.

<!-- performance: begin -->
<!-- performance: end -->

## Model

The model (`lowfeed/model.py`) runs the loop's difference equations with one term for each non-ideality: leakage and gain error of both integrators from finite gain (equation (11) of section 2-3 of 'Design of a Single-Loop Fifth-Order Sigma-Delta Modulator with 12 MHz Nyquist Bandwidth and 15-Bit Resolution'), kT/C noise of C1 and C2, OTA1's noise from `.noise`, single-pole settling with slew limiting and the output's jump as phase 2 starts, the comparator's offset, and jitter on the input sample. At each corner the model bench takes its parameters from runs of the blocks as built:

- the loop-gain benches of OTA1 and OTA2 give each DC gain and crossover,
- a 40-cycle transient of both integrators (the first one extracted) and the summer, under a chosen input and decision sequence, gives a1, the DAC's a1, g1, a2, c1, c2 with their signs, the first integrator's offset, the summer gain, each output's steepest slope and its jump at the start of phase 2,
- `.noise` of OTA1 with its phase-2 network gives the noise spectrum, referred to the input through the noise gain 1 + a1 + g1.

The comparator offset is the specification's limit of 30 mV at every corner, because a run without mismatch shows only its systematic part. The sampling capacitors for kT/C are the drawn ones (2.0 and 0.5 pF a side).

<!-- model: begin -->
<!-- model: end -->

## Area and power

POWER_AREA

## Plots

PLOTS

## Open items

OPEN_ITEMS
