# ratiophase datasheet

ratiophase is a 9-bit digital-to-phase converter for IHP SG13G2, hard IP for the polar transmitter of an industrial wireless sensor node. It takes a 3.472 GHz differential clock and a phase code, and delivers a 434 MHz CMOS carrier whose phase moves in 512 steps of 0.703 degrees (4.50 ps). The clock is divided by eight into eight phases 45 degrees apart, two CML multiplexers pick the two phases around the code, and a 64-unit current-steering interpolator blends them. A DC-coupled CML-to-CMOS converter drives the outputs. A new code is taken every four carrier cycles (9.22 ns).

Every figure below names the run that made it and what it was simulated on: the schematic (transistor-level cells with estimated wire loads), the extracted array (the drawn unit array as extracted, inside the schematic of the rest), the model (the Python phase model with parameters from block decks at the same corner) or the routed logic. RUN stands for the fresh-clone `.ci/run` of commit c4412f3 on 2026-12-22 (configuration run folder build/signoff/ratiophase).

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

The controller runs on CLK434, the 434 MHz clock that the IP makes from its own P0 phase. UPD rises once every four CLK434 cycles. The code register samples CODE two CLK434 cycles (4.61 ns) after UPD rises, and all switches move together one cycle later, so the output takes the new code about 6.9 ns after UPD rises and holds it for 9.22 ns. Every controller output, UPD among them, follows its CLK434 edge by the routed block's clock-to-output delay: 0.74 to 0.90 ns at the slow Liberty (1.08 V, 125 C), 0.46 to 0.57 ns at the typical one and 0.31 to 0.38 ns at the fast one (OpenSTA on the routed block and its parasitics). The whole-circuit benches run the controller at the latest of these for the Liberty of their supply, and the settling row reads the first update after 180 degree steps both ways between codes 96 and 352 and between 192 and 448.

| Parameter | Value | Note |
|---|---|---|
| UPD period | 9.216 ns | four carrier periods |
| CODE valid after the CLK434 edge on which UPD rises | at most 3.5 ns | the flow's input budget, out of the two periods to the sample |
| CODE hold after that edge | 0 ns | CODE may change on the edge itself |
| RSTN release, pin to every register | at most 2.304 ns | asynchronous assertion; reset loads the switches of code 0 |
| Output phase within 0.1 LSB of its settled value, from the first clock edge | 14.5 to 31.6 ns (row start, RUN) | counted once the supply and the bias reference have settled; the reference is checked 2 us after the supply settles (startup row), and the output phase is not characterised before then |

The first four rows are the constraints that the OpenROAD flow closes with a 5% derate (flow/phase_ctrl.sdc).

## Operating conditions

| Condition | Range |
|---|---|
| VDD, VDDD | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| Process corners signed off | tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C) |
| Clock input | 3.472 GHz, 300 to 800 mV differential peak-to-peak, through 100 ohm per side with 50 ps edges |
| Output load | 50 fF on each of OUTP and OUTN |
| Crossed corner with a row of its own | ff, 1.32 V, 125 C with bcs passives, DNL over codes 61 to 72 (dnl_hot_fast) |

## Performance

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_cold temp=125 | Unit | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 4 | 0.3732 |  |  |  |  | LSB | schematic |
| function | at most 4 | 0.0023 | 0.046 | 0.0074 | 0.0099 |  | LSB | schematic |
| dnl | at most 0.5 | 0.1825 | 0.193 | 0.2298 | 0.1258 |  | LSB | extracted array in the whole circuit from the ring |
| dnl_mismatch | at most 0.5 | 0.4288 |  |  |  |  | LSB | extracted array in the whole circuit from the ring |
| unit_sigma | at most 0.04 | 0.01335 |  |  |  |  | of the mean | extracted array |
| jitter | at most 1 | 0.5821 | 0.9442 | 0.9502 | 0.4332 |  | ps | schematic |
| jitter_stretch | printed | 0.5821 | 0.9442 | 0.9502 | 0.4332 |  | ps | schematic |
| settling | at most 0.5 | 0.0067 | 0.3555 | 0.0127 | 0.0113 |  | LSB | schematic |
| duty | at least 45, at most 55 | 50.78 to 50.91 | 49.86 to 49.96 | 50.29 to 50.4 | 51.18 to 51.28 |  | % | schematic |
| power | at most 20 | 16.68 |  |  |  |  | mW | schematic |
| model_inl | at most 4 | 4.779 | 6.042 | 7.283 | 4.915 |  | LSB | model, parameters from this corner's block decks |
| model_inl_stretch | printed | 4.779 | 6.042 | 7.283 | 4.915 |  | LSB | model |
| model_agreement | at most 0.2 | 0.0846 | 0.0767 | 0.0766 | 0.1091 |  | LSB | model against the extracted array |
| startup | at least 10, at most 40 | 20.24 | 19.08 to 19.11 | 14.28 to 14.29 | 22.93 |  | uA | schematic |
| startup_release | at most 0.2 | 2.082e-06 | 5.442e-05 | 2.591e-09 | 3.95e-07 |  | uA | schematic |
| logic_bench | at most 0 | 0 |  |  |  |  |  | RTL |
| logic_vectors | at least 1024 | 3112 |  |  |  |  |  | RTL |
| logic_reset | at most 0 | 0 |  |  |  |  |  | RTL |
| flow_violations | at most 0 | 0 |  |  |  |  |  | routed logic |
| slack_slow | at least 0 | 0.2068 |  |  |  |  | ns | routed logic |
| slack_fast | at least 0 | 0.0563 |  |  |  |  | ns | routed logic |
| start | at most 40 | 22.67 | 31.56 | 28 | 14.45 |  | ns | schematic |
| drift | at most 0.1 | 0.0021 | 0.0138 | 0.0036 | 0.0039 |  | LSB | schematic |
| dnl_hot_fast | at most 0.5 |  |  |  |  | 0.2854 | LSB | extracted array in the whole circuit from the ring |
| startup_forced | at least 10, at most 40 | 20.23 | 19.05 to 19.07 | 14.28 | 22.92 |  | uA | schematic |
| level_duty | at least 48, at most 52 | 50.09 to 51.12 | 49.09 to 50.49 | 48.96 to 50.36 | 50.88 to 51.59 |  | % | schematic |
| level_settle | at most 1 | 0.31 | 0.24 | 0.37 | 0.36 |  | ps | schematic |
| bias_compliance | at most 5 | 3.051 | 2.532 | 3.095 | 3.716 |  | % | schematic |
| divider_spacing | at most 5 | 0.68 | 2.03 | 2.2 | 0.21 |  | ps | schematic |
| divider_order | at least 270, at most 306 | 287.8 | 288.9 | 287.6 | 288 |  | ps | schematic |
| divider_swing | at least 250 | 638.2 | 701.5 | 511.2 | 392.3 |  | mV | schematic |
| steer_delay | at most 1500 | 635.4 | 1001 | 926.5 | 418.4 |  | ps | schematic |
| steer_crossing | at least 0.6 | 0.7855 | 0.8076 | 0.8073 | 0.7715 |  | of VDD | schematic |
| carry_mismatch | at most 0.0833 |  |  | 0.3621 |  |  | LSB | schematic, ten samples |
| model_inl_nominal | at most 2 | 0.867 |  |  |  |  | LSB | model, nominal parameters |
| rail_h3 | at most -26 | -29.84 | -31.85 | -29.21 | -26.61 |  | dB | schematic |
| phase_spacing | at most 6.75 | 20.39 | 25.93 | 31.25 | 17.25 |  | ps | schematic, three mismatched copies |

Three rows are not met yet and stand in signoff/pending with their causes: model_inl, carry_mismatch and phase_spacing. The stretch rows (jitter 0.5 ps, model INL 1.5 LSB) are printed and gate nothing. dnl_mismatch and carry_mismatch are judged on three and ten fixed-seed samples at tt and ss_cold, and phase_spacing and model_inl take the worst of three mismatched copies of the phase path at each corner.

## Linearity

The interpolator's transfer follows the sine law between two phases 45 degrees apart, so its steps are about 0.9 LSB at each octant end and its INL bows by about 0.65 LSB in mid-octant with ideal sine rails. The rails are shaped low-pass nodes with a third harmonic 26.6 to 31.9 dB under the fundamental, and the model takes them as measured.

![Output phase and INL over 512 codes](phase_inl.png)

Without mismatch the model's INL over all 512 codes is 0.87 LSB at tt and at most 1.14 LSB at ff_cold (nominal parameters of RUN). With mismatch the eight phases at the multiplexer outputs lie up to 17 to 31 ps off their 288 ps steps (the worst copy at each corner), and the INL of the worst copy reaches 7.28 LSB at ss_cold (model_inl, 4.78 LSB at its best corner, tt). This, and not the interpolator, is what sets the INL today; the square phase bus that is the next design step is meant to bring the phases within 6.75 ps.

![DNL over codes 61 to 72](dnl_61_72.png)

Codes 61 to 72 cross the octant boundary from 63 to 64 and the thermometer carry from 71 to 72. On the extracted array the largest DNL is the step into code 64 at every corner, -0.13 to -0.23 LSB (0.230 LSB at ss_cold), and -0.29 LSB at ff, 1.32 V, 125 C, where the idle interpolator pairs would conduct if their sources were not held. The model agrees with the transistors within 0.109 LSB (ff_cold).

![Octant sweep, codes 64 to 128 at tt](octant_sweep.png)

The full octant from code 64 to 128 at tt (`make octant-sweep`, extracted array, commit 7badd2e, before the idle source holds and the split multiplexer load, 1929 CPU seconds on one thread) reads a largest DNL of 0.158 LSB and an INL over the octant of 0.935 LSB, against 0.076 and 0.457 LSB from the model on the rails bench's parameters at tt (commit de46f9e). The table is doc/octant_sweep_tt.csv.

## Mismatch

The unit tail current spreads by 1.34% of the mean (extracted array, 30 fixed seeds at tt). The thermometer carry from 71 to 72 moves fifteen units, and its step spreads by 0.362 LSB sigma at ss_cold (ten fixed seeds, schematic), against the 0.083 LSB that would keep three sigma within 0.25 LSB. At that sigma the nominal step at ss_cold (-0.028 LSB, linearity bench) plus the random part exceeds 0.5 LSB in magnitude on about 17% of parts, if the spread is Gaussian. The three fixed-seed samples of the DNL over codes 61 to 72 at tt read 0.273, 0.243 and 0.429 LSB (dnl_mismatch, extracted array), within the 0.5 LSB row.

## Noise

The added jitter is estimated from .noise at each stage's own crossing, divided by that crossing's slope, and summed in quadrature (the jitter bench). It is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient.

| Stage, ps rms | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| divider | 0.129 | 0.251 | 0.086 | 0.085 |
| clock-pair bias VB | 0.037 | 0.163 | 0.037 | 0.054 |
| amplitude buffer | 0.350 | 0.450 | 0.492 | 0.270 |
| multiplexer | 0.256 | 0.373 | 0.399 | 0.189 |
| interpolator, code 0 | 0.255 | 0.444 | 0.442 | 0.180 |
| interpolator, code 32 | 0.270 | 0.489 | 0.465 | 0.189 |
| output converter | 0.244 | 0.470 | 0.525 | 0.182 |
| sum, with the larger interpolator term | 0.582 | 0.944 | 0.950 | 0.433 |

The table is the jitter bench of RUN (schematic with the grouped extraction). The clock-pair bias term is read where VB is made, ahead of the gate-bias resistors' pole, so it is high by about 1.8 times, and the gate-bias resistors' own noise on each clock gate is in no term yet.

The interpolator term is taken at code 0 and at code 32, and the larger is summed. Over the codes of an octant the model spreads the stages as the code's own slope and each rail's share of it allow (`model.jitter_ps`): the divider and clock-bias terms reach every code whole, the buffer and multiplexer terms by each rail's share of the output slope, and the interpolator and converter terms with the code's slope against code 0's.

| Code in the octant | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 64 |
|---|---|---|---|---|---|---|---|---|---|
| tt, ps rms | 0.575 | 0.550 | 0.524 | 0.508 | 0.500 | 0.510 | 0.523 | 0.547 | 0.575 |
| ss_hot, ps rms | 0.922 | 0.898 | 0.872 | 0.851 | 0.842 | 0.844 | 0.863 | 0.893 | 0.922 |

This spread is an estimate from the model on the nominal parameters of RUN and the jitter bench's terms of the same run. The model's interpolator term at code 32 (0.460 ps at ss_hot) lies within 6% of the bench's own (0.489 ps). Mid-octant codes carry less jitter than the octant ends, because each rail's own stages reach the output by only its share of the slope.

## Power

The whole circuit draws 16.68 mW at 1.2 V and tt, logic included (top bench, schematic; the controller's share an OpenSTA estimate at the typical Liberty). By block, from the block benches at tt:

| Block | Current | From |
|---|---|---|
| divider, 3.47 GHz to eight phases | 4.17 mA | divider bench |
| four amplitude buffers and two multiplexers | 4.10 mA | rail bench, bias stand-ins |
| interpolator, its unit bias and steering drivers | 1.79 mA | rail bench, bias stand-ins |
| output converter level_out | 0.92 mA | level bench |
| clock converter and three dummies (level_conv) | 1.69 mA | level bench, four times 0.42 mA |
| bias cell, select drivers and the rest | about 0.9 mA | by difference from the top bench |
| controller | 0.66 mW | OpenSTA estimate, typical Liberty |

The block rows are from the fresh-clone `.ci/run` of commit 5319d73 (schematic, tt), and the rail bench has since become part of the model bench. Since then the interpolator has gained the idle source holds and their replica of eight unit tails, and the top bench draws 16.68 mW against 16.22 mW in the CI run of commit 61a13f2. Its power is read from 40 to 88 ns, where the bench now holds code 96 for two updates in place of one, with the controller at its routed delay.

## Layout

The unit array is drawn: 64 units in a common-centroid 8 x 8 grid inside a ring of dummy units, 252.2 x 301.8 um, with equal-length rail trees on Metal5. It is clean in the kit's DRC and matches its schematic in LVS (signoff/pi_array.toml). The divider, buffers, multiplexers, converters and bias are schematics, and the controller is a routed block of 175 cells on 2885 um² (OpenROAD flow, commit 7b15037).

![Unit array layout](pi_array_layout.png)

![Outputs into 50 fF](output_waveform.png)

## Plots

doc/plots.py makes the plots from the run folders of one `signoff run` and doc/octant_sweep_tt.csv, and doc/rows.py prints the table above from the same run's spec/values.csv. Both scripts name their run in the plots' titles; the plots here are from RUN.
