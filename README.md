# ratiophase

ratiophase is a 9-bit digital-to-phase converter, hard IP for the polar transmitter of an industrial wireless sensor node on IHP SG13G2. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz carrier whose phase moves in 512 steps of 0.70 degrees (4.50 ps).

The clock is divided by eight in a CML chain whose last stage is a ring of four latches, which gives eight phases 45 degrees apart. Two CML 8-to-1 multiplexers pick two adjacent phases, and a 64-unit current-steering interpolator blends them. A differential CML-to-CMOS converter with two linear preamplifier stages delivers the carrier. The code is decoded and retimed every four carrier cycles (9.22 ns) by a small synthesisable controller.

Two techniques set the design apart. Reflected octant coding keeps multiplexer A on even phases and B on odd ones, so at an octant boundary only one unit moves and the idle multiplexer changes input while it carries no weight. Shaped rails make the interpolation linear: the multiplexer outputs are designed low-pass nodes, filtered twice, so the two phases being blended are close to sine waves.

The unit array at the heart of the interpolator is drawn: 64 units in a common-centroid 8 x 8 grid inside a ring of dummy units, 252 x 302 um, with equal-length rail trees on Metal5 (doc/pi_array_layout.png, made by `make layout-png`). The testbenches simulate it as extracted, in the project's own extraction, which signoff matches against the schematic. The datasheet is doc/datasheet.md. Each unit holds the shared source of its idle pair at VHOLD, a replica of the outputs' level, so that the idle pairs pass no current that the idle rail steers, even on fast devices at 125 C. Each unit carries overlap dummies that cancel the idle rail at the output, and each multiplexer input carries a capacitor device on its select line, so the phase bus sees the same load whatever is selected. The steering drivers are sized for the drawn steering lines, about 0.5 pF each.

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

Every figure below comes from one fresh-clone `.ci/run` of commit c4412f3 on 2026-12-22, at the corners tt, ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), unless a row names another run. The whole-circuit and block rows are from transistor-level schematics with the controller co-simulated at the routed block's latest clock-to-output delay for the Liberty of each corner's supply (0.903 ns slow, 0.568 ns typical, 0.380 ns fast). The unit array in them is the drawn array as extracted: signoff matches the project's extraction (build/sim/pi_array.spice, every device, every capacitance of Magic's extraction on its net and the drawing's junction areas) against the schematic before any deck runs, and the decks that draw no mismatch take the same extraction with each steering group as one unit. The model rows are from the Python phase model, with its parameters from block decks at the same corner. The worst corner is given, and the datasheet (doc/datasheet.md) has every row at every corner. Rows marked open are in signoff/pending with their cause and best figure.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| function_tt, octant walk error | 4 LSB | 0.37 LSB | tt | schematic, grouped extraction | met |
| function, 96 to 352 step error | 4 LSB | 0.046 LSB | ss_hot | schematic, grouped extraction | met |
| settling after a 180 degree step, worst of four steps | 0.5 LSB | 0.356 LSB, from 192 to 448 (0.007 at tt, 0.013 at ss_cold) | ss_hot | schematic, grouped extraction | met |
| start, clock to a settled phase, counted from the first clock edge once the supply and the bias reference have settled (the reference is checked 2 us after the supply settles; the output phase is not characterised before then) | 40 ns | 31.6 ns (22.7 at tt, 28.0 at ss_cold) | ss_hot | schematic, grouped extraction | met |
| drift over the last two updates | 0.1 LSB | 0.014 LSB | ss_hot | schematic, grouped extraction | met |
| duty of each output | 45 to 55% | 49.86 to 51.28% | ss_hot, ff_cold | schematic, grouped extraction | met |
| power, logic included | 20 mW | 16.68 mW (the controller's share an OpenSTA estimate) | tt | schematic, grouped extraction | met |
| dnl, codes 61 to 72 | 0.5 LSB | 0.230 LSB (0.183 at tt, 0.193 at ss_hot, 0.126 at ff_cold) | ss_cold | extracted array | met |
| dnl_hot_fast, codes 61 to 72 at ff, 1.32 V, 125 C | 0.5 LSB | 0.285 LSB | ff, 1.32 V, 125 C | extracted array | met |
| dnl_mismatch, three seeds | 0.5 LSB | 0.243 to 0.429 LSB | tt | extracted array | met |
| unit_sigma, 30 seeds | 4% | 1.34% | tt | extracted array | met |
| jitter, estimate from .noise | 1.0 ps | 0.950 ps (0.582 at tt, 0.944 at ss_hot, 0.433 at ff_cold) | ss_cold | schematic, grouped extraction | met |
| model_inl, worst of three mismatched copies | 4 LSB | 4.78 to 7.28 LSB (4.78 at tt; 0.87 at tt without mismatch) | ss_cold | model | open |
| model_agreement, DNL over codes 61 to 72 | 0.2 LSB | 0.109 LSB (0.085 at tt, 0.077 at ss_hot, 0.077 at ss_cold) | ff_cold | model against the extracted array | met |
| carry_mismatch, sigma of the step from 71 to 72, ten seeds | 0.0833 LSB (3 sigma 0.25) | 0.362 LSB | ss_cold | schematic, extracted array | open |
| phase_spacing, eight phases, three mismatched copies | 6.75 ps | 17.2 to 31.2 ps (20.4 at tt) | ss_cold | schematic | open |
| startup, reference current | 10 to 40 uA | 14.3 to 22.9 uA | ss_cold, ff_cold | schematic | met |
| startup_release | 0.2 uA | 5.4e-5 uA | ss_hot | schematic | met |
| logic bench, vectors, reset | 0 failures, 1024 vectors, 0 unknowns | 0, 3112, 0 | RTL | RTL | met |
| flow violations, slack slow and fast | 0, 0 ns, 0 ns | 0, 0.207 ns, 0.056 ns | | routed logic | met |

The project's own rows all hold at every corner: the DNL at ff, 1.32 V, 125 C (dnl_hot_fast above), the rail third harmonic (-26.6 dB at ff_cold, at most -26), the model's INL without mismatch (0.87 LSB at tt, at most 2), the divider's phase spacing, order and swing, the steering driver's delay (at most 1001 ps, ss_hot) and crossing level (at least 77% of the supply) at the drawn load, the level converters' duty and step settling, bias output compliance and forced start. The drawn array's configuration (signoff/pi_array.toml) ends in SIGNOFF PASS: no DRC violation in the kit's deck and 1088 devices matched in LVS. The four planted faults are caught: odd-octant reflection dropped by the logic bench, a minimum-length unit tail by unit_sigma, a crossed steering pair in the layout by LVS, and multiplexer A's bias output drawn 30 um wide by the model's INL without mismatch (2.40 LSB against 2 in a scratch rails bench at tt).

Three rows are open, and the phases with mismatch are behind all of them. The buffer and multiplexer pair offsets reach the rail crossings as DC shifts on the slow, twice-filtered bus, so the eight phases spread by 17 to 31 ps, and the model's INL follows them to 4.8 to 7.3 LSB. The thermometer carry's random step (carry_mismatch) comes from the unit pairs' offsets and the rails' DC offsets, and it rose from 0.252 to 0.362 LSB with the multiplexer's split load, which lowers the rail's amplitude. The square bus with harmonic-rejection multiplexers is the next design step for all three, and each has three recorded attempts.

The settling row reads the phase at the last output edge of the first update after four 180 degree steps, 352 to 96 and back and 192 to 448 and back, each from a code held at least two updates. Each multiplexer rail is 200 ohm a side on a shared 100 ohm to VDD, so its differential pole is half that of the 400 ohm load before it at the same common mode, and the step from 192 to 448 at ss_hot, the worst, reads 0.356 LSB. The edge that the bench reads falls 6.8 to 9.1 ns after the selects move, depending on the code, and a code read at the early end would be about 0.42 LSB off at ss_hot by that step's decay (settling_codes in signoff/pending; doc/design_notes.md, Settling with the routed controller).

The DNL holds over the crossings of supply and temperature that were run on the linearity bench: 0.285 LSB at ff, 1.32 V, 125 C (the row above) and 0.209 LSB at tt, 1.2 V, 125 C (a scratch `signoff sim` run of the same circuits as commit c4412f3). ff at 1.08 V and 125 C read 0.188 LSB before the split multiplexer load (commit ac16092) and was not run again.

The full octant from code 64 to 128 on the extracted array at tt (`make octant-sweep`, commit 7badd2e, before the idle source holds and the split multiplexer load, 32 CPU minutes) reads every DNL step within 0.158 LSB and an INL over the octant of 0.93 LSB, against 0.076 and 0.46 LSB from the model (doc/octant_sweep_tt.csv).

### Run times

The fresh-clone `.ci/run` of commit c4412f3, with HOME empty, shared/ beside it and a /tmp of its own, took 35.9 minutes of wall time and 138.5 CPU minutes (8,255 s user, 56 s system) on this machine's 8 cores, measured with `/usr/bin/time`, side by side with a fresh-clone run of commit 5319d73, which took 86.4 CPU minutes (5,155 s user, 27 s system). That is 1.60 times as much, over the 1.3 allowed. Earlier pairings read 1.44 for commit 26ed436 (122.0 against 84.9 CPU minutes) and 1.25 for commit c53c034, before the idle source holds (98.4 against 78.6). The rise since then is the fifth corner of the linearity bench (row dnl_hot_fast), the holds' 128 devices in every deck that takes the array unit by unit, and the top bench's four 180 degree steps, which lengthen its run from 89 to 154 ns (48.8 run folder minutes over its four corners, against 28.6 in the pairing of commit 26ed436). The item stands in signoff/pending (ci_cpu). The run of commit c4412f3 ended with SIGNOFF PASS for pi_array and SIGNOFF FAIL for ratiophase only because dnl_mismatch, which had stood on the pending list, now held; with that row removed the run's figures are those above, and all 291 unit tests passed. The fresh-clone run of commit 05601ef, alone on the same 8 cores, took 23.0 minutes of wall time and 126.6 CPU minutes (7,542 s user, 57 s system), ended in SIGNOFF PASS for pi_array and SIGNOFF OPEN for ratiophase with every failing item on the pending list, passed all 291 unit tests, and wrote the same spec/values.csv as the run of commit c4412f3. Each run stays under the 180 CPU minutes that stand for 120 minutes on a 2-core machine. The machine's speed moves between pairings (commit 5319d73 took 78.6 to 92.9 CPU minutes here), so only the ratios within a pairing compare. doc/design_notes.md (CPU) tables every bench.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with XSPICE and d_cosim, Verilator, xschem, KLayout with the kit's PCells, Yosys with read_slang, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. The datasheet's plots also need Matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list (signoff/pending).

Run the top testbench at the typical corner:

    make all && signoff sim signoff/ratiophase.toml top --corner tt

`make all` also takes the controller through the OpenROAD flow (about a CPU minute), because the whole-circuit testbenches run the controller at the routed block's clock-to-output delay, which it writes into build/flow/controller_delay.sp.

Run the tests (build, `signoff run` on every configuration, the pending list, the unit tests):

    bash tests/run

Run the full octant sweep at tt, outside CI (about 35 CPU minutes on one thread), which writes doc/octant_sweep_tt.csv:

    make octant-sweep

Remake the datasheet's plots from a finished `signoff run`, naming the run in their titles:

    python3 doc/plots.py build/signoff/ratiophase "CI run of commit 61a13f2"

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, netlisted by `make netlist` |
| spice | hand-written SPICE above the leaves: divider, pi_array, interpolator, the analog top |
| layout | the KLayout script that draws pi_array into build/layout, and its picture |
| rtl | phase_ctrl and its d_cosim wrapper |
| tb | the controller's self-checking bench and reset test |
| benches | ngspice testbenches |
| ratiophase | phase reader, the phase model and its benches, the linearity, jitter and flow commands, and the array's simulation netlist (Python) |
| flow | synthesis and power scripts of the controller, its OpenROAD flow and the script that reads its output delays |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, planted faults and the testbenches' own inputs |
| doc | datasheet, design review, design notes, the octant sweep's table, and the plots with their scripts |
