# ratiophase

ratiophase is a 9-bit digital-to-phase converter, hard IP for the polar transmitter of an industrial wireless sensor node on IHP SG13G2. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz carrier whose phase moves in 512 steps of 0.70 degrees (4.50 ps).

The clock is divided by eight in a CML chain whose last stage is a ring of four latches, which gives eight phases 45 degrees apart. Two CML 8-to-1 multiplexers pick two adjacent phases, and a 64-unit current-steering interpolator blends them. A differential CML-to-CMOS converter with two linear preamplifier stages delivers the carrier. The code is decoded and retimed every four carrier cycles (9.22 ns) by a small synthesisable controller.

Two techniques set the design apart. Reflected octant coding keeps multiplexer A on even phases and B on odd ones, so at an octant boundary only one unit moves and the idle multiplexer changes input while it carries no weight. Shaped rails make the interpolation linear: the multiplexer outputs are designed low-pass nodes, filtered twice, so the two phases being blended are close to sine waves.

The unit array at the heart of the interpolator is drawn: 64 units in a common-centroid 8 x 8 grid inside a ring of dummy units, 222 x 297 um, with equal-length rail trees on Metal5 (doc/pi_array_layout.png, made by `make layout-png`). The testbenches simulate it with every capacitance of its extraction. Each unit carries overlap dummies that cancel the idle rail at the output, and each multiplexer input carries a capacitor device on its select line, so the phase bus sees the same load whatever is selected. The steering drivers are sized for the drawn steering lines, about 0.5 pF each.

```
 CKP/CKN ─ AC couple ─ ÷2 ─ ÷2 ─┬─ I ─┐  stage-3 ring: A1(I) → B1(Q) → A2(Ī) → B2(Q̄) → Ā1
 3.472 GHz          1.736  868   └─ Q ─┘  8 phases at 434 MHz (P0..P315)
                                           │
                         4 amplitude buffers (P0/180, P45/225, P90/270, P135/315), TRIM[1:0]
                                           │ all 8 phases to both
                          mux8 A (even inputs)   mux8 B (odd inputs)   shaped rails
                                   └──── pi_array: 64 units, 11 groups ────┘
                                           │ rsil loads
                                  level_out ─ OUTP/OUTN (CMOS, 50 fF)
  P0/180 tap ─ level_conv (clock) ─ CLK434 ─ phase_ctrl (decoder, registers, ÷4) ─ SEL_A, SEL_B, STEER ─ drivers
  bias (beta multiplier, 20 uA) ─ one PMOS current output per block, local NMOS mirrors
```

## Results

Every figure below comes from one fresh-clone `.ci/run` of commit 07e080a on 2026-12-20, at the corners tt, ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The whole-circuit and block rows are from transistor-level schematics with the controller co-simulated. In those decks the unit array is its schematic with the parallel devices of its units merged and every capacitance of the drawn array's capacitance-only extraction placed on the matching nets, including the nets inside each unit (`make netlist`, see doc/design_notes.md, Drawn unit array). On the linearity bench this netlist read every DNL step within 0.063 LSB of the extracted array itself. The decks that draw no mismatch join the units of each steering group into one, which read the same figures to 0.0001 LSB. The drawn array's own rows are from its extracted layout. The worst corner is given. Rows marked open are in signoff/pending with their cause and best figure.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| function_tt, octant walk error | 4 LSB | 0.29 LSB | tt | schematic, drawn wiring | met |
| function, 96 to 352 step error | 4 LSB | 0.20 LSB | ss_hot | schematic, drawn wiring | met |
| settling after a 180 degree step | 0.5 LSB | 0.338 LSB (0.304 at tt, 0.049 at ss_cold, 0.059 at ff_cold) | ss_hot | schematic, drawn wiring | met |
| start, clock to a settled phase | 40 ns | 32.7 ns (29.7 at tt, 31.6 at ss_hot, 19.2 at ff_cold) | ss_cold | schematic, drawn wiring | met |
| drift over the last two updates | 0.1 LSB | 0.019 LSB | ss_hot | schematic, drawn wiring | met |
| duty of each output | 45 to 55% | 49.86 to 51.32% | ff_cold | schematic, drawn wiring | met |
| power, logic included | 20 mW | 16.22 mW (the controller's share an OpenSTA estimate) | tt | schematic, drawn wiring | met |
| dnl, codes 61 to 72 | 0.5 LSB | 0.263 LSB (0.112 at tt, 0.148 at ss_cold, 0.096 at ff_cold) | ss_hot | schematic, drawn wiring | met |
| dnl_mismatch, three seeds | 0.5 LSB | 0.154 to 0.509 LSB | tt | schematic, drawn wiring | open |
| unit_sigma, 30 seeds | 4% | 1.25% | tt | schematic, drawn wiring | met |
| unit_sigma on the drawn array, 30 seeds | 4% | 1.01% | tt | extracted array | met |
| jitter, estimate from .noise | 1.0 ps | 0.905 ps (0.566 at tt, 0.873 at ss_cold, 0.405 at ff_cold) | ss_hot | schematic, drawn wiring | met |
| carry_mismatch, sigma of the step from 71 to 72, ten seeds | 0.0833 LSB (3 sigma 0.25) | 0.291 LSB | ss_cold | schematic, drawn wiring | open |
| phase_spacing, eight phases, three seeds | 6.75 ps | 15.8 to 26.4 ps | tt | schematic, drawn wiring | open |
| startup, reference current | 10 to 40 uA | 14.3 to 22.9 uA | ss_cold, ff_cold | schematic | met |
| startup_release | 0.2 uA | 5.4e-5 uA | ss_hot | schematic | met |
| logic bench, vectors, reset | 0 failures, 1024 vectors, 0 unknowns | 0, 3112, 0 | RTL | RTL | met |
| model_inl, model_agreement | 4 LSB, 0.2 LSB | no model yet | | | open |
| flow violations and slack | 0, 0 ns | no flow yet | | | open |

The project's own rows on block benches all hold at every corner: rail third harmonic -28.0 dB at ff_cold (at most -26), divider phase spacing, order and swing, the steering driver's delay (at most 952 ps, ss_hot) and crossing level (at least 77% of the supply) at the drawn load, level converter duty and step settling for both converter cells, bias output compliance and forced start. The drawn array's configuration (signoff/pi_array.toml) ends in SIGNOFF PASS: no DRC violation in the kit's deck and 960 devices matched in LVS. All three planted faults are caught (odd-octant reflection dropped by the logic bench, a minimum-length unit tail by unit_sigma, a crossed steering pair in the layout by LVS).

Three rows are still open, all of them mismatch rows. The thermometer carry's random step (carry_mismatch) comes from the unit pairs' offsets and the rails' DC offsets on a slow rail, and it also sets the one dnl_mismatch seed that misses. The eight-phase spacing (phase_spacing) comes from the buffer and multiplexer pair offsets, which the slow, twice-filtered bus turns into crossing shifts. A square bus with a harmonic-rejection multiplexer met phase_spacing on its block bench but broke DNL and start-up at ss_hot in the whole circuit, so it was not kept (doc/design_notes.md, Square bus). Each of these rows has had three recorded attempts. The decks do not simulate the extracted array itself, because it costs 1.6 to 1.85 times the CPU time (the pending item pi_array_layout).

### Run times

The fresh-clone `.ci/run` of commit 07e080a, with HOME empty and shared/ beside it, took 16.3 minutes of wall time and 106.3 CPU minutes (6,376 s user, 31 s system) on 8 cores, measured with `/usr/bin/time`, against the 180 CPU minutes that stand for 120 minutes on a 2-core machine. It ended with SIGNOFF PASS for pi_array, SIGNOFF OPEN for ratiophase (every failing item on the pending list) and 116 unit tests passed. The fresh-clone run of commit 880c8dc, with every unit of the array on its own in every deck, took 28.9 minutes and 190.4 CPU minutes (11,426 s user). Joining each steering group's units in the decks that draw no mismatch, the jitter bench's two decks and a 14 ps step for the jitter, octant, phase and carry benches took it there (doc/design_notes.md, CPU). By the run folders' times in the run of commit 880c8dc, the linearity deck took about 12 CPU minutes a corner, a dnl seed 13, top 9 and the octant walk 18.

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
| ratiophase | phase reader, the linearity and jitter commands, and the array's simulation netlist (Python) |
| flow | synthesis and power scripts of the controller |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and the testbenches' own inputs |
| doc | design review, design notes and the layout picture |
