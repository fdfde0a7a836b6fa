# dB-linear TGC amplifier, sky130

A variable gain amplifier IP for the time-gain compensation stage of a wearable ultrasound receiver. Its gain in dB is a straight line in one control voltage `vc`, over more than 40 dB, between a 200 ohm differential LNA and a 2 pF ADC sampling load per side, on 1.62 to 1.98 V from 0 to 70 C. A square-law control stage turns `vc` into two currents Ia and Ib whose ratio approximates an exponential (the law of *A 95-dB Linear Low-Power Variable Gain Amplifier*, Duong et al., section II). Two fully differential gain stages, each an NMOS pair on Ia with diode-connected PMOS loads on Ib, follow it, and NMOS source followers, each in an isolated p-well on deep n-well with its body on its source, drive the ADC. The stages couple through MIM capacitors, and each has its own current-mode common-mode loop. A test pin can carry the internal currents and common-mode levels.

The control voltage reaches the square-law pair scaled by 0.36 about a centre of 0.78 to 0.81 V, through a resistor string around an inverting amplifier that holds the two control gates symmetric about Vmid, so the fitted 40 dB window spans 0.65 to 0.89 V of `vc` over the corners, at 50 to 76 dB/V. The `vc` pin drives that string, about 0.56 Mohm to Vmid, so it needs a low-impedance source: a source resistance adds to the string and lowers the slope of the law. The k of the law is a mirror ratio of 3.

Every block is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The control stage `vga_ctrl`, the first gain stage `vga_stage` and the reference `vga_ref` are drawn by short Magic Tcl scripts from the kit's device generators (`layout/`), pass DRC and LVS in their own configurations, and every bench simulates them extracted (capacitance only). The other blocks are simulated as schematics with junction areas and estimated wire loads.

```
          vga_couple_in     vga_stage        vga_couple     vga_stage2      vga_couple    vga_buffer
 inp/inn ──┤C├─┬──────[ gm(Ia) / gd(Ib/12) ]──┤C├─┬──[ gm(Ia) / gd(3Ib/16) ]──┤C├─┬──[ NMOS SF ]── outp/outn
   10 pF       R to vicm1   CMFB, replica       R to vicm2  CMFB, replica       R to vb        2 pF each
                  │            ▲  ▲                           ▲  ▲
 t_short ─── vga_test          │  └─────────── Ib/8 ──────────┘  │
 t_ia ... ─┘   └── atest       └────────────── Ia/8 ─────────────┘
               (transmission gates)
                        vga_ctrl (M1/M2 square-law pair, 0.36 input scale, inverting amplifier, Vmid replica, limits) ◄── vc
                        vga_bias (beta multiplier, start-up) ──► I0 = 8 uA
```

## Results

Worst figure over the five corners (tt 1.8 V 27 C; ss with high R and C at 1.62 V, 0 and 70 C; ff with low R and C at 1.98 V, 0 and 70 C), from the clean-clone run of `.ci/run` on commit bba0d49 (its `signoff run signoff/vga.toml`, which ends in SIGNOFF PASS). Every locked row and every project row is met, apart from the stretch row `gain_drift`, which gates nothing. In every transistor row `vga_ctrl` and `vga_stage` are extracted from their layouts and the other cells are schematics; `vga_ref` is drawn and extracted but not yet part of the amplifier. Model agreement compares the Verilog-A model with those transistors, and the controller rows come from its RTL in Icarus and from its routed layout.

| Row | Specification | Worst | Where | Status |
|---|---|---|---|---|
| Gain span at 2 MHz | at least 45 dB | 48.2 dB | ff 1.98 V 70 C | met |
| Span within 1.5 dB of a line | at least 40 dB | 42.6 dB | ff 1.98 V 70 C | met |
| Bandwidth at maximum gain | at least 5 MHz | 6.08 MHz | ss 1.62 V 70 C | met |
| High-pass corner | at most 200 kHz | 125 kHz | ff 1.98 V 0 C | met |
| Input noise, 1 MHz, maximum gain | at most 12 nV/rtHz | 11.4 nV/rtHz | ss 1.62 V 70 C | met |
| HD3, 200 mVpp out, 2 MHz, 20 dB | at most -40 dBc | -45.4 dBc | ff 1.98 V 0 C | met |
| Supply current, any `vc` | at most 1.1 mA (tt) | 0.67 mA | tt | met |
| Mismatch, 30 samples, ss 0 and 70 C | 29 of 30 | 30 of 30 | both | met |
| Time-gain ramp envelope span | at least 40 dB | 46.7 dB | ff 1.98 V 70 C | met |
| CMFB phase margin, stage 1 and 2 | at least 45 deg | 51.9 deg | ss 1.62 V 0 C | met |
| Control amplifier phase margin | at least 45 deg | 60.5 deg | ff 1.98 V 0 C | met |
| Bias current after supply ramps | at least 0.5 uA | 6.17 uA | ss 1.62 V 0 C | met |
| Gain drift 0 to 70 C (stretch) | at most 3 dB | 3.32 dB | ss 1.62 V | missed |
| Model agreement over the linear window | at most 1 dB | 0.29 dB | ss 1.62 V 0 C | met |
| Controller bench failures | 0 | 0 | Icarus | met |
| Controller outputs unknown after reset | 0 | 0 | Icarus | met |
| Controller routing violations | 0 | 0 | stock flow | met |
| Controller slack, slow Liberty, 5 % derate | at least 0 ns | 0.91 ns (hold) | ss -40 C 1.60 V | met |
| Controller slack, fast Liberty, 5 % derate | at least 0 ns | 0.30 ns (hold) | ff 100 C 1.95 V | met |

The project's own rows, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Width of the fitted window in `vc` | at least 0.6 V | 0.65 V | ss 1.62 V 0 C |
| HD3 under mismatch, 30 samples | 29 of 30 at -40 dBc | 30 of 30 | ss 1.62 V 0 C |
| M1 saturation margin at x = 1 | at least 50 mV | 261 mV | ss 1.62 V 0 C |
| Ia and Ib copies within 1 % after 0.3 to 1.4 V and back | at most 1 us | 0.97 us | ss 1.62 V 0 C |
| Control amplifier tail margin | at least 50 mV | 78 mV | ff 1.98 V 0 C |
| Stage-2 tail margin | at least 50 mV | 78 mV | ss 1.62 V 0 C |
| Ia/4 test route drop at 22 uA | at most 100 mV | 26.8 mV | ss 1.62 V 70 C |
| Undriven `trst_n` during power-up | at most 0.5 V | 0.45 V | ff 1.98 V 70 C |
| Route errors, controller RTL driving the amplifier | 0 | 0 | every corner |
| I0 into the control stage | 5.2 to 13.1 uA | 6.18 to 11.36 uA | ss 1.62 V 0 C, ff 1.98 V 70 C |
| Fitted k of the law | 2.6 to 3.1 | 2.82 to 2.89 | ff 1.98 V 70 C, ff 1.98 V 0 C |
| Fitted u of the law | 115 to 255 mV | 134.5 to 222 mV | ss 1.62 V 0 C, ff 1.98 V 70 C |
| Fitted centre of the law in `vc` | 0.71 to 0.88 V | 0.778 to 0.810 V | ss 1.62 V 0 C, ff 1.98 V 70 C |
| Error of the fitted law | at most 0.1 dB | 0.031 dB | ss 1.62 V 0 C |

The controller is a SystemVerilog RTL (`logic/vga_testctl.sv`), synthesised and routed by the kit's stock OpenROAD flow, and `testmode_logic` runs it in Icarus through ngspice's `d_cosim` against the transistors; its interface is in `doc/test_mode.md`.

At maximum gain the output reaches -40 dBc HD3 at 115 to 152 mVpp differential, so time-gain ramps keep the echo below that level there. After a 1.4 to 0.3 V gain reset, with a burst that starts at the step, the tone's envelope is within 1 dB in 1.2 us, and the output's baseline is within a tenth of the tone after 4.2 to 8.7 us (`tgc` bench, `recovery_us`, `make datasheet` on 0c8532c), so the 5 us target is missed at tt and both ss corners. The open rows and targets, with their reasons, are listed in `signoff/pending`, which CI prints. Among them, each `vga_stage` output carries about 54 fF of extracted wiring against a 10 fF target. The planted faults `cmfb_no_fold` (circuit), `bias_copy_half` (circuit, moves I0 of the model), `pair_dummy_on_outp` (layout), `ptat_resistor_to_vss` (layout of the reference) and `ctrl_lsb_first` (logic) are each caught in that run. The datasheet is `doc/datasheet.md`.

The gain at a fixed `vc` still drifts by 2.97 to 3.32 dB from 0 to 70 C, because the control law's current follows I0 of the beta multiplier. The cure is built but not yet in the amplifier. `vga_ref` (a bandgap on the kit's vertical PNP) delivers a law current I_u of nineteen CTAT units less ten PTAT units, falling 26 % from 0 to 70 C, and a reference current I_ref. A control stage that runs its law on I_u, scales the stage currents by 4 I_ref / I_u in a weak-inversion translinear loop and places the law's centre at 1.25 I_ref R'' holds the gain at fixed `vc` within 0.30 dB from 0 to 70 C at tt, ss 1.62 V and ff 1.98 V, the slope within 6 % of tt and the centre within 2 mV of 0.809 V over the corners. That stage is drawn on the work branch `int` (LVS clean), but its stage currents take 8 to 13 us to settle after a control step against the 1 us of `ctrl_settle`, and its scaler's error is 1.6 to 4.3 % against 1 %, so it stays off the amplifier. `signoff/pending` and `doc/design_review.rst` give the figures.

## Layout

| Cell | Size | DRC, LVS | Own row |
|---|---|---|---|
| `vga_ctrl` | 147 x 131 um | clean, 59 devices match | Ia/Ib span of the cell alone, 39.8 dB worst (at least 30) |
| `vga_stage` | 138 x 81 um | clean, 28 devices match | stage gain at the maximum-gain currents, 31.8 dB worst (at least 26) |
| `vga_ref` | 223 x 108 um | clean, 34 devices match | fall of I_u from 0 to 70 C, -26.38 to -26.55 % (-35 to -18 %) |

M1, M2 and the Vmid replica are one common-centroid row with end dummies, the scaling resistors are interdigitated bars, and the mirror copies are interleaved with their diodes. The stage pair is ABBA with end dummies, and the loads, CMFB sense copies and reference are one row of identical fingers. Every net that a bench probes is labelled.

![vga_ctrl layout](doc/vga_ctrl_layout.png)

![vga_stage layout](doc/vga_stage_layout.png)

The reference's PNPs are a 5 x 5 array of 6.44 um cells with the single unit in the middle, its eight partners around it on a metal2 ring, and a ring of dummies with their emitters on their bases. R1 stands amid R2's three bars. Every 4/4 current unit is its own device, the units of each mirror gate spread along their rows by share, the law current's ten PTAT sinks in a row of their own, and the two amplifier pairs ABBA with end dummies. The planted layout fault `ptat_resistor_to_vss` (R1 strapped to vss instead of the eight-unit emitters) turns the fall of I_u into a 49 to 56 times rise from 0 to 70 C and is caught by the cell's own row. `vga_ref` is drawn and signed off alone; the control stage that takes its currents is not yet part of the amplifier (see `signoff/pending`).

![vga_ref layout](doc/vga_ref_layout.png)

## Set-up and use

The sign-off command `signoff` must be on the PATH; it is the project's sign-off and is not part of this repository. Only a run that ends in `SIGNOFF PASS` is signed off. Python packages go into a venv under `build/` on first use. `make gain` prints the gain bench's figures and writes the curve with its fitted line to `build/gain_tt.png` (`make gain CORNER=ss_1v62_0c` for another corner, to `build/gain_ss_1v62_0c.png`).

```
make gain     # the main job: the gain curve against vc at tt, with its line fit, and build/gain_tt.png
make test     # the measurement package's tests
make datasheet  # the datasheet's curves in doc/ and its table of figures, from runs at the five corners
```

`bash .ci/run` does what CI does: the tests, `make layout`, then `signoff run` on `signoff/vga_ctrl.toml`, `signoff/vga_stage.toml` and `signoff/vga_ref.toml` (each drawn block alone, with DRC, LVS and its planted layout fault) and on `signoff/vga.toml` over all corners and mismatch samples. It needs Magic, Icarus Verilog with the `d_cosim` shim of ngspice, the stock OpenROAD flow under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`, as the machine provides them, and stops with a plain message if one is missing. On a clean clone of commit bba0d49 with an empty HOME, `CI=true bash .ci/run` took 8 minutes 53 seconds on this 8-core machine: the tests 10 s, the layouts and the three block configurations about a minute, and the whole amplifier about 7 minutes (its rows 407 s, the three faults 60 s), most of it the 60 mismatch runs of `gain`, the 30 of `hd3_mc`, the `model` bench and the controller's flow. All four configurations end in SIGNOFF PASS. Each bench takes the points that its figure needs: `gain` sweeps `vc` in 50 mV steps and fits its line on a 10 mV shape-preserving interpolation, which gives the same figures as a 10 mV sweep at ss 1.62 V 0 C. `make layout` writes the GDS under `build/gds/`, and `make plots` the layout pictures in `doc/`. `make sim BENCH=hd3 CORNER=ss_1v62_0c` runs any bench at one corner, `make ctrl` runs the controller's benches (its Icarus benches and its flow in about a minute, then `testmode_logic` at one corner in 20 to 30 s), and `make crossings` runs the shortest benches at the crossings beyond the five corners (passives against transistors, fast transistors hot at the low supply).

## Model

`model/vga.va` is a small-signal Verilog-A model for OpenVAF of the gain against `vc`, the poles and the input noise. The control law is the EKV charge law of M1 and M2 with mobility reduction, each stage an EKV pair gm over an EKV load gm plus output conductance, with its node capacitance, Cgs to AC ground and Cgd to the opposite output, so the Miller divider at each coupling follows the model's own gain. Each coupling is its series capacitor, bottom plate and bias resistor, the buffer a gain and a pole, and the noise a white density with a flicker corner at the input.

The `model` bench takes every constant from simulations of single blocks at the corner, through their ports, so it runs on the extracted cells: I0 and the law from `vga_bias` and `vga_ctrl` (the `law` deck), each stage's two-port at 2 MHz over a grid of 18 Ia, Ib pairs along the law (Ib at 0.7, 1 and 1.4 times its law value), each stage loaded by its next stage, the couplings and the buffer alone, and the noise of the input coupling with stage 1 at the maximum-gain currents. It then runs the whole amplifier's 2 MHz gain on transistors and the compiled model over the same 45 points of `vc` (25 mV steps from 0.3 to 1.4 V) and prints `gain_error_db`, the largest difference inside the transistors' fitted linear window at those points. It takes about 70 s a corner on one core.

| Corner | gain_error_db | Window | bw, transistors / model | en at 1 MHz, transistors / model |
|---|---|---|---|---|
| tt | 0.19 dB | 0.325 to 1.10 V | 7.10 / 7.33 MHz | 10.12 / 10.17 nV/rtHz |
| ss 1.62 V 0 C | 0.29 dB | 0.40 to 1.05 V | 6.55 / 6.81 MHz | 9.44 / 9.49 nV/rtHz |
| ss 1.62 V 70 C | 0.20 dB | 0.325 to 1.10 V | 6.08 / 6.29 MHz | 11.43 / 11.47 nV/rtHz |
| ff 1.98 V 0 C | 0.18 dB | 0.325 to 1.125 V | 8.90 / 9.15 MHz | 9.42 / 9.50 nV/rtHz |
| ff 1.98 V 70 C | 0.16 dB | 0.30 to 1.20 V | 8.97 / 9.17 MHz | 11.23 / 11.28 nV/rtHz |

These figures are from `signoff sim signoff/vga.toml model` at each corner on commit dc80d10. The `law` bench prints the fitted law and I0 alone, and its rows (`law_i0`, `law_k`, `law_u`, `law_centre`, `law_fit`) bound them from the clean design's spread over the corners, so a slip in a block that the model characterises is caught even though the model follows it (the planted fault `bias_copy_half`).

Records too long for transistors run on the model at tt: `make model-ramp` writes a 100 us time-gain ramp with twelve echoes to `build/model/ramp.txt` (time, vout, vc) and prints the echo gains' span and their worst deviation from a line; `make model-linearity` writes the gain in 1 mV steps to `build/model/linearity.txt` (vc, gain_db). Both first run the `model` bench at tt for the model card.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit per leaf block, and the top level `vga.spice` |
| `benches/` | ngspice decks, one per bench, around `fixture.sp` (the amplifier between its LNA and ADC), and the controller's Icarus testbenches |
| `logic/` | the test controller `vga_testctl` in SystemVerilog |
| `flow/` | the controller's stock-flow configuration, SDC and per-corner timing script |
| `vgameas/` | measurement code: line fit, HD3 from an FFT, tone envelope, loop gain, the law and stage fits, the model records, and the `cmfb`, `ctrlamp`, `model` and `ctrl_flow` benches |
| `layout/` | one Magic Tcl script per drawn block on the shared helpers of `lib.tcl` (rows of kit devices, straps, tracks, vias, labels), and `png.py` for the pictures |
| `model/` | the Verilog-A model and the decks of its long records |
| `signoff/` | `vga.toml` (cells, benches, faults), `vga_ctrl.toml` and `vga_stage.toml` for the drawn blocks, the locked limits, and `pending` |
| `tests/` | pytest tests; `cases/` holds their inputs, `faults/` the planted faults |
| `doc/` | design review, design failures, the test-mode interface, the datasheet draft with its plots and `datasheet_plots.py` |
| `crossings/` | configuration for the crossing runs |

The benches `buffer_block`, `ctrl_block` and `stage_block` print block figures for design work. `ctrl_block`, `stage_block` and `testmode` also carry the project's own rows (M1 headroom, stage-2 tail headroom, test route drop, `trst_n` at power-up) and so run in CI; `buffer_block` runs only by hand. `stage_block` reads the stage-1 tail as a node voltage, because stage 1 is drawn and its extracted devices lose their names. `hd3_mc` is the 20 dB half of `hd3`, short enough for the 30 mismatch samples of the `hd3_mismatch` row at ss 1.62 V 0 C. The `cmfb` and `ctrlamp` benches break each loop at the gates on a labelled net, found by connection, with a series voltage source and a shunt current source (double injection), so they run the same on a schematic and on an extracted cell and keep the gate load at the break. `ctrl_block` reads its saturation margins from node voltages, against the overdrive estimated from Vmid and u. `ctrl_cell` and `stage_cell` are the benches of the two drawn blocks alone. `psrr` (supply rejection), `overload` (recovery from a 20 mV burst at maximum gain) and `hd3_curve` (HD3 and the -40 dBc level against gain) carry no row and run only in `make datasheet`, which also takes 30 mismatch samples of `psrr` at each corner. `gain_temp` (the gain curve at 0 and 70 C at one process and supply) carries no row either and runs in `make datasheet` at tt and ss 1.62 V, which also runs the law, drift and reference benches for the datasheet's temperature and reference sections. `make datasheet` runs its benches on every core (12 minutes 46 seconds on this 8-core machine) unless `DATASHEET_JOBS` sets how many run at once (21 minutes with three), and needs the model's ramp from `make model-ramp`.
