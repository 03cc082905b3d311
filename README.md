# ratiophase

ratiophase is a 9-bit digital-to-phase converter, hard IP for the polar transmitter of an industrial wireless sensor node on IHP SG13G2. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz carrier whose phase moves in 512 steps of 0.70 degrees (4.50 ps).

The clock is divided by eight in a CML chain whose last stage is a ring of four latches, which gives eight phases 45 degrees apart. Two CML 8-to-1 multiplexers pick two adjacent phases, and a 64-unit current-steering interpolator blends them. A differential CML-to-CMOS converter delivers the carrier. The code is decoded and retimed every four carrier cycles (9.22 ns) by a small synthesisable controller.

Two techniques set the design apart. Reflected octant coding keeps multiplexer A on even phases and B on odd ones, so at an octant boundary only one unit moves and the idle multiplexer changes input while it carries no weight. Shaped rails make the interpolation linear: the multiplexer outputs are designed low-pass nodes, filtered twice, so the two phases being blended are close to sine waves.

The unit array at the heart of the interpolator is drawn: 64 units in a common-centroid 8 x 8 grid inside a ring of dummy units, 220 x 372 um, with equal-length rail trees (doc/pi_array_layout.png, made by `make layout-png`). Each unit carries overlap dummies that cancel the idle rail at the output, and each multiplexer input carries a capacitor device on its select line, so the phase bus sees the same load whatever is selected.

```
 CKP/CKN ─ AC couple ─ ÷2 ─ ÷2 ─┬─ I ─┐  stage-3 ring: A1(I) → B1(Q) → A2(Ī) → B2(Q̄) → Ā1
 3.472 GHz          1.736  868   └─ Q ─┘  8 phases at 434 MHz (P0..P315)
                                           │
                         4 amplitude buffers (P0/180, P45/225, P90/270, P135/315), TRIM[1:0]
                                           │ all 8 phases to both
                          mux8 A (even inputs)   mux8 B (odd inputs)   shaped rails
                                   └──── pi_array: 64 units, 11 groups ────┘
                                           │ rsil loads
                                  level_conv ─ OUTP/OUTN (CMOS, 50 fF)
  P0/180 tap ─ level_conv (clock) ─ CLK434 ─ phase_ctrl (decoder, registers, ÷4) ─ SEL_A, SEL_B, STEER ─ drivers
  bias (beta multiplier, 20 uA) ─ one PMOS current output per block, local NMOS mirrors
```

## Results

Every figure below comes from one fresh-clone `.ci/run` of commit 27d5cfc on 2026-12-20 (the same figures as the run of commit 85fe6b5, whose circuits and benches it shares), at the corners tt, ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The whole-circuit and block rows are from transistor-level schematics with the controller co-simulated, and the drawn array's own rows are from its extracted layout. The worst corner is given. Rows marked open are in signoff/pending with their cause and best figure.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| function_tt, octant walk error | 4 LSB | 2.15 LSB | tt | schematic | met |
| function, 96 to 352 step error | 4 LSB | 0.24 LSB | ss_cold | schematic | met |
| settling after a 180 degree step | 0.5 LSB | 0.083 LSB at tt, 0.023 at ff_cold, no figure at ss_hot and ss_cold | ss_hot, ss_cold | schematic | open |
| start, clock to a settled phase | 40 ns | 40.8 ns (36.5 at tt) | ss_hot | schematic | open |
| drift over the last two updates | 0.1 LSB | 0.023 LSB | ss_hot | schematic | met |
| duty of each output | 45 to 55% | 47.9 to 50.6% | ss_hot | schematic | met |
| power, logic included | 20 mW | 14.84 mW (0.80 mW of it the controller's OpenSTA estimate) | tt | schematic | met |
| dnl, codes 61 to 72 | 0.5 LSB | 0.648 LSB (0.167 at tt, 0.518 at ss_cold, 0.155 at ff_cold) | ss_hot | schematic | open |
| dnl_mismatch, three seeds | 0.5 LSB | 0.25 to 0.47 LSB | tt | schematic | met |
| unit_sigma, 30 seeds | 4% | 1.22% | tt | schematic | met |
| unit_sigma on the drawn array, 30 seeds | 4% | 1.01% | tt | extracted array | met |
| jitter, estimate from .noise | 1.0 ps | 1.73 ps (1.02 at tt, 0.78 at ff_cold) | ss_cold | schematic | open |
| carry_mismatch, sigma of the step from 71 to 72, ten seeds | 0.0833 LSB (3 sigma 0.25) | 0.220 LSB | ss_cold | schematic | open |
| phase_spacing, eight phases, three seeds | 6.75 ps | 39.5 ps | tt | schematic | open |
| startup, reference current | 10 to 40 uA | 14.3 to 22.9 uA | ss_cold, ff_cold | schematic | met |
| startup_release | 0.2 uA | 5.4e-5 uA | ss_hot | schematic | met |
| logic bench, vectors, reset | 0 failures, 1024 vectors, 0 unknowns | 0, 3112, 0 | RTL | RTL | met |
| model_inl, model_agreement | 4 LSB, 0.2 LSB | no model yet | | | open |
| flow violations and slack | 0, 0 ns | no flow yet | | | open |

The project's own rows on block benches all hold at every corner: divider phase spacing 2.16 ps (at most 5), divider swing 395 mV (at least 250), rail third harmonic -30.2 dB (at most -26, ff_cold), level converter duty 49.3 to 50.5% and step settling 0.13 ps, bias output compliance 3.7%, forced start 14.3 to 22.9 uA. The drawn array's configuration (signoff/pi_array.toml) ends in SIGNOFF PASS: no DRC violation in the kit's deck and 960 devices matched in LVS. All three planted faults are caught (odd-octant reflection dropped by the logic bench, a minimum-length unit tail by unit_sigma, a crossed steering pair in the layout by LVS).

The array is drawn, but the whole-circuit decks still simulate its schematic with 40 fF wire estimates. With the extracted array in every deck (an earlier CI run of commit a57aa17, stopped after the top and linearity benches) the 180 degree step read 19.1 and 27.5 LSB off at ss_hot and ss_cold and the duty 41.4% at ss_cold, because the drawn outputs carry 0.58 pF and the interpolator output becomes too slow at the slow corners. That is the first open item, with the converter, whose delay follows its input slope, and the twice-filtered phase bus, which sets both the jitter and the phase spacing under mismatch. doc/design_notes.md keeps each of them with its cause.

### Run times

The fresh-clone `.ci/run` of commit 27d5cfc, with HOME empty and shared/ beside it, took 44.5 minutes of wall time and 262 CPU minutes (15,747 s user) on 8 cores, measured with `/usr/bin/time`. It ended with SIGNOFF PASS for pi_array, SIGNOFF OPEN for ratiophase (every failing item on the pending list) and 61 unit tests passed. That is over the 180 CPU minutes that a 2-core machine allows in 120 minutes, so it is listed in signoff/pending. Most of it is the seven runs of the DNL deck (136 ns from the stage-3 ring), top at four corners (62 ns) and the octant walk (180 ns).

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, xschem, KLayout with the kit's PCells, Yosys with read_slang, OpenSTA (`sta`), Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending).

Run the top testbench at the typical corner:

    make all && signoff sim signoff/ratiophase.toml top --corner tt

Run the tests (build, `signoff run` on every configuration, the pending list, the unit tests):

    bash tests/run

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, netlisted by `make netlist` |
| spice | hand-written SPICE above the leaves: divider, pi_array, interpolator, the analog top |
| layout | the KLayout script that draws pi_array into build/layout, and its picture |
| rtl | phase_ctrl and its d_cosim wrapper |
| tb | the controller's self-checking bench and reset test |
| benches | ngspice testbenches |
| ratiophase | phase reader and the linearity command (Python) |
| flow | synthesis and power scripts of the controller |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and the testbenches' own inputs |
| doc | design review, design notes and the layout picture |
