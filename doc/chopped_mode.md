# Chopped mode

OTA1's offset reaches the modulator's input nearly one for one, and the loop has no trim. The chopped mode swaps `inp` and `inn` ahead of every path that samples the input, so that with A the reading taken with `chop` low and B the reading with `chop` high, (A - B)/2 holds the input and (A + B)/2 the offset. Everything after the swap (OTA1's and the comparator's offsets, the systematic charge injection) keeps its sign while the input changes sign, so (A - B)/2 keeps the odd part of the transfer and drops the offset and every even term. The gain error stays.

## The chopper

The input chopper (`circuits/inchop.spice`, drawn in `layout/inchop.tcl`) sits between the pins and C1 of the first integrator and Cx of the summer. It has two pairs of transmission gates, straight and crossed, and a latch that takes `chop` while p2 is high, when neither C1 nor Cx takes charge from the input. Each pair's NAND driver waits for the other pair's NAND output, so a pair closes only after the other has opened, and the host's two inputs are never joined. Between swaps the latched pair stays closed, so the sampling paths are always driven from the pins.

Each gate is `tgate wn=8 wp=2`. Only the NMOS conducts near 0.6 V at 1.62 V, and wider gates bring more junction and gate charge onto the input for little: 12 um gave 712 ohm for the whole path at ss_hot on the schematic. Each output has one straight and one crossed gate of the same size in the row, so both outputs get the same charge at every edge.

| Figure (extracted chopper, `signoff run signoff/inchop.toml` on the work tree of the commit after cd653cf, with the cross-coupled drivers) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Path from `inp` to C1's left plate (chopper and int1's input switch), 0.1 to 0.6 V, either state | 388 ohm | 886 ohm | 859 ohm | 185 ohm | 1 kohm |
| Current through the open pair, 0.6 V against 0.1 V | 4.6 pA | 21.4 pA | 3.0 pA | 9.6 pA | 1 nA |
| Load on p2 / p2b | 5.60 / 5.42 fF | 5.57 / 5.38 fF | 5.54 / 5.35 fF | 5.64 / 5.46 fF | |

The cell is 42.66 x 23.90 um (1,020 um2). Its 0.5 pF clock lines see about 6 and 5 fF more. With the first chopper's larger loads (6 and 15 fF) added to the clock generator's bench, the longest non-overlap at ss_cold moved from 2.128 to 2.130 ns and the shortest at ff_cold from 0.980 to 0.981 ns. The order of a swap (one pair opening before the other closes) follows from the drivers' logic and was measured in a transient only on the first chopper.

## Reading an offset of tens of microvolts

A plain 200-bit mean moves in steps of 0.01 FS and one sinc3 word carries about 1e-4 FS of quantization, so the chop bench reads each half with the agreement bench's corrected mean, mean(v) + (w1[N] - w1[0] + g1 sum(w2)) / (a1_dac FS N), with a1_dac and g1 from the block runs of the same corner. A record holds 16 cycles of reset, 64 bits with `chop` low, two cycles of reset while `chop` rises, and 64 bits with `chop` high, all at zero input, where the gain error adds nothing. The runs below up to commit 37c6675 used 100-bit halves, and the halves were cut to 64 bits for CI's run time.

The estimator's resolution was taken on the model's own noiseless bitstream of the same length: with each corner's measured coefficients (the model bench of the CI run of commit f30c106) and an input offset stepped from -2 to +2 mV in 21 steps, one half reads the level it was given within 1.2, 1.9, 1.3 and 0.9 uV at tt, ss_hot, ss_cold and ff_cold with 100 bits, and within 1.7, 3.2, 2.1 and 1.3 uV with 64 bits (the bench prints it as `model_resolution_uv`). On the noiseless model, whose offset sits ahead of the loop, (A - B)/2 at zero input is exactly zero.

## Results

Without mismatch, the chop line of `make corners` (`signoff sim extraction/corners.toml chop --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, commit 37c6675):

| Corner | Offset with `chop` low, (A + B)/2 | Chopped offset, (A - B)/2 |
|---|---|---|
| tt | 95.4 uV | 6.1 uV |
| ss_hot | 85.1 uV | 0.7 uV |
| ss_cold | 87.5 uV | 1.5 uV |
| ff_cold | 96.6 uV | 22.1 uV |

These runs had the first chopper, whose pairs both opened in every phase 2, and 100-bit halves. With the cross-coupled drivers and 64-bit halves (commit 2c8d6ba) the bench at tt read 96.4 uV unchopped and 2.0 uV chopped; the other corners were not run again. The unchopped figure is the systematic offset of the whole modulator, the charge injection of the switches in the main, and the datasheet now takes it from here. The block fit of the model bench read 36 to 56 uV and 11 to 83 uV in earlier runs, because a fit of a 40-cycle block transient does not see the whole loop.

With mismatch, the CI row `chop_offset` judges the chopped offset at ss_hot in 4 fixed seeds against 50 uV, with the unchopped offset printed beside it. The datasheet gives the figures of the CI run.

## A swap near full scale

A swap is a step of twice the input, and from a running state it drives the second integrator past its range. Each swap therefore raises `rst` for two cycles, so that each half starts from the zero state. The chop bench at 0.8 FS and ss_cold (`signoff sim extraction/corners.toml chop --corner ss_cold --samples 0 --at xin=0.8`, commit 37c6675) shows the clear doing its work:

| Figure after the clear | Value | The dc bench's window |
|---|---|---|
| OTA1 output common mode at the first bit | 0.490 V | 0.47 to 0.53 V |
| OTA2 output common mode at the first bit | 0.488 V | 0.47 to 0.53 V |
| OTA1 input common mode at the first bit | 0.101 V | 0.07 to 0.13 V |
| OTA2 input common mode at the first bit | 0.102 V | 0.07 to 0.13 V |
| Least OTA1 tail Vsd over the second half | 0.302 V | at least 0.25 V |
| Least OTA2 tail Vsd over the second half | 0.282 V | at least 0.25 V |
| w1 differential peak at the strobes | 0.175 V | |
| w2 differential peak at the strobes | 0.303 V | |
| Highest single-ended output at the strobes (w1, w2) | 0.582 V, 0.646 V | switched nodes below 0.65 V |

w2's highest output sits 4 mV under the 0.65 V switch limit at the strobes. The first half of the same record, from the normal 16-cycle reset, reached 0.653 V (w1 0.584 V, peaks 0.180 and 0.316 V, read from the record with the bench's own functions), so the half after the two-cycle clear is no worse than a start from reset. The two halves read +0.80002 and -0.79969 FS.
