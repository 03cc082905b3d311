# ratiophase datasheet

ratiophase is a 9-bit digital-to-phase converter for IHP SG13G2, hard IP for the polar transmitter of an industrial wireless sensor node. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz CMOS carrier whose phase moves in 512 steps of 0.703 degrees (4.50 ps). The clock is divided by eight into eight phases 45 degrees apart, two CML multiplexers pick the two phases around the code, and a 64-unit current-steering interpolator blends them. A DC-coupled CML-to-CMOS converter drives the outputs. A new code is taken every four carrier cycles (9.22 ns).

Every figure below names the run that made it and what it was simulated on: the schematic (transistor-level cells with estimated wire loads), the extracted array (the drawn unit array as extracted, inside the schematic of the rest), the model (the Python phase model with parameters from block decks at the same corner) or the routed logic. RUN stands for the fresh-clone `.ci/run` named in the README, whose configuration run folder was build/signoff/ratiophase.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V analog |
| VDDD | supply | 1.2 V logic |
| VSS | ground | shared substrate ground |
| CKP, CKN | input | 3.472 GHz clock, 300 to 800 mV differential peak-to-peak, AC-coupled on chip |
| CODE[8:0] | input | phase code, launched by the code source on UPD |
| RSTN | input | asynchronous logic reset, active low |
| TRIM[1:0] | input | static tail trim of the amplitude buffers, 2 by default |
| UPD | output | 108.5 MHz update clock for the code source |
| OUTP, OUTN | output | 434 MHz CMOS carrier, each into 50 fF |

## Pin timing

The controller runs on CLK434, the 434 MHz clock that the IP makes from its own P0 phase. UPD rises once every four CLK434 cycles. The code register samples CODE two CLK434 cycles (4.61 ns) after UPD rises, and all switches move together one cycle later, so the output takes the new code about 6.9 ns after UPD rises and holds it for 9.22 ns.

| Parameter | Value | Note |
|---|---|---|
| UPD period | 9.216 ns | four carrier periods |
| CODE valid after the CLK434 edge on which UPD rises | at most 3.5 ns | the flow's input budget, out of the two periods to the sample |
| CODE hold after that edge | 0 ns | CODE may change on the edge itself |
| RSTN release, pin to every register | at most 2.304 ns | asynchronous assertion; reset loads the switches of code 0 |

These are the constraints that the OpenROAD flow closes with a 5% derate (flow/phase_ctrl.sdc).

## Operating conditions

| Condition | Range |
|---|---|
| VDD, VDDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| Process corners signed off | tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) |
| Clock input | 3.472 GHz, 300 to 800 mV differential peak-to-peak, through 100 ohm per side with 50 ps edges |
| Output load | 50 fF on each of OUTP and OUTN |

## Performance

TABLE

Rows marked in signoff/pending are not met yet. dnl_mismatch and carry_mismatch are judged on three and ten fixed-seed samples at tt and ss_cold, and phase_spacing and model_inl take the worst of three mismatched copies of the phase path at each corner.

## Linearity

The interpolator's transfer follows the sine law between two phases 45 degrees apart, so its steps are about 0.9 LSB at each octant end and its INL bows by about 0.65 LSB in mid-octant with ideal sine rails. The rails are shaped low-pass nodes with a third harmonic 28 to 32 dB under the fundamental, and the model takes them as measured.

![Output phase and INL over 512 codes](phase_inl.png)

Without mismatch the model's INL over all 512 codes is NOMINAL_INL. With mismatch the eight phases at the multiplexer outputs lie 11 to 40 ps off their 288 ps steps, and the INL of the worst copy reaches WORST_INL. This, and not the interpolator, is what sets the INL today; the square phase bus that is the next design step is meant to bring the phases within 6.75 ps.

![DNL over codes 61 to 72](dnl_61_72.png)

Codes 61 to 72 cross the octant boundary from 63 to 64 and the thermometer carry from 71 to 72. On the extracted array the largest step is DNL_WORST, at the carry at ss_hot, where the phase is still settling when the code's hold ends. The model agrees with the transistors within AGREE_TT at tt; at ss_hot it misses by AGREE_SSHOT at the carry, because it holds the settled phase.

![Octant sweep, codes 64 to 128 at tt](octant_sweep.png)

The full octant from code 64 to 128 at tt (`make octant-sweep`, extracted array, commit 7badd2e, 1929 CPU seconds on one thread) reads a largest DNL of 0.158 LSB and an INL over the octant of 0.935 LSB, against 0.076 and 0.457 LSB from the model on the rails bench's parameters at tt (commit de46f9e). The table is doc/octant_sweep_tt.csv.

## Mismatch

The unit tail current spreads by UNIT_SIGMA of the mean (extracted array, 30 fixed seeds at tt). The thermometer carry from 71 to 72 moves fifteen units, and its step spreads by CARRY_SIGMA sigma at ss_cold (ten fixed seeds, schematic), against the 0.083 LSB that would keep three sigma within 0.25 LSB. At that sigma a nominal step of 0.25 LSB plus the random part exceeds 0.5 LSB on about CARRY_YIELD of parts, if the spread is Gaussian. One of the three fixed-seed DNL samples at tt reads DNL_MM_WORST.

## Noise

The added jitter is estimated from .noise at each stage's own crossing, divided by that crossing's slope, and summed in quadrature (the jitter bench). It is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient.

JITTER_TABLE

The interpolator term is taken at code 0 and at code 32, and the larger is summed. Over the codes of an octant the model spreads the stages as the code's own slope and each rail's share of it allow (`model.jitter_ps`): the divider and clock-bias terms reach every code whole, the buffer and multiplexer terms by each rail's share of the output slope, and the interpolator and converter terms with the code's slope against code 0's.

JITTER_CODES

## Power

The whole circuit draws POWER_TT at 1.2 V and tt, logic included (top bench, schematic; the controller's share an OpenSTA estimate at the typical Liberty). By block, from the block benches at tt:

| Block | Current | From |
|---|---|---|
| divider, 3.47 GHz to eight phases | 4.17 mA | divider bench |
| four amplitude buffers and two multiplexers | 4.10 mA | rail bench, bias stand-ins |
| interpolator, its unit bias and steering drivers | 1.79 mA | rail bench, bias stand-ins |
| output converter level_out | 0.92 mA | level bench |
| clock converter and three dummies (level_conv) | 1.69 mA | level bench, four times 0.42 mA |
| bias cell, select drivers and the rest | about 0.9 mA | by difference from the top bench |
| controller | 0.66 mW | OpenSTA estimate, typical Liberty |

The block rows are from the fresh-clone `.ci/run` of commit 5319d73 (schematic, tt), whose circuits are the same as today's; the rail bench has since become part of the model bench.

## Layout

The unit array is drawn: 64 units in a common-centroid 8 x 8 grid inside a ring of dummy units, 221.8 x 296.8 um, with equal-length rail trees on Metal5. It is clean in the kit's DRC and matches its schematic in LVS (signoff/pi_array.toml). The divider, buffers, multiplexers, converters and bias are schematics, and the controller is a routed block of 175 cells on 2885 um² (OpenROAD flow, commit 7b15037).

![Unit array layout](pi_array_layout.png)

![Outputs into 50 fF](output_waveform.png)

## Plots

doc/plots.py makes the plots from the run folders of one `signoff run` and doc/octant_sweep_tt.csv, and doc/rows.py prints the table above from the same run's spec/values.csv. Both scripts name their run in the plots' titles; the plots here are from RUN.
