# Settling of the control copies after a control step

Each branch of `vga_ctrl` has a limit. A 1/8 copy of the mirror diode current (`xpla`, `xplb`) is compared with a sink from I0 (`xnla`, `xnlb`) on the limit node, which carries 4 pF (`xcka`, `xckb`). When the copy exceeds the sink, the limit node rises and its clamp (`xnka`, `xnkb`) pulls the control gate down through the gate's 112 kohm feed. The 4 pF makes the limit node the dominant pole of that loop, which holds 53 deg at ff 1.98 V 0 C with vc = vdd (Design review, review of the revised control stage, T3).

The `ctrl_step` bench steps vc from 0.3 to 1.4 V at 1 us and back at 31 us with 100 ns edges. `vga_ctrl` is fed by `vga_bias` and its four copies go into the stage input diodes. The bench prints the last time after each edge at which a copy is more than 1 % off its final value. The target is 1 us for Ia and Ib after both edges at every corner.

## What was seen

Figures are from `signoff sim signoff/vga.toml ctrl_step --corner C` on commit 71ae903, with `vga_ctrl` extracted.

| Corner | Ia, rising (us) | Ia, falling (us) | Ib, rising (us) | Ib, falling (us) |
|---|---|---|---|---|
| tt | 0.46 | 0.63 | 0.83 | 0.68 |
| ss 1.62 V 0 C | 11.81 | 0.69 | 9.36 | 0.71 |
| ss 1.62 V 70 C | 0.46 | 0.65 | 0.95 | 0.80 |
| ff 1.98 V 0 C | 0.44 | 0.58 | 0.70 | 0.57 |
| ff 1.98 V 70 C | 0.44 | 0.55 | 0.69 | 0.58 |

Only the rising step at ss 1.62 V 0 C is slow. The record of that run shows the following:

- `limit_a` rests at 3.5 mV before the step. After it, `limit_a` climbs at a steady 0.051 V/us (0.098 V at 2 us, 0.405 V at 8 us). On 4 pF this is about 0.2 uA, the excess of the 1/8 copy over its sink.
- Until `limit_a` reaches about 0.40 V the clamp carries nothing. Ia stays at its unlimited value, 13.75 uA, 13 % above the final 12.15 uA, from 1.5 us to 8 us. `gate_a` sits at `tap` (0.9436 V).
- From 8 to 13 us the clamp takes over. `limit_a` settles at 0.523 V, `gate_a` falls to 0.9187 V and Ia falls to 12.15 uA with a time constant near 0.9 us at the end.
- The clamp's 0.1 uA is drawn from `tap` through the gate feed, so `tap` falls by 14 mV (0.9436 to 0.9296 V). The amplifier mirrors `tap` about Vmid, so `vc_inv` and `gate_b` rise by 14 mV and Ib, near its floor, rises by 1.3 % (0.805 to 0.816 uA). This is the 9.4 us of Ib.
- `vmid`, `sum`, `first`, `tail` and `bias_p` are within about 1 mV of their final values by 2 us. The amplifier and the replica are not involved.

At ss 1.62 V 0 C, u is the smallest of the five corners (134.7 mV), so vc = 1.4 V drives the Ia branch furthest past x = 1. Its unlimited current there is 17.4 I0c against the trip at 16 I0c, so the limit acts inside the control range. At the other four corners the branch stays below the trip at 1.4 V (14.0 I0c at tt), `limit_a` stays under 0.13 V and the copies settle in under 1 us.

## Cause

The limit node winds up. Below the trip the sink pulls it to ground, and once the copy exceeds the sink only the small excess charges 4 pF up to the clamp's threshold, about 0.5 V at ss 0 C. With the copy about 0.2 uA over the sink this takes 8 us, and the loop's own approach, at 0.1 uA of clamp current, adds a 0.9 us time constant.

A quicker limit is not a local change. For 1 % in 1 us the limit capacitor would have to fall below about 1 pF even with the node held just under the threshold, and 4 pF is what keeps the limit loop stable where its clamp conducts hardest (vc = vdd, ff 1.98 V 0 C).

## Mend

The limit is moved above the control range. Each sink (`xnla`, `xnlb`) has three units of I0c in place of two, so the trip is 24 I0c instead of 16 I0c. The layout's bias row has one more sink unit on each side, placed beside the replica feed. The 1/8 copies, the clamps and the 4 pF are unchanged. At ss 1.62 V 0 C the Ia branch at 1.4 V is then 13.75 uA against a trip of 18.18 uA.

After the change (same command, same corners):

| Corner | Ia, rising (us) | Ia, falling (us) | Ib, rising (us) | Ib, falling (us) |
|---|---|---|---|---|
| tt | 0.46 | 0.64 | 0.83 | 0.68 |
| ss 1.62 V 0 C | 0.44 | 0.75 | 0.97 | 0.78 |
| ss 1.62 V 70 C | 0.45 | 0.65 | 0.95 | 0.80 |
| ff 1.98 V 0 C | 0.43 | 0.58 | 0.70 | 0.57 |
| ff 1.98 V 70 C | 0.44 | 0.55 | 0.69 | 0.58 |

The two crossings run with `crossings/vga_crossings.toml` give 0.95 us worst (Ib, rising, ss high R and C 1.98 V 0 C) and 0.69 us (ss low R and C 1.62 V 0 C).

Note that Ib after the rising step has little margin (0.97 us at ss 1.62 V 0 C). Near its floor M2 is in weak inversion, where 1 % of Ib is about 0.3 mV on `gate_b`, so this figure is the amplifier's approach to within a fraction of a millivolt after a 390 mV swing of `vc_inv`. It did not change with the mend.

## Other figures

Each figure is the worst over the corners named, extracted, before and after the change.

| Bench and figure | Corners | Before | After | Row |
|---|---|---|---|---|
| `ctrl_block` M1 margin at x = 1 | five | 261 mV | 261 mV | at least 50 mV |
| `ctrl_block` amplifier tail margin | five | 78.5 mV | 78.5 mV | at least 50 mV |
| `law` k | tt, ss 0 C | 2.840 to 2.861 | 2.861 to 2.869 | 2.6 to 3.1 |
| `law` u | tt, ss 0 C | 134.7 to 167.6 mV | 134.5 to 167.5 mV | 115 to 255 mV |
| `law` centre | tt, ss 0 C | 0.778 to 0.785 V | 0.778 to 0.785 V | 0.75 to 0.84 V |
| `law` fit error | tt, ss 0 C | 0.021 dB | 0.031 dB | at most 0.1 dB |
| `gain` span | tt, ss 0 C | 55.81 dB | 55.81 dB | at least 45 dB |
| `gain` linear span | tt, ss 0 C | 46.69 dB | 46.69 dB | at least 40 dB |
| `gain` window | tt, ss 0 C | 0.65 V | 0.65 V | at least 0.6 V |
| `ctrlamp` amplifier margin | five | 61.75 deg | 60.54 deg | at least 45 deg |
| `ctrlamp` limit margin | five | 53.11 deg | 65.62 deg | none |
| `cmfb` stage-1 margin | ss 0 C | 54.14 deg | 51.87 deg | at least 45 deg |
| `cmfb` stage-2 margin | ss 0 C | 67.28 deg | 65.52 deg | at least 45 deg |
| `idd` highest supply current | tt | 0.515 mA | 0.672 mA | at most 1.1 mA |
| `idd` highest supply current | ff 1.98 V 70 C | 0.705 mA | 0.856 mA | none |

The law bench's fitted window now reaches 1.4 V at tt and ss 1.62 V 0 C (1.37 and 1.27 V before, where the limit began), which moves k and the fit error a little.

The change costs the following, and every row still holds:

- The supply current at vc = vdd rises by about 30 %, because the Ia branch is now held at 24 I0c there. At tt neither limit acts inside the control range, before or after, so the supply current there is unchanged.
- The stage-1 common-mode margin at ss 1.62 V 0 C, vc = 1.4 V, falls by 2.3 deg. The stages now get the law's current at 1.4 V there instead of the limited one. The gain at 1.4 V rises by 0.21 dB (53.27 to 53.48 dB).
- The amplifier margin at vc = 0 and vdd, where the clamps used to act, falls by up to 1.3 deg. At 0.3 V, the centre and 1.4 V it moves by under 0.15 deg.
- The Ib limit no longer acts for vc down to 0, and the Ia limit acts at vc = vdd only at tt and at 0 C. Over 0 to vdd the branch currents stay bounded (at most 31.1 uA, ff 1.98 V 70 C) and monotonic in vc (`ctrl_block` at the five corners).
- `vga_ctrl` grows from 18,406 to 19,224 um² because the bias row, now the widest, sets its width. DRC and LVS of its own configuration are clean.

A step beyond the new trip still winds the limit up. With vc stepped from 0.3 V to vdd, Ia takes 12.0 us at ss 1.62 V 0 C and 7.7 us at tt to come within 1 %. This lies outside the control range.
