# Uncrossed Cg fault in the first integrator

The resonator capacitor Cg feeds -g1 w2 into the first integrator because its switches are crossed: the P-side switch `xsgp` samples w2n onto cglp, and the N-side switch `xsgn` samples w2p onto cgln. The planted fault in `tests/faults/int1_cg_uncrossed.patch` uncrosses that path the way a drawing from a wrong schematic would, so g1 changes sign. The same slip is made in the schematic and in the layout, so LVS still matches and the extracted netlist carries the fault.

## The patch

| File | Change |
|---|---|
| `circuits/int1_network.spice` | `xsgp` takes w2p and `xsgn` takes w2n, and the comment on `xsgp` says the path is uncrossed on purpose |
| `layout/switches.tcl` | in the switch row, the w2 terminal of `xsgp` is w2p and that of `xsgn` is w2n |

In the switch row, w2p and w2n are horizontal metal2 tracks, and each switch's source and drain strips rise on metal1 to the track of their net. The patch only changes which of the two tracks each strip lands on. No geometry outside those two strips moves, and the cell area is unchanged (315.60 x 266.26 um).

LVS cannot see the fault, so its `[[fault]]` entry is in `signoff/lowfeed.toml`, on the row `model_sndr`. The model bench fits g1 with its sign from the extracted netlist. In the clean-clone CI run of commit d96c1f7 the patched copy read 64.4 to 65.4 dB over the four corners (limit 68), so the fault was caught at every corner.

## What was run

We ran everything in two scratch worktrees of the branch's head under /tmp, one left as it was and one with the patch applied by `git apply`. The patch also applies with `patch -p1`.

| Step | Unpatched | Patched |
|---|---|---|
| `make layout` | written, 315.60 x 266.26 um | written, 315.60 x 266.26 um |
| `signoff extract signoff/int1.toml int1` | exit 0, netgen "Circuits match uniquely" | exit 0, netgen "Circuits match uniquely" |
| `signoff run signoff/int1.toml --only drc,lvs` | lvs PASS, drc PASS, SIGNOFF PARTIAL | lvs PASS, drc PASS, SIGNOFF PARTIAL |

The DRC run leaves out antenna rules and density, and the run with `--only` checks nothing else. No simulation was run on the patched netlist, so we have not yet seen the model bench fail on it.

## Where the extracted netlist shows it

The two extracted netlists differ only in these four transistors, plus the coupling capacitances of w2p and w2n, which trade places because the two metal1 strips were swapped.

| Device | Unpatched | Patched |
|---|---|---|
| `X258` (pfet, gate p1b) | xnet_cglp to w2n | xnet_cglp to w2p |
| `X329` (nfet, gate p1) | xnet_cglp to w2n | xnet_cglp to w2p |
| `X308` (pfet, gate p1b) | w2p to xnet_cgln | w2n to xnet_cgln |
| `X390` (nfet, gate p1) | w2p to xnet_cgln | w2n to xnet_cgln |

The coupling capacitance from w2 to the Cg left plate follows the same swap. Unpatched, it is w2n to xnet_cglp and w2p to xnet_cgln (0.86 fF each). Patched, it is w2p to xnet_cglp and w2n to xnet_cgln.
