# VGA-TGC: dB-linear variable gain amplifier, sky130

Figures are from the simulation runs named in each table. The figures that `make datasheet` makes, and every plot, come from one run of `DATASHEET_JOBS=8 make datasheet` on commit 0c8532c, whose control stage carries the branch limits at 24 I0c and whose stage 2 and buffer hold HD3 under mismatch. The loop figures come from the `cmfb` bench on the same commit and the `ctrlamp` bench of `signoff run signoff/vga.toml` on commit 8de1415, whose control stage is the same.

## Description

The amplifier is the time-gain compensation stage of a wearable ultrasound receiver. It sits between the receive LNA (200 Ω differential source) and the ADC (2 pF sampling load per side) and runs from 1.62 to 1.98 V over 0 to 70 C. Its gain in dB is a straight line in one control voltage `vc`, over more than 40 dB at every corner.

A square-law control stage turns `vc` into two currents Ia and Ib whose ratio approximates an exponential. Two fully differential gain stages follow, each an NMOS source-coupled pair on Ia with diode-connected PMOS loads on a share of Ib, and each with its own current-mode common-mode loop. NMOS source followers drive the ADC. The input, the interstage links and the buffer input are AC-coupled through MIM capacitors with res_high_po bias resistors. A test pin can carry Ia, Ib, I0 or either stage's output common mode, and the stage-1 inputs can be shorted to their bias.

```
          vga_couple_in     vga_stage        vga_couple     vga_stage2      vga_couple    vga_buffer
 inp/inn ──┤C├─┬──────[ gm(Ia) / gd(Ib/12) ]──┤C├─┬──[ gm(Ia) / gd(7Ib/32) ]──┤C├─┬──[ NMOS SF ]── outp/outn
   10 pF       R to vicm1   CMFB, replica       R to vicm2  CMFB, replica       R to vb        2 pF each
                  │            ▲  ▲                           ▲  ▲
 t_short ─── vga_test          │  └─────────── Ib/8 ──────────┘  │
 t_ia ... ─┘   └── atest       └────────────── Ia/8 ─────────────┘
                        vga_ctrl (M1/M2 square-law pair, 0.36 input scale, inverting amplifier, Vmid replica, limits) ◄── vc
                        vga_bias (beta multiplier, start-up) ──► I0 = 8 uA
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | input | differential signal input, AC-coupled on chip (10 pF per side) |
| `outp`, `outn` | output | differential output, source followers, common mode about 0.55 V |
| `vc` | input | gain control, 0.3 V (minimum gain) to 1.4 V (maximum gain), into about 0.56 MΩ to Vmid (the resistor string of `vga_ctrl`; 0.49 to 0.63 MΩ over the five corners, from an operating point of the drawn string alone with the corner models of the `signoff` runs, a scratch deck that is not a bench of the project); drive it from a low-impedance source, since a source resistance adds to the string, which lowers the slope of the law and moves its centre (every figure here is for an ideal source); any level from 0 to vdd is safe |
| `atest` | analog I/O | test pin, see Test mode |
| `trst_n` | input | test reset, active low, pulled low on chip |
| `t_short`, `t_ia`, `t_ib`, `t_i0`, `t_cm1`, `t_cm2` | input | test enables, driven by the outputs of the test controller `vga_testctl` (all low in normal operation) |

The test controller `vga_testctl` is delivered as RTL (`logic/vga_testctl.sv`) for the digital side of the chip. Its pins `tck`, `tdi` and `tld` go to the tester, and its `trst_n` is the macro's `trst_n`.

## Electrical characteristics

All figures are over the five corners: tt (1.8 V, 27 C), ss with high R and C at 1.62 V and 0 or 70 C, and ff with low R and C at 1.98 V and 0 or 70 C. Min and max are the least and greatest over the corners, and typ is tt. The signal is a 2 MHz tone from the 200 Ω source, with 2 pF on each output.

Unless the table says otherwise, each figure comes from one run of `make datasheet` (the script `doc/datasheet_plots.py`, which calls `signoff sim signoff/vga.toml BENCH --corner ... --samples 0` for each bench). In that run `vga_ctrl` and `vga_stage` are extracted from their layouts (capacitance only) and the other cells are schematics with estimated wire loads. The View column says so with "ext.". The script prints the same table with the corner of each extreme.

### Gain and control law

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench | View |
|---|---|---|---|---|---|---|---|---|
| Gain, maximum | vc = 1.4 V | 53.8 | 56.6 | 56.6 | dB | | `gain` | ext. |
| Gain, minimum | vc = 0.3 V | -3.1 | 0.7 | 5.6 | dB | | `gain` | ext. |
| Gain span | vc = 0.3 to 1.4 V | 48.2 | 55.8 | 58.9 | dB | `gain_span` (at least 45) | `gain` | ext. |
| Span within 1.5 dB of the fitted line | | 42.6 | 47.0 | 47.0 | dB | `gain_linear` (at least 40) | `gain` | ext. |
| Slope of the fitted line | | 50.1 | 64.1 | 76.5 | dB/V | | `gain` | ext. |
| Width of the fitted window | | 0.65 | 0.78 | 0.89 | V | `gain_window` (at least 0.6) | `gain` | ext. |
| Fitted window, low end | | 0.30 | 0.33 | 0.40 | V | | `gain` | ext. |
| Fitted window, high end | | 1.05 | 1.11 | 1.19 | V | | `gain` | ext. |
| Model gain error over the linear range | | 0.16 | 0.19 | 0.29 | dB | `model_agreement` (at most 1) | `model`, run on dc80d10 | model against ext. |

### Frequency response, noise and distortion

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench | View |
|---|---|---|---|---|---|---|---|---|
| Bandwidth (-3 dB) | vc = 1.4 V | 6.08 | 7.10 | 8.97 | MHz | `bandwidth` (at least 5) | `response` | ext. |
| High-pass corner | vc = 1.4 V | 78 | 98 | 125 | kHz | `hp_corner` (at most 200) | `response` | ext. |
| Input noise density | 1 MHz, vc = 1.4 V, `.noise` | 9.42 | 10.1 | 11.4 | nV/√Hz | `noise` (at most 12) | `noise` | ext. |
| HD3 | 200 mVpp out, gain 20 dB | -50.9 | -49.0 | -45.4 | dBc | `hd3` (at most -40) | `hd3` | ext. |
| Output level for -40 dBc HD3 | vc = 1.4 V | 115 | 133 | 152 | mVpp | | `hd3` | ext. |
| Bandwidth, model | vc = 1.4 V | 6.29 | 7.33 | 9.17 | MHz | | `model`, run on dc80d10 | model |
| Input noise density, model | 1 MHz, vc = 1.4 V | 9.49 | 10.17 | 11.47 | nV/√Hz | | `model`, run on dc80d10 | model |

The model reads the bandwidth 3 to 5 % high at every corner and the input noise within 0.7 %. The model figures and the model gain error come from the `model` bench, run with `signoff sim` at each corner on commit dc80d10, which compiles `model/vga.va` with OpenVAF and takes every constant from simulations of single blocks at the same corner.

![Input noise against frequency](datasheet_noise.png)

### Supply

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench | View |
|---|---|---|---|---|---|---|---|---|
| Supply current | highest over vc = 0 to vdd | 0.49 | 0.67 | 0.86 | mA | `supply_current` (at most 1.1, tt) | `idd` | ext. |
| Bias current I0 after a 1 us and a 100 us supply ramp | | 6.17 | 8.02 | 11.35 | uA | `bias_startup` (at least 0.5) | `startup` | schematic |
| PSRR, differential, input-referred | 1 mV on vdd at 2 MHz, vc = 1.4 V, worst of 30 mismatch samples | 38.2 | 44.2 | 50.6 | dB | | `psrr` | ext. |
| PSRR, differential, output-referred | as above | -19.1 | -13.7 | -4.2 | dB | | `psrr` | ext. |
| PSRR, differential, input-referred | vc = 0.85 V, worst of 30 samples | 41.1 | 44.7 | 50.4 | dB | | `psrr` | ext. |
| PSRR, common mode, output-referred | vc = 1.4 V | -0.7 | -0.1 | 0.3 | dB | | `psrr` | ext. |
| PSRR, common mode, output-referred | vc = 0.85 V | 1.1 | 2.2 | 3.7 | dB | | `psrr` | ext. |

The bias current's start-up bench simulates `vga_bias` alone, which is a schematic.

### Time-gain operation

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench | View |
|---|---|---|---|---|---|---|---|---|
| Envelope span over a ramp | vc 0.3 to 1.4 V in 30 us, 30 mV peak at the top | 46.7 | 54.6 | 59.1 | dB | `function`, `function_tt` (at least 40) | `tgc` | ext. |
| Ramp envelope, worst distance from a line | | 1.36 | 1.44 | 1.47 | dB | | `tgc` | ext. |
| Reset recovery, envelope and baseline | vc 1.4 to 0.3 V in 0.1 us, 20 mV burst from the step | 4.2 | 5.7 | 8.7 | us | | `tgc` | ext. |
| Reset recovery, envelope alone within 1 dB | as above | 1.2 | 1.2 | 1.2 | us | | `tgc` | ext. |
| Baseline shift 1 us after the reset | as above | -51.5 | -34.1 | -34.1 | mV | | `tgc` | ext. |
| Overload recovery, envelope and baseline | 20 mV burst of 2 us at vc = 1.4 V, 30 mV tone after it | 14.2 | 17.2 | 19.7 | us | | `overload` | ext. |
| Overload recovery, envelope alone within 1 dB | as above | 4.2 | 5.7 | 7.2 | us | | `overload` | ext. |
| Baseline shift 1 us after the burst | as above | 272 | 463 | 540 | mV | | `overload` | ext. |

### Loops

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench | View |
|---|---|---|---|---|---|---|---|---|
| CMFB phase margin, stage 1 | worst of vc = 0.3 V, the centre and 1.4 V, H started at each rail | 51.9 | 57.1 | 62.4 | deg | `cmfb1_phase_margin` (at least 45) | `cmfb` | ext. |
| CMFB phase margin, stage 2 | as above | 65.7 | 69.0 | 72.2 | deg | `cmfb2_phase_margin` (at least 45) | `cmfb` | ext. |
| Control amplifier phase margin | worst of vc = 0, 0.3 V, the centre, 1.4 V and vdd | 60.5 | 63.9 | 67.8 | deg | `ctrl_amp_phase_margin` (at least 45) | `ctrlamp` | ext. |
| Control amplifier recovery from a step | | 0.34 | 0.42 | 0.52 | us | | `ctrlamp` | ext. |

The CMFB figures come from `signoff sim signoff/vga.toml cmfb` at each corner on commit 0c8532c, the control amplifier's from the `ctrlamp` bench of `signoff run signoff/vga.toml` on commit 8de1415 (the same control stage), and the start-up figures from the CI run on commit 6a4ad89 (the same bias cell), since `make datasheet` does not run them. Each phase margin is taken by double injection at a labelled break net, so it runs the same on the extracted cells.

With `signoff sim` on commit dc80d10, 30 of 30 mismatch samples held 40 dB within 1.5 dB at ss 1.62 V, 0 and 70 C (`mismatch_yield`), and 30 of 30 held HD3 at -40 dBc at ss 1.62 V 0 C (`hd3_mismatch`, worst sample -43.1 dBc). The gain drifts by 2.97 to 3.32 dB from 0 to 70 C at fixed `vc` (`gain_drift`, a stretch limit of 3 dB, missed at ss 1.62 V).

## Control law

The control voltage reaches the square-law pair M1/M2 scaled by 0.36 about the law's centre, through matched res_high_po resistors around an inverting amplifier that holds the two control gates symmetric about Vmid, the gate voltage of a diode-connected replica. The branch currents follow Ia = I0 (1 + k (1 + x)^2) and Ib = I0 (1 + k (1 - x)^2) with k = 3, a mirror ratio, and x the scaled control input over u = sqrt(2 k I0c / K1). Each stage's gain is gm of its pair at Ia/2 over gm of its loads at their share of Ib. The pair runs in weak to moderate inversion and the loads in moderate to strong inversion, so the chain is steeper than sqrt(Ia/Ib) and bends at both ends. Each branch has a limit at 24 I0c, above its current at vc = 1.4 V at every corner, so a step inside the control range settles without it, and `vc` anywhere from 0 to vdd keeps the branch currents monotonic and bounded.

The curves cross near vc = 0.8 V, where the five corners give 30.7 to 31.1 dB. The slope falls from 76 dB/V at ss 1.62 V 0 C to 50 dB/V at ff 1.98 V 70 C, because u follows I0 and mobility. Inside its fitted window the gain stays within ±1.5 dB of the line, with the S-shaped error of the figure below. The bend at the top of the law is partly the input coupling's divider (see Application notes).

![Gain against vc at the five corners](datasheet_gain.png)

![Gain error from the fitted line](datasheet_gain_error.png)

## Temperature behaviour

At a fixed `vc` the gain changes by up to 3.32 dB from 0 to 70 C, so the specification's 3 dB stretch limit on drift is missed at the ss process and supply. The change is almost all slope. The law turns about its centre, where the gain at vc = 0.8 V moves by about 0.1 dB, while the gain at 0.6 V rises by 3.0 to 3.3 dB and the gain at 1.0 V falls by 2.4 to 2.6 dB (0.1 dB at 0.8 V). The cause is u = sqrt(2 k I0c / K1), which rises 24 to 26 % from 0 to 70 C because I0 rises about 20 % and the NMOS mobility falls, so a given `vc` gives a smaller x when hot.

The `gain_temp` bench sweeps `vc` from 0.3 to 1.4 V in 50 mV steps at 0 C and at 70 C, with the temperature set in the deck and the process and supply of the corner it runs at. It runs at tt (1.8 V) and ss (1.62 V, high R and C). It takes the largest change over every 50 mV point from vc = 0.6 to 1.05 V, which include the four control voltages of the `drift` bench. The plot shades that band. Below it the change is larger, 4.5 dB at vc = 0.4 V at tt and 4.7 dB at ss.

![Gain against vc at 0 and 70 C, and its change](datasheet_drift.png)

| Bench | Figure | tt 1.8 V | ss 1.62 V | Unit |
|---|---|---|---|---|
| `gain_temp` | Gain at vc = 0.6 V, 0 C and 70 C | 15.79, 18.76 | 14.22, 17.54 | dB |
| `gain_temp` | Gain at vc = 0.8 V, 0 C and 70 C | 31.02, 30.91 | 30.75, 30.82 | dB |
| `gain_temp` | Gain at vc = 1.0 V, 0 C and 70 C | 44.55, 41.96 | 45.10, 42.68 | dB |
| `gain_temp` | Largest change over vc = 0.6 to 1.05 V | 2.97 (at 0.6 V) | 3.32 (at 0.6 V) | dB |
| `drift` | Largest change at vc = 0.6, 0.75, 0.9 and 1.05 V | 2.97 | 3.32 | dB |

The `drift` bench gives 3.00 dB at ff 1.98 V, where `gain_temp` was not run.

### Law constants

The fitted u and centre Vc0 come from the law fitted to the Ia/8 and Ib/8 copies of `vga_ctrl`, at 0 and 70 C from the `law_temp` bench and at tt's own 27 C from the `law` bench. The slope is that of the line fitted to the gain curve, by the `gain` bench at each of the five corners and by the `gain_temp` bench at tt at 0 and 70 C. At ss the two benches give the same slopes.

| Process and supply | Temperature | u (mV) | Vc0 (V) | Slope (dB/V) |
|---|---|---|---|---|
| tt, 1.8 V | 0 C | 152.4 | 0.782 | 70.4 |
| tt, 1.8 V | 27 C | 167.5 | 0.785 | 64.1 |
| tt, 1.8 V | 70 C | 190.1 | 0.791 | 56.5 |
| ss, 1.62 V | 0 C | 134.5 | 0.778 | 76.5 |
| ss, 1.62 V | 70 C | 166.8 | 0.783 | 61.2 |
| ff, 1.98 V | 0 C | 176.3 | 0.793 | 62.6 |
| ff, 1.98 V | 70 C | 222.0 | 0.810 | 50.1 |

From 0 to 70 C, u rises by 24.7 % at tt, 24.0 % at ss and 25.9 % at ff, and Vc0 by 9.4, 4.7 and 17.0 mV. The slope falls by 20.0 % at each process and supply, close to the inverse of the rise of u. Vc0 moves little only because the rise of u cancels most of the fall of the NMOS threshold. Over the five corners the slope spans -21.9 to +19.4 % of tt's, and Vc0 spans -6.7 to +25.2 mV from tt's.

### Gain at fixed control voltage

| vc | tt | ss 1.62 V 0 C | ss 1.62 V 70 C | ff 1.98 V 0 C | ff 1.98 V 70 C | Spread |
|---|---|---|---|---|---|---|
| 0.6 V | 17.19 | 14.22 | 17.54 | 17.34 | 19.97 | 5.75 dB |
| 0.8 V | 31.08 | 30.75 | 30.82 | 30.89 | 30.67 | 0.42 dB |
| 1.0 V | 43.55 | 45.10 | 42.68 | 43.10 | 40.49 | 4.61 dB |

The gains are in dB, from the `gain` bench. The spread is least near the law's centre and grows towards both ends of the window with the spread of the slope.

A control stage that runs its law on the reference's I_u, scales the stage currents by 4 I_ref / I_u and places the centre at 1.25 I_ref R'' is built on a work branch and is not in this amplifier, because its stage currents settle too slowly after a control step (see `signoff/pending`). On schematics of that stage and of `vga_ref`, the gain at fixed `vc` moves at most 0.30 dB from 0 to 70 C over vc = 0.4 to 1.3 V at tt, ss 1.62 V and ff 1.98 V (`drift_v`). With `vga_ref` extracted, the slope spans 60.2 to 67.3 dB/V over the five corners (63.9 at tt), and the gain at vc = 0.6, 0.8 and 1.0 V spreads 2.4, 1.0 and 0.5 dB over the corners (`gain`). Both were run before the sink loop's 2 pF and zero were added, which change no operating point.

The figures of this section come from the run of `DATASHEET_JOBS=8 make datasheet` on commit 0c8532c, which prints them by corner in `build/datasheet/figures.md`. The same command regenerates every figure and table of this section.

## Reference cell

`vga_ref` makes the law current I_u and a reference current I_ref. A PTAT core sets I_PTAT = ΔVBE / R1 on a 1:8 pair of the kit's vertical PNP, and a CTAT branch sets I_CTAT = VBE / R2, each loop held by its own amplifier. I_u is nineteen CTAT mirror units less ten NMOS sinks of I_PTAT / 8, so that it falls about 26 % from 0 to 70 C, the fall that holds the gain flat with a control stage scaled by I_ref / I_u. I_ref is two CTAT and three PTAT units, so that it follows a res_high_po bar of the kit and I_ref times R is flat. In the circuits of this run `vga_ref` is drawn and characterised alone, and the control stage still runs on I0 of `vga_bias`, so the law figures above are those without it.

The outputs are loaded by diodes like those of the control stage (four 4/4 NMOS units for I_u and two for I_ref). The cell is extracted from its layout in every bench.

| Parameter | Conditions | Min | Typ | Max | Unit | Row | Bench |
|---|---|---|---|---|---|---|---|
| Law current I_u | | 6.03 | 8.09 | 10.18 | uA | | `ref_cell` |
| Change of I_u from 0 to 70 C | | -26.55 | -26.47 | -26.38 | % | `ref_iu_fall` (-35 to -18, `vga_ref` alone) | `ref_cell` |
| Reference current I_ref | | 1.60 | 1.80 | 2.06 | uA | | `ref_cell` |
| Change of I_ref times R from 0 to 70 C | R a res_high_po bar | -0.087 | -0.083 | -0.073 | % | | `ref_cell` |
| Supply current | outputs included | 16.1 | 19.4 | 23.1 | uA | | `ref_cell` |
| I_u within 5 % of final, after vdd reaches 1.62 V | 1 us supply ramp | 8.8 | 11.5 | 15.0 | us | | `ref_startup` |
| Highest supply current during start-up | 1 us supply ramp | 33.1 | 54.6 | 84.5 | uA | | `ref_startup` |
| Highest supply current during start-up | 100 us supply ramp | 16.8 | 19.6 | 23.3 | uA | | `ref_startup` |
| Phase margin, PTAT core amplifier | | 64.6 | 69.1 | 70.0 | deg | | `ref_loop` |
| Phase margin, CTAT branch amplifier | | 53.1 | 57.6 | 63.9 | deg | | `ref_loop` |
| Unity-gain frequency, PTAT core amplifier | | 0.36 | 0.41 | 0.48 | MHz | | `ref_loop` |
| Unity-gain frequency, CTAT branch amplifier | | 0.28 | 0.39 | 0.50 | MHz | | `ref_loop` |

After the 100 us ramp I_u is within 5 % of its final value 10.8 to 18.6 us before vdd reaches 1.62 V. After either ramp it is within 0.001 % of its final value 20 us after vdd reaches 1.62 V. The phase margins are taken by double injection at the gates on each amplifier's output net. The figures come from the same run of `make datasheet` on commit 0c8532c. Under mismatch (10 seeded samples at ss 1.62 V 0 C, an earlier sizing of the same cell) sigma of I_u was 0.93 % and of I_ref 2.4 %, which is about 19 mV of a centre placed from I_ref, larger than the 15 mV budget of the centre.

## Test mode

A 4-bit code selects what `atest` carries and whether the stage-1 inputs are shorted to `vicm1`. Each route is a transmission gate, and an unselected current copy is off at its gate. Currents are read as sinks with `atest` held at 0.4 V, and the common-mode levels with a high-impedance meter.

| Code [2:0] | `atest` carries |
|---|---|
| 0, 6, 7 | nothing (normal operation) |
| 1 | Ia/4 copy |
| 2 | Ib/4 copy |
| 3 | I0 copy |
| 4 | stage-1 output common mode |
| 5 | stage-2 output common mode |

Bit 3 shorts the stage-1 gate nodes to `vicm1`. The code is shifted in on `tdi`, bit 3 first, at each rising edge of `tck` while `tld` is low, and is loaded to the output register at a rising edge with `tld` high. `trst_n` clears both registers and is pulled low on chip, so the amplifier powers up in normal operation. The test-mode note gives an example sequence.

The controller's figures come from the same CI run:

| Parameter | Conditions | Value | Row | Bench |
|---|---|---|---|---|
| Self-checking bench failures | all 16 codes, back-to-back loads, `tld` held, reset mid-shift, seeded random sequence | 0 of 8602 checks | `ctrl_bench` | `ctrl_tb` (Icarus) |
| Outputs unknown after reset | `trst_n` from X or 1, other inputs unknown | 0 | `ctrl_reset` | `ctrl_reset` (Icarus) |
| Routing violations | stock flow, sky130hd | 0 | `ctrl_route` | `ctrl_flow` |
| Worst slack, slow Liberty (ss, 1.60 V, -40 C) | `tck` 50 MHz, 5 % derate | 0.91 ns (hold) | `ctrl_slack_slow` | `ctrl_flow` |
| Worst slack, fast Liberty (ff, 1.95 V, 100 C) | as above | 0.30 ns (hold) | `ctrl_slack_fast` | `ctrl_flow` |
| Route errors with the RTL driving the transistors | codes 0, 1, 4 and 0, every corner | 0 | `ctrl_routes` | `testmode_logic` (ngspice with `d_cosim`) |

The kit has no slow view at 1.62 V or fast view at 1.98 V, so the nearest views (1.60 V and 1.95 V) are used.

## Layout and area

| Cell | Size | Area | State |
|---|---|---|---|
| `vga_ctrl` | 146.6 x 131.1 um | 19,200 um² | drawn, DRC and LVS clean in its own configuration |
| `vga_stage` | 138.2 x 80.8 um | 11,200 um² | drawn, DRC and LVS clean in its own configuration |
| `vga_ref` | 222.6 x 108.3 um | 24,100 um² | drawn, DRC and LVS clean in its own configuration, not yet in the amplifier |
| `vga_couple_in` | | 9,800 um² of MIM | schematic |
| two `vga_couple` | | 4,100 um² of MIM | schematic |
| `vga_stage2`, `vga_buffer`, `vga_bias`, `vga_test` | | | schematic |

The sizes are the bounding boxes of the GDS files that `make layout` writes under `build/gds/`. All three are drawn on the shared helpers of `layout/lib.tcl`. The whole macro's area is not known until the remaining cells are drawn. M1, M2 and the Vmid replica are one common-centroid row with end dummies, and the stage pair is interleaved ABBA with end dummies. The reference's PNPs are a 5 x 5 array with the single unit in the middle and a ring of dummies, and R1 stands amid R2's bars. The pictures are made by `layout/png.py` (`make plots`).

![vga_ctrl layout](vga_ctrl_layout.png)

![vga_stage layout](vga_stage_layout.png)

![vga_ref layout](vga_ref_layout.png)

## Application notes

### Output level against gain

The figure below comes from the `hd3_curve` bench, which sets 25 to 400 mVpp at the output from the small-signal gain at six control voltages (0.3 to 1.4 V) and takes HD3 from an FFT. HD3 at 200 mVpp is under -40 dBc only near 20 dB of gain (-43 to -55 dBc there). Above about 30 dB the stage-2 loads limit the swing, and the -40 dBc level is 115 to 152 mVpp at maximum gain. Below about 10 dB the limit is at the input instead. In the run on 6a4ad89, before stage 2 and the buffer were changed for HD3 under mismatch, -40 dBc at minimum gain was reached with 35 to 42 mVpp differential at the input at four corners, and below 44 mVpp at ss 1.62 V 0 C; the plot is from the run on 0c8532c. The system should keep echoes at maximum gain below 110 mVpp at the output, and strong near-field echoes at minimum gain below about 35 mVpp at the input.

![HD3 and the -40 dBc output level against gain](datasheet_hd3.png)

### Time-gain ramp

The `tgc` bench ramps `vc` from 0.3 to 1.4 V in 30 us with a constant 2 MHz input set for 30 mV peak at maximum gain. The output envelope spans 46.7 to 59.1 dB over the corners and stays within 1.5 dB of a line in `vc`.

A full receive window is too long for transistors, so it runs on the model at tt (`make model-ramp`, in the `make datasheet` run). `vc` ramps over 100 us and twelve echoes arrive at 6 to 94 us. Their gains span 52.1 dB (1.3 to 53.4 dB), and 43.5 dB of that lies within 1.5 dB of a line at 63.9 dB/V, with a worst deviation of 0.80 dB. The model is linear in the signal, so this record shows the gain law, not compression.

![Time-gain ramp, model and transistors](datasheet_ramp.png)

### Input coupling loss

The 10 pF input coupling forms a divider with the stage-1 input capacitance, which includes the Miller capacitance of the 250/1 pair and grows with gain. The `hd3_curve` bench measures the loss from the pins to the stage-1 gates at 2 MHz. It is 0.92 to 1.21 dB at vc = 0.3 V and 2.86 to 3.95 dB at vc = 1.4 V. At tt that is a stage-1 input of about 1.3 pF at minimum gain and 4.8 pF at maximum gain. The loss is part of every gain figure above, and it takes 1.9 to 2.8 dB more at the top of the law than at the bottom, which flattens the top.

### Recovery after a gain reset

When `vc` returns from maximum to minimum gain, the envelope of a following tone is within 1 dB after 1.2 us, but the output's baseline (the mean over each tone period) is displaced for longer. In the `tgc` reset case the burst starts with the fall of `vc` (0.1 us), so its first 100 ns pass at high gain, overload the stages and charge both interstage couplings differentially. One microsecond after the step the output sits 34.1 to 51.5 mV off its settled level, against a settled tone of 13.8 to 37.5 mV peak, and the shift decays with the interstage couplings' time constant (2 pF with 1 Mohm, about 2 us). The output is within 1 dB and its baseline within a tenth of the tone after 4.2 to 8.7 us, the slowest at ss 1.62 V 0 C.

The reset alone moves the baseline much less. With the same step and no input at tt, the differential baseline moves by 0.2 mV. With the burst starting 0.5 us after the step, once `vc` has settled, it is 0.8 mV at 0.75 us. Mismatch adds a step of each stage's output offset at the reset, which passes the couplings in the same way: three mismatch samples at tt with no input gave 4.2, 1.2 and -9.9 mV at 1 us. These three checks were made with scratch decks derived from the `tgc` reset case and are not benches of the project. In a system, the gain should be reset before the transmit pulse rather than with it, and the ADC range should allow for a few mV of baseline shift after each reset.

### Recovery from overload

The `overload` bench holds `vc` at 1.4 V, sends a 20 mV (peak, differential) burst of 2 us, which drives the output into hard limiting, and follows it with a tone that gives 30 mV peak at the output. The envelope returns within 1 dB 4.2 to 7.2 us after the burst. The baseline swings by 272 to 540 mV at 1 us, then reverses and decays with a time constant of 3.3 to 3.6 us (tt and ss 1.62 V 0 C, in the run on 6a4ad89), and is within a tenth of the tone (3 mV) after 14.2 to 19.7 us. Echoes arriving in that time ride on a moving baseline, which an ADC sees as lost range.

### Supply rejection

The `psrr` bench puts 1 mV at 2 MHz on `vdd` and reads the differential and the common-mode output at vc = 1.4 and 0.85 V. A perfectly matched amplifier rejects supply ripple differentially by 74 to 77 dB referred to the input (the remaining asymmetry is that of the extracted layouts). Mismatch sets the real figure. Over 30 seeded mismatch samples at each corner (`signoff sim ... --samples 30`) the worst sample gives 38.2 to 50.6 dB referred to the input at maximum gain, which is up to 9.0 mV of differential output for 1 mV of ripple (-19.1 dB referred to the output), and 41.1 to 50.4 dB at vc = 0.85 V. The output common mode follows the supply one to one (-0.7 to 0.3 dB of rejection at maximum gain), since the source followers, now with their bodies on their sources, and the PMOS loads are referred to `vdd`. The ADC's own common-mode rejection must take that ripple out, and the supply should be filtered to well under 1 mV in the signal band.
