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

Every figure below is from transistor-level schematics (no layout is extracted yet) with the controller co-simulated, and comes from one full `signoff run signoff/ratiophase.toml` of the development tree at commit 067ff5d on 2026-12-19 (corners tt, ss_hot, ss_cold, ff_cold). The worst corner is given. Rows marked open are in signoff/pending with their cause.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_tt, octant walk error | 4 LSB | 1.77 LSB | tt | met |
| function, 96 to 352 step error | 4 LSB | 2.31 LSB | ss_hot | met |
| settling after a 180 degree step | 0.5 LSB | 2.47 LSB (0.53 at tt) | ss_hot | open |
| duty of each output | 45 to 55% | 48.2 to 50.4% | ss_hot | met |
| power, logic included | 20 mW | 13.96 mW (0.80 mW of it the controller's OpenSTA estimate) | tt | met |
| dnl, codes 61 to 72 | 0.5 LSB | 5.57 LSB (1.82 at tt, 0.49 at ff_cold) | ss_hot | open |
| dnl_mismatch, three seeds | 0.5 LSB | 1.99 LSB | tt | open |
| unit_sigma, 30 seeds | 4% | 1.21% | tt | met |
| jitter, estimate from .noise | 1.0 ps | 1.61 ps (0.78 at tt) | ss_hot | open |
| startup, reference current | 10 to 40 uA | 15.95 to 28.1 uA | ss_hot, ff_cold | met |
| startup_release | 0.2 uA | 5.5e-5 uA | ss_hot | met |
| logic bench, vectors, reset | 0 failures, 1024 vectors, 0 unknowns | 0, 3112, 0 | RTL | met |
| model_inl, model_agreement | 4 LSB, 0.2 LSB | no model yet | | open |
| flow violations and slack | 0, 0 ns | no flow yet | | open |

The project's own rows on block benches all hold at every corner: divider phase spacing 2.32 ps (at most 5), divider swing 380 mV (at least 250), rail third harmonic -29.6 dB (at most -26, ff_cold), level converter duty 49.3 to 50.5% and step settling 0.13 ps, bias output compliance 3.7%. Both planted faults (odd-octant reflection dropped, minimum-length unit tail) were caught.

The largest misses share two causes. At the octant boundary (code 63 to 64) multiplexer A changes input while it carries no unit, but its rail still reaches the output through the unit pairs' overlap capacitance and the neutralising capacitors, so the phase steps back by about 1 to 5 LSB. And after start the interpolator's tail gate node and the divider's clock-pair bias node recover for tens of nanoseconds, so the phase is still drifting when the step is measured. doc/design_notes.md keeps both, with the other design failures.

### Run times

One run of each long bench at tt, as part of the full run above, with eight runs sharing the 8 cores: top 9 minutes, octants 26 minutes, dnl and linearity about 30 minutes each, jitter about 17 minutes. The full run took 43 minutes of wall time (307 CPU minutes). One `.ci/run` in a fresh clone of commit 9cfc432, with the same rows, took 40 minutes of wall time (290 CPU minutes) and ended SIGNOFF OPEN with 47 unit tests passed, which leaves no margin on the 40-minute aim, so that aim is listed in signoff/pending.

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
