# dB-linear TGC amplifier, sky130

A variable gain amplifier IP for the time-gain compensation stage of a wearable ultrasound receiver. Its gain in dB is a straight line in one control voltage `vc`, over more than 40 dB, between a 200 ohm differential LNA and a 2 pF ADC sampling load per side, on 1.62 to 1.98 V from 0 to 70 C. A square-law control stage turns `vc` into two currents Ia and Ib whose ratio approximates an exponential (the law of *A 95-dB Linear Low-Power Variable Gain Amplifier*, Duong et al., section II). Two fully differential gain stages, each an NMOS pair on Ia with diode-connected PMOS loads on Ib, follow it, and NMOS source followers drive the ADC. The stages couple through MIM capacitors, and each has its own current-mode common-mode loop. A test pin can carry the internal currents and common-mode levels.

This is the first transistor-level cut. Every block is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, simulated as a schematic with junction areas and estimated wire loads. Nothing is drawn yet.

```
          vga_couple_in     vga_stage        vga_couple     vga_stage2      vga_couple    vga_buffer
 inp/inn ──┤C├─┬──────[ gm(Ia) / gd(Ib/12) ]──┤C├─┬──[ gm(Ia) / gd(Ib/4) ]──┤C├─┬──[ NMOS SF ]── outp/outn
   10 pF       R to vicm1   CMFB, replica       R to vicm2  CMFB, replica     R to vb        2 pF each
                  │            ▲  ▲                           ▲  ▲
 t_short ─── vga_test          │  └─────────── Ib/8 ──────────┘  │
 t_ia ... ─┘   └── atest       └────────────── Ia/8 ─────────────┘
                        vga_ctrl (M1/M2 square-law pair, inverting amplifier, Vmid replica, limits) ◄── vc
                        vga_bias (beta multiplier, start-up) ──► I0 = 8 uA
```

## Results

Worst figure over the five corners (tt 1.8 V 27 C; ss with high R and C at 1.62 V, 0 and 70 C; ff with low R and C at 1.98 V, 0 and 70 C). Every figure is from the schematic, in the CI run of `signoff run signoff/vga.toml`; none is extracted or from a model yet.

| Row | Specification | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Gain span at 2 MHz | at least 45 dB | 62.3 dB | ff 1.98 V 70 C | schematic | met |
| Span within 1.5 dB of a line | at least 40 dB | 44.4 dB | ff 1.98 V 0 C | schematic | met |
| Bandwidth at maximum gain | at least 5 MHz | 6.7 MHz | ss 1.62 V 0 C | schematic | met |
| High-pass corner | at most 200 kHz | 125 kHz | ff 1.98 V 0 C | schematic | met |
| Input noise, 1 MHz, maximum gain | at most 12 nV/rtHz | 10.9 nV/rtHz | ss 1.62 V 70 C | schematic | met |
| HD3, 200 mVpp out, 2 MHz, 20 dB | at most -40 dBc | -41.3 dBc | ss 1.62 V 0 C | schematic | met |
| Supply current, any `vc` | at most 1.1 mA (tt) | 0.49 mA | tt | schematic | met |
| Mismatch, 30 samples, ss 0 and 70 C | 29 of 30 | 30 of 30 | both | schematic | met |
| Time-gain ramp envelope span | at least 40 dB | 62.2 dB | ff 1.98 V 70 C | schematic | met |
| CMFB phase margin, stage 1 and 2 | at least 45 deg | 56.6 deg | ss 1.62 V 0 C | schematic | met |
| Control amplifier phase margin | at least 45 deg | 85.6 deg | ff 1.98 V 0 C | schematic | met |
| Bias current after supply ramps | at least 0.5 uA | 6.17 uA | ss 1.62 V 0 C | schematic | met |
| Gain drift 0 to 70 C (stretch) | at most 3 dB | 6.5 dB | ss 1.62 V | schematic | missed |
| Model agreement, controller rows | | | | | not built |

At maximum gain the output reaches -40 dBc HD3 at 100 to 135 mVpp differential, so time-gain ramps keep the echo below that level there. The open rows, with their reasons, are listed in `signoff/pending`, which CI prints.

## Set-up and use

The sign-off command `signoff` must be on the PATH; it is the project's sign-off and is not part of this repository. Only a run that ends in `SIGNOFF PASS` is signed off. Python packages go into a venv under `build/` on first use.

```
make gain     # the main job: the gain curve against vc at tt, with its line fit
make test     # the measurement package's tests
```

`bash .ci/run` does what CI does: the tests, then `signoff run signoff/vga.toml` over all corners and mismatch samples. `make sim BENCH=hd3 CORNER=ss_1v62_0c` runs any bench at one corner, and `make crossings` runs the shortest benches at the crossings beyond the five corners (passives against transistors, fast transistors hot at the low supply).

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit per leaf block, and the top level `vga.spice` |
| `benches/` | ngspice decks, one per bench, around `fixture.sp` (the amplifier between its LNA and ADC) |
| `vgameas/` | measurement code: line fit, HD3 from an FFT, tone envelope, loop gain, and the `cmfb` and `ctrlamp` benches |
| `signoff/` | `vga.toml` (cells, benches, faults), the locked limits, and `pending` |
| `tests/` | pytest tests; `cases/` holds their inputs, `faults/` the planted faults |
| `doc/` | design review, design failures, the test-mode interface |
| `crossings/` | configuration for the crossing runs |

The benches `buffer_block`, `ctrl_block` and `stage_block` print block figures for design work. `ctrl_block`, `stage_block` and `testmode` also carry the project's own rows (M1 headroom, stage-2 tail headroom, test route drop, `trst_n` at power-up) and so run in CI; `buffer_block` runs only by hand. `stage_block` reads the stage-1 tail as a node voltage, because stage 1 is drawn and its extracted devices lose their names. `hd3_mc` is the 20 dB half of `hd3`, short enough for the 30 mismatch samples of the `hd3_mismatch` row at ss 1.62 V 0 C.
