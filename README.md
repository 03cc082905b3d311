# ratiophase

ratiophase is a 9-bit digital-to-phase converter, hard IP for the polar transmitter of an industrial wireless sensor node on IHP SG13G2. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz carrier whose phase moves in 512 steps of 0.70 degrees (4.50 ps).

The clock is divided by eight in a CML chain whose last stage is a ring of four latches, which gives eight phases 45 degrees apart. Two CML 8-to-1 multiplexers pick two adjacent phases, and a 64-unit current-steering interpolator blends them. A differential CML-to-CMOS converter delivers the carrier. The code is decoded and retimed every four carrier cycles (9.22 ns) by a small synthesisable controller.

Two techniques set the design apart. Reflected octant coding keeps multiplexer A on even phases and B on odd ones, so at an octant boundary only one unit moves and the idle multiplexer changes input while it carries no weight. Shaped rails make the interpolation linear: the multiplexer outputs are designed low-pass nodes, filtered twice, so the two phases being blended are close to sine waves.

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

RESULTS_TABLE

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, xschem, Yosys with read_slang, OpenSTA (`sta`), Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending).

Run the top testbench at the typical corner:

    make all && signoff sim signoff/ratiophase.toml top --corner tt

Run the tests (build, `signoff run` on every configuration, the pending list, the unit tests):

    bash tests/run

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, netlisted by `make netlist` |
| spice | hand-written SPICE above the leaves: divider, pi_array, interpolator, the analog top |
| rtl | phase_ctrl and its d_cosim wrapper |
| tb | the controller's self-checking bench and reset test |
| benches | ngspice testbenches |
| ratiophase | phase reader and the linearity command (Python) |
| flow | synthesis and power scripts of the controller |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and the testbenches' own inputs |
| doc | design review and design notes |
