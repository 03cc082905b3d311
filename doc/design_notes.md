# Design notes

Each design failure met while building ratiophase, with its cause and the fix. Every figure here is from a transistor-level schematic simulation at tt unless a corner is named (the drawn unit array's section excepted, whose figures are from its extracted layout), made either by the block's own bench under `signoff sim signoff/ratiophase.toml BENCH` or by a scratch deck around that block while it was designed. The figures of the full sign-off run are in README.md.

## Bias reference

- The first beta-multiplier sizing gave 35 to 60 uA. The PMOS mirror was too small and in deep strong inversion. The PMOS mirror became 24/2 and the NMOS 4/2, with 450 um of rsil.
- On the 100 us ramp the reference starts by itself through subthreshold conduction, even with the start-up device's supply grounded, so that ramp never exercised the start-up device. The start-up bench now also holds the reference's NMOS gate at VSS through each ramp and releases it once the supply has settled, in one copy with the start-up device and one without.
- With 450 um of rsil alone the reference gave 20.3 uA at tt, 15.9 at ss_hot, 16.1 at ss_cold and 28.1 at ff_cold (startup bench). The loss at the slow corners is not the resistor's temperature coefficient, because the same cell gives 20.5 uA at 125 C and 21.2 uA at -40 C on typical models. It is the rsil sheet corner (+14%, and the current goes about as R^-1.4, so -17% at tt with wcs resistors) and the 1.08 V supply (-5%). Since rppd moves with the same process corner (+10% at wcs), no mix of the two holds the current over process. The low-TC rppd share only gives back current when hot and takes it away when cold. A sweep at 20.25 uA at tt (scratch deck of the cell, 4/2 NMOS) gave:

  | rsil share | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|
  | 1.0 | 15.9 uA | 16.1 uA | 28.1 uA |
  | 0.75 | 17.6 uA | 14.9 uA | 24.9 uA |
  | 0.5 | 19.5 uA | 13.9 uA | 22.6 uA |
  | 0 | 23.4 uA | 11.8 uA | 18.2 uA |

  Weak inversion (100/0.5 NMOS) did not narrow the spread (16.9 uA at ss_hot, 15.1 uA at ss_cold). We took six tenths rsil (262.7 um, 0.5 um wide) in series with four tenths rppd (9.43 um, 1 um wide), and 8/4 NMOS, whose longer channel gives back about 2% at 1.08 V. The reference is now 20.2 uA at tt, 19.1 at ss_hot, 14.3 at ss_cold and 22.9 at ff_cold (startup bench, commit 23d277c). ss_cold lost 1.8 uA in the trade, which its jitter and swing must absorb.

## Level converter

- Duty was 64 to 69% at ss_cold with a 0.15 V input. The short (0.13 um) slicer got too little drive from 2 kohm loads, so its output was neither full-swing nor symmetric. The input pair grew to 16 um with 3.9 kohm loads, and the slicer and second stage went to L = 0.25 um.
- Duty was 47% when only the slicer's length changed, because the slicer and the second stage then switched at different thresholds. Both now share one length and one W ratio.
- Noise of the tail mirror was 0.40 of the 0.55 mV rms at the pair outputs. It is common mode, but each slicer is single-ended, so it reaches the edges. The tail gate is now filtered by 50 kohm of rppd and 1 pF of cap_cmim.
- A 100 fF filter capacitor put back as much kT/C noise as it removed. It became 1 pF, with a 2/2 mirror device.
- Duty rose with input amplitude at ss_hot (51.9% at 0.3 V), from the common-mode second harmonic on the single-ended slicer inputs. A weak cross-coupled pair on the second-stage outputs keeps the two sides complementary (49.8 to 50.5%).
- The first slicer bias came from its own output, as in the converter of the reference thesis (Design of a Wide Bandwidth Phase Modulator and Modeling of Polar Transmitters with Split-band Envelope Modulation, section 3.2.5), which pulls the duty cycle toward the inverter's switching point over VDD. It is biased from a replica inverter instead.
- The level bench gave a negative rise time, because counting 20% and 80% crossings from t = 0 paired different edges when the output started between the two levels. Edges are now counted from 36 ns.
- After a 180 degree code step the whole circuit settled with a time constant of about 5.7 ns and was 1.27 LSB off at the end of the first update period. Each slicer input was AC-coupled (96 fF into 50 kohm), and the one long carrier cycle of a phase step moved the average at that node, so the slicer threshold recovered with the coupling time constant. The level bench now flips the sign of its input at a rising zero crossing and reads the rising crossing of OUTP minus OUTN between 7 ns and 9.22 ns after the step against the same edge nine periods later. The old converter read 11.3 ps (0.15 V) and 9.4 ps (0.3 V) at tt.
- The converter is now two DC-coupled comparators, each an NMOS pair with a PMOS mirror load, fed straight from INP and INN with opposite sign. Each switches where INP crosses INN, so there is no coupling capacitor, replica or slow node in the signal path, and the step reads 0.01 to 0.06 ps. The resistive first stage went with it, because its output common mode fell to 0.45 V at ss_hot and left that pair in triode. The mirror needs 8/0.25 devices, so that Vsg stays near 0.6 V and the pairs keep their drain voltage at ss_cold.
- With the old chain sizes the new converter gave 51.1 to 52.0% duty. The mirror output rises slowly through the PMOS and falls fast, and the inverter threshold decides which edge wins. A 3/0.13 PMOS in the second stage and a 4.5/0.13 NMOS in the driver bring it to 49.3 to 50.5% over the corners.
- The jitter estimate is taken as the noise of one node at its DC balance point, integrated from 10 kHz to 1 GHz with the 300 ohm sources made noiseless, divided by the slope of that node where a transient crosses the same level. For the old converter at the slicer input this gave 0.90 ps (0.15 V) and 0.55 ps (0.3 V) at tt. For the comparator output it gives 1.80 ps and 1.33 ps, because the mirror stage has a high gain at low frequency and a slope at the crossing of only 1.2 to 1.6 V/ns. The comparator saturates over most of the input swing, so this linear estimate is in doubt, but it does not show that the new converter meets the 0.25 ps budget.
- With the DC-coupled converter the whole circuit's output phase drifted by about 0.25 ps every carrier cycle for tens of nanoseconds, which alone put the settling figure at 0.54 LSB. The tail gate filter (50 kohm, 1 pF, 50 ns) integrated the rectified feedthrough of the comparators' swinging tail drains, and the comparators' delay follows their tail current. The filter became 5.2 kohm and 0.22 pF, about 2 ns.

- With the extracted array the interpolator output at ss_cold is only 36 mV peak differential, with 0.10 mV/ps at its crossing and a common mode of 916 mV (top bench at ss_cold, a scratch copy with the inner nodes saved, schematic cells with the extracted array). The converter then took 1.17 ns, about half a period, and its rising output edge came 1.29 ns and its falling edge 1.10 ns after the input crossing, so the duty read 41.4 to 41.8%. Its delay followed the input amplitude by about 9 ps per percent. In the one update of code 96 the interpolator amplitude was still settling (59, 40 and 37 mV peak on successive cycles), and the held phase of code 96 was read about 100 ps off, which was the 27.5 LSB of the step row. The old comparators have too little gain and bandwidth for so small an input: they behave as linear amplifiers with a pole near the carrier, and the inverter threshold then picks the edge.
- Two fully differential preamplifier stages now sit ahead of the comparators. Each is an 8/0.13 um NMOS pair with a 100 uA tail and 4.2 kohm rsil loads, 0.5 um wide so that their own capacitance stays near 14 fF. Each stage gives a gain of about 2.3 at ss_cold and puts 130 to 170 ps of constant delay in, which does not depend on amplitude because the stages are linear. The comparators see about five times the input, so their tails went from 120 to 60 uA and their devices from 8 to 4 um. Every stage stays DC-coupled, so the phase step still leaves no slow offset behind. A converter draws 0.42 mA at tt instead of 0.34 mA, 0.40 mA more for the five instances (level bench, schematic).
- On the interpolator stand-in of the level bench (rsil loads, 0.9 pF a side and 137 fF across, units as sine current sinks, 36 mV peak at ss_cold) the old converter read 40.5% duty and 1.11 ns, and the new one 49.1% and 0.81 ns. Ten percent more amplitude moved the old delay by 106 ps and the new one by 16 ps (scratch copies of the bench at ss_cold, schematic). With 0.15 V and 0.3 V inputs the new converter is slower than the old one (0.61 and 0.57 ns at tt against 0.45 and 0.36 ns), because the preamplifier delay is constant.
- With the extracted array in the decks and the preamplifiers, the top bench reads (schematic cells, extracted array, commit 66423e7 with the array entry of 6a68aca):

  | Row | tt | ss_cold | ss_hot | ff_cold |
  |---|---|---|---|---|
  | 96 to 352 step error | 0.10 LSB | 0.22 LSB | 1.93 LSB | 0.04 LSB |
  | duty | 50.6 to 50.7% | 49.9 to 50.1% | 49.4 to 49.5% | 51.1% |
  | start | 41.5 ns | 38.9 ns | 42.3 ns | 36.7 ns |
  | drift | 0.018 LSB | 0.008 LSB | 0.015 LSB | 0.012 LSB |
  | settling | read before the start | read before the start | read before the start | 0.065 LSB |
  | power, logic included | 15.48 mW | 9.23 mW | 11.50 mW | 20.41 mW |

  The power row is judged at tt only. At ff_cold (1.32 V) the whole circuit draws 20.41 mW.

  At tt the power rose from 14.84 mW (schematic array and old converter) to 15.48 mW, of which the preamplifiers are about 0.48 mW. The start at tt missed 40 ns by one edge, which lay 0.49 ps from the settled phase against the 0.45 ps (0.1 LSB) allowed. In a scratch copy of the top bench at tt with the inner nodes saved, the converter delay is within 0.3 ps of its settled 651.4 ps from 37 ns on and does not move after 39 ns, while the interpolator's own crossing still moves by 0.5 ps after 39.5 ns, so that edge is set before the converter.

  At ss_hot the update of code 96 holds only three output edges, and the last two still move by 39 ps, so the step row there reads a phase that is still settling. A scratch copy of the top bench at ss_hot with the inner nodes saved splits that movement into 27 ps of the interpolator's own crossing and 12 ps of converter delay, which follows the interpolator amplitude (54.1 and 51.7 mV peak on those two cycles, 50.9 mV settled) by about 2.8 ps per percent. At ss_cold the same edges move by 5 ps. The linearity bench reads 0.13 LSB at tt, 0.39 LSB at ss_hot, 0.24 LSB at ss_cold (both at code 62) and 0.10 LSB at ff_cold, against 0.17, 0.62 and 0.50 LSB at tt, ss_hot and ss_cold with the old converter on the extracted array.

- The output converter is now its own cell, level_out, which only xlco uses. The clock converter and its three dummies stay level_conv, because the dummies must load the ring's phases exactly as the clock converter does, and every microampere added to that cell is paid five times. level_out keeps the topology of level_conv and spends its current on the first pair, whose thermal noise sets the output jitter (see Jitter):

  | Device | level_conv | level_out | Reason |
  |---|---|---|---|
  | first pair MQ1P, MQ1N | 8/0.13 um | 56/0.13 um, 7 fingers | 3.4 mS at ss_hot near weak inversion |
  | first tail MT1 | 100 uA | 560 uA | gm for the input noise |
  | first loads R1P, R1N | 4.2 kohm | 1.3 kohm | same drop (0.42 V at ss_hot) at 5.6 times the current |
  | neutralisers MN1P, MN1N | none | 28/0.13 um, source and drain on the same-side output | cancel the Miller-multiplied drain overlap, 32 fF at each input instead of 66 fF |
  | second pair MQ2P, MQ2N | 8/0.13 um | 24/0.13 um, 3 fingers | its noise is divided by the first gain |
  | second tail MT2 and loads | 100 uA, 4.2 kohm | 140 uA, 2.9 kohm | same drop |
  | inverter PMOS MA2P, MB2P | 3/0.13 um | 4/0.13 um | duty, see below |
  | tail filter RF | 5.2 kohm | 2.1 kohm | 41 tail units on NG, so the filter stays near that of level_conv |

  level_out draws 0.917 mA at tt against 0.423 mA for level_conv (level bench, schematic, commit b99be19), so the top gains 0.49 mA.
- The first cut of level_out kept 40 uA comparators and a 3 um MA2P. It read 52.3 and 52.5% duty at tt and 52.7 and 52.9% at ff_cold at 0.15 V and 0.3 V (level bench, schematic, commit 7d1ecfb), because the comparators now see about fifteen times the input and their mirrors slew. A 4 um MA2P alone took off 0.4%. With 60 uA comparators and the 4 um MA2P the level bench reads (schematic, commit b99be19):

  | Corner | duty, stand-in, 0.15 V, 0.3 V | delay on the stand-in | largest step settling | current |
  |---|---|---|---|---|
  | tt | 50.09, 50.81, 50.96% | 626 ps | 0.31 ps | 0.917 mA |
  | ss_hot | 49.09, 49.76, 49.97% | 770 ps | 0.19 ps | 0.800 mA |
  | ss_cold | 48.97, 49.81, 49.96% | 699 ps | 0.37 ps | 0.855 mA |
  | ff_cold | 50.88, 51.39, 51.55% | 575 ps | 0.36 ps | 1.010 mA |

  The level_conv instances of the same runs are unchanged (50.13 to 51.59% duty, at most 0.24 ps of step settling).

## Divider

- The first latch (0.1 mA units, 2.5 kohm loads, 3 um pairs) left stages 1 and 2 balanced with a few mV of output, and the ring ran on its own at a 1559 ps period. The cross-coupled loop gain was below 1 at a 0.25 V swing. The units became 0.15 mA with 2.67 kohm loads (0.4 V) and 4 um pairs.
- With 3.75 um clock devices the divider drew 3.95 mA, because the hard-driven clock pairs of stage 2 and the ring rectify their clock. They were cut to 3 um (3.04 mA).
- At ff_cold rsil is about 0.68 of nominal, so stage 1 gave only 0.10 V differential peak and could not clock stage 2. Wider cross pairs or 3.2 kohm loads fixed ff_cold but made stage 1 run on its own at ss_hot. The fix was 6 um clock devices on a 2 um diode, for deeper clock modulation, with 45 fF coupling capacitors. The divider then draws 3.54 mA at tt against its 3.2 mA share of the power budget.
- Coupling capacitors of 15 fF were worse at every corner, because the clock that reaches the gate is the main margin.
- The ring bench read 4.2 ps of spacing error when measured from 10 ns, because the coupling capacitors were still settling. It measures from 20 ns.

## Buffers, multiplexers and interpolator

- The first filter reached a third harmonic of -28.9 dB but left only 28 mV of rail (0.07 mV/ps), because the buffer filter and the rail were both over-filtered and the multiplexer gain was low. The buffer load became 1 kohm with a 4 kohm rppd into the multiplexer gates, the rail 400 ohm with no fixed capacitor (now split, see Settling with the routed controller), and the multiplexer pairs 16/0.25 um.
- At ff_cold rsil falls about 30% and the third harmonic loses about 3 dB, so the rail was designed to about -31 dB at tt. The second pole uses rppd, which drifts little with temperature.
- The rail load depended on the code, because a conducting unit pair presents about 20 fF of gate capacitance and an idle one about 3 fF. Rail A's crossing moved 204 to 218 ps between 0 and 64 units, which gave -13 to -20 LSB of mid-octant INL. Every unit now carries a 1 x 1.7 um capacitor transistor on each rail, tied to the other steering line, and the rail crossing moves less than 1 ps at tt (3 ps at ss_hot).
- The idle rail leaked into the output through the pairs' gate-drain overlap and gave a 2.48 LSB step at 63 to 64. A 170 fF capacitor from each rail to the output of the same polarity neutralises it (swept: 86 fF gave 1.70, 170 fF 1.28, 340 fF 1.45 LSB). The step is 0.85 LSB after the fixes below, against about 0.90 for ideal sine rails. These capacitors are cap_cmim and do not track the overlap capacitance over corners. They were later replaced by overlap dummies in the unit (see Octant boundary).
- The select switches dropped 69 mV at 20 um and were widened to 40 um.
- The unit current was 29 uA instead of 25, because the tail drains sit 0.1 V above the diode. The interpolator's diode became 20 um wide, which took its current from 1.87 to 1.58 mA.
- The capacitor transistors loaded D and DB and stretched the steering overlap to 1.19 ns. Stronger pull-downs (1/0.25 um) bring it to 463 ps.

## Drawn unit array

layout/pi_array.py draws pi_array with the kit's PCells into build/layout/pi_array.gds (`make layout`). The 64 units sit on a 23.07 x 29.80 um pitch in an 8 x 8 grid, inside a ring of dummy units, and the cell is 252.2 x 301.8 um (76,097 um²) with the trunks at its sides. In each unit the 22 um tail stands upright at the left, and the other sixteen devices stand in two rows of eight beside it. The A row below holds, from the left, MCA1, MAD1, MA2, MA1, MAD2, MCA2, MSA and the hold MHA, and the B row above holds their B counterparts with the NMOS in the mirror order (MSB, MCB2, MBD2, MB1, MB2, MBD1, MCB1) and MHB again at the right end. Each hold stands in its own n-well with an n+ tap on VHOLD beside it, lifted 0.3 um so that the well clears the substrate tie, and VHOLD runs on a Metal1 bus in each device row and on a Metal3 track beside VBN to a trunk at the right, beyond the outputs. That track couples VHOLD to VBN by about 0.23 pF over the array, against the tails' 22 pF of gate on VBN. Every gate in a row reaches a stack of Metal1 buses above that row through its own poly, and every drain and source through a Metal2 riser. A substrate tie runs along the bottom of each unit row, and one more above the top row. The script draws the unit from a table of its devices and compares the table with build/xschem/pi_unit.spice first, so a device added to the schematic stops the build until it is placed.

Each pair shares its source strip in the middle of its row, and each overlap dummy stands beside the pair drain of its own output (MAD1 beside the OUTP drain of MA2, MAD2 beside the OUTN drain of MA1), one device away from the pair device whose drain edge it matches. All of them are drawn in the same orientation. In this order no OUTP strip faces an OUTN strip, and each output rises between a dummy and the pair drain of its own net. The dummies add to the rails more than their gate overlap, because every output riser that passes under a rail bus couples about 0.03 fF into it, and a dummy's strips couple only about 0.02 fF to their thin gate against 0.08 fF for a pair drain beside its 1.4 um gate. The AP, AN and BP buses are therefore carried on over one pair drain of the other output (the REACH table), which brings each rail's wiring to OUTP and to OUTN within 1 fF of each other over the array:

| Rail | Without dummies, to OUTP | to OUTN | Metal3 trees, to OUTP | to OUTN | Metal5 trees, to OUTP | to OUTN |
|---|---|---|---|---|---|---|
| AP | 5.6 fF | 15.0 fF | 18.0 fF | 17.3 fF | 12.8 fF | 12.4 fF |
| AN | 11.2 fF | 10.6 fF | 18.0 fF | 18.6 fF | 15.7 fF | 16.0 fF |
| BP | 14.1 fF | 11.1 fF | 18.5 fF | 18.3 fF | 14.3 fF | 14.2 fF |
| BN | 17.8 fF | 17.4 fF | 19.7 fF | 19.8 fF | 12.4 fF | 12.7 fF |

The unit without dummies is commit 9201351, the Metal3 trees are the rail routing up to commit 5685c38, and the Metal5 trees are the present one, all from Magic's capacitance-only extraction of the whole array. Without dummies, AP took 9.4 fF more to OUTN than to OUTP, in the same sense as MA1's own overlap. With the Metal5 trees every rail is balanced within 0.4 fF (3%).

Each rail is an H tree of three levels along every row, on Metal5 with Metal4 joins, and a second H tree on Metal4 up the middle of the array joins the rows, with Metal5 jogs between its levels, so every unit is the same length from the rail's label at the array centre. The A rails run over the A row and the B rails over the B row. Over each row the six tracks of a pair lie from the bottom as one rail's levels 3, 2 and 1, then its partner's levels 1, 2 and 3, so only the two level-1 tracks are side by side (1.5 um apart), and the rail tracks are drawn at the minimum Metal5 width of 0.2 um. AP lies below AN in every row, while BP and BN swap places in every other row. The top B track faces the bottom A track of the row above across the row boundary, and with the B rails in one order AP took 11 to 12 fF more to BN than to BP, so the idle rail A coupled into rail B in one sense when its multiplexer changed input at an octant boundary. With the swap, (AP to BP) - (AP to BN) - (AN to BP) + (AN to BN) is -2.7 fF (-8.7 fF with the Metal3 trees). The A and B columns up the middle keep 1.6 um apart for the same reason. The level-3 tracks, where the unit risers come up through a via stack, lie where Metal3 is free. The band between the two device rows now holds only the outputs and the steering lines on Metal3. OUTP and OUTN lie 2 um apart, with the first steering line 1.5 um beyond, and they swap tracks in every other row, so each rail meets both outputs alike. D and DB of each group in a row run side by side to Metal4 trunks on the left, with VBN, and OUTP and OUTN run to trunks on the right, 2 um apart. Every terminal of a dummy unit is tied to VSS, so signoff's LVS drops the dummies as shorted devices and matches the 1088 others.

Groups by place (column 0 at the left, row 0 at the bottom):

| Row | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 7 | D9 | D8 | D7 | D6 | D6 | D5 | D4 | D3 |
| 6 | D6 | D5 | D4 | D3 | D3 | D9 | D8 | D7 |
| 5 | D9 | D8 | D2 | D7 | D6 | D2 | D5 | D4 |
| 4 | D5 | D4 | D3 | D0 | D1 | D9 | D8 | D7 |
| 3 | D7 | D8 | D9 | D1 | D10 | D3 | D4 | D5 |
| 2 | D4 | D5 | D2 | D6 | D7 | D2 | D8 | D9 |
| 1 | D7 | D8 | D9 | D3 | D3 | D4 | D5 | D6 |
| 0 | D3 | D4 | D5 | D6 | D6 | D7 | D8 | D9 |

Wiring capacitance of the extracted array, from signoff's capacitance-only extraction (`signoff extract signoff/pi_array.toml pi_array`), summed over each port's entries in build/extracted/pi_array.spice. The Metal3 trees are commit 5685c38 and the Metal5 trees this drawing:

| Net | Metal3 trees, total | to VSS | to its partner | Metal5 trees, total | to VSS | to its partner |
|---|---|---|---|---|---|---|
| AP | 578 fF | 218 fF | 121 fF | 402 fF | 161 fF | 43 fF |
| AN | 613 fF | 240 fF | 121 fF | 458 fF | 187 fF | 43 fF |
| BP | 586 fF | 246 fF | 122 fF | 415 fF | 171 fF | 43 fF |
| BN | 592 fF | 221 fF | 122 fF | 433 fF | 168 fF | 43 fF |
| OUTP | 576 fF | 274 fF | 137 fF | 400 fF | 188 fF | 57 fF |
| OUTN | 585 fF | 256 fF | 137 fF | 412 fF | 172 fF | 57 fF |
| VBN | 560 fF | 391 fF | | 504 fF | 373 fF | |
| D3, DB3 (a group of eight) | 383, 402 fF | | 171 fF | 360, 379 fF | | 162 fF |

Each rail also couples 109 to 143 fF to the steering lines and VBN (111 to 155 fF before), 15 to 71 fF to the nets inside the units, and 12 to 18 fF to the two rails of the other pair (8 to 11 fF before). The rail trees themselves are 1.94 mm of Metal5 and 0.35 mm of Metal4 per rail, so at a few hundredths of a femtofarad per micrometre most of what remains on a rail lies inside the units: the D or DB bus of the capacitor transistors beside each rail bus, their strips' risers under it, and the gate poly. This split is an estimate, as the extraction gives only the sum for each pair of nets. The whole extraction holds 6553 fF of wiring, against 7615 fF with the Metal3 trees. D and DB of a group of eight carry 0.36 to 0.47 pF (0.38 to 0.49 pF before), and of a single unit 0.08 to 0.10 pF.

With the Metal3 trees the rails carried about 20% more wiring than with the unit without dummies (0.47 to 0.52 pF), because the unit is 19% wider and every track with it.

The Metal5 trees are the third attempt on the rows that the drawn wiring leaves open, after the 40 fF estimates and the Metal3 trees. They cut each rail's wiring by 25 to 30% and each output's by 30%, but settling at ss_hot, jitter and dnl stay open. The figures below are from the schematic with the drawn wiring (build/sim/pi_array.spice from `make netlist`), one corner a run. The Metal5 column is commit 77dd7b1 (the drawing is unchanged since). The Metal3 column is the table under Whole circuit with the drawn wiring (commit 5c758de, the same figures as the CI run of commit 5685c38 at ss_hot), except the swing and slope rows, which come from scratch copies of the rail deck with the extraction of commit 5685c38 in place of the new one, and the octant walk, from the CI run of commit 5400b3c in README.md.

| Bench | Corner | Figure | Metal3 trees | Metal5 trees | Limit |
|---|---|---|---|---|---|
| rail | ff_cold | third harmonic | -28.1 dB | -27.9 dB | at most -26 dB |
| rail | ff_cold | swing of rails A and B, slope | 120.5, 120.7 mV, 0.296 mV/ps | 129.5, 129.7 mV, 0.318 mV/ps | |
| rail | tt | third harmonic | -31.0 dB | -30.9 dB | at most -26 dB |
| rail | tt | swing of rails A and B, slope | 116.6, 116.9 mV, 0.295 mV/ps | 126.6, 126.9 mV, 0.318 mV/ps | |
| jitter | ss_hot | rms | 1.461 ps | 1.224 ps | at most 1.0 ps |
| jitter | ss_hot | converter, interpolator, multiplexer, buffer, divider terms | 1.196, 0.480, 0.461, 0.445, 0.253 ps | 0.934, 0.409, 0.438, 0.449, 0.253 ps | |
| jitter | ss_cold | rms, converter term | 1.430 ps | 1.254 ps, 1.006 ps | at most 1.0 ps |
| top | ss_hot | settling after the 180 degree step | 1.58 LSB | 0.654 LSB | at most 0.5 LSB |
| top | ss_hot | start, step error, drift | 38.7 ns, 0.672 LSB, 0.015 LSB | 38.6 ns, 0.273 LSB, 0.017 LSB | 40 ns, 4 LSB, 0.1 LSB |
| top | tt | settling, start, step error | 0.594 LSB, 27.5 ns, 0.157 LSB | 0.313 LSB, 29.7 ns, 0.049 LSB | |
| top | ss_cold | settling, start, step error | 0.035 LSB, 23.6 ns, 0.011 LSB | 0.009 LSB, 28.2 ns, 0.005 LSB | |
| top | ff_cold | settling, start, step error | 0.071 LSB, 17.0 ns, 0.017 LSB | 0.055 LSB, 16.9 ns, 0.023 LSB | |
| octants | tt | octant walk error | 1.51 LSB | 0.89 LSB | at most 4 LSB |
| linearity | ss_hot | dnl, codes 61 to 72 | 0.963 LSB | 0.686 LSB | at most 0.5 LSB |
| linearity | tt | dnl, codes 61 to 72 | 0.334 LSB | 0.265 LSB | at most 0.5 LSB |

The lighter rails swing 7 to 9% more at the same current, and the third harmonic rises by only 0.1 to 0.2 dB, so rail_h3 keeps 1.9 dB of margin at ff_cold. Settling at ss_hot is now a little better than with the 40 fF estimates (0.717 LSB, commit 6491fc0), and tt meets its limit. The start is 2.2 ns later at tt and 4.6 ns later at ss_cold, still within its limit, and why is not found yet. At ff_cold the top bench draws 20.55 mW (20.41 mW before), a corner at which the power row is not judged. The jitter's converter term falls with the outputs' load, but the converter alone is still 0.93 ps at ss_hot. At ss_hot the DNL is the carry from 71 to 72 (+0.69 LSB, +0.96 before), and every other step of codes 62 to 71 lies within 0.2 LSB (code 64 reads +0.03 LSB). At tt every step lies within 0.27 LSB. The rest of each rail's wiring now lies mostly inside the units (see above), so a further cut needs a change of the unit's buses rather than of the trees.

The schematic decks carried estimates of 40 fF on each rail and output and 10 fF on each steering line. These went from spice/interpolator.spice when the extracted array first entered the decks (see the last items of this section for where that stands). The rail bench shows what the rail wiring costs: each rail swings 99 to 101 mV at tt on the extracted array against 123 mV on the schematic, with a slope of 0.26 mV/ps against 0.32, while the third harmonic stays at -33.4 dB. On the interp bench at tt the step from code 63 to 64 reads 1.18 LSB on the extracted array against 0.86 LSB on the schematic without wire estimates, the INL at codes 16, 32 and 48 reads -1.60, -1.13 and -0.06 LSB against -1.62, -1.49 and -0.32 LSB, and the output crossing comes 150 ps later. The jitter bench at tt reads 0.93 ps on the extracted array, against the 1.0 ps limit. The steer bench still loads each steering driver with 10 fF of wire. These figures are from the unit without dummies.

With the overlap dummies drawn (commit 0836e63), the rail bench at tt on the extracted array reads a swing of 92.9 mV on rail A and 96.3 mV on rail B, a slope of 0.246 mV/ps and a third harmonic of -33.5 dB, against 99 to 101 mV, 0.26 mV/ps and -33.4 dB without them. The interp bench at tt reads 0.84 LSB for the step from code 63 to 64, against 1.18 LSB without them, and -1.71, -1.25 and -0.04 LSB of INL at codes 16, 32 and 48. Note that spice/interpolator.spice in that tree still held the 170 fF neutralising capacitors, which the octant-boundary repair later removed, which were sized to cancel the pairs' overlap that the dummies now cancel as well, so this step is not yet that of the dummies alone. A scratch copy of the interp deck at tt without those four capacitors, and with the lumped output diffusion described below taken out, reads a step of 1.44 LSB and an INL of -0.71, +0.10 and +0.69 LSB at codes 16, 32 and 48, so on the drawn array the capacitors still take the step from 1.44 to 0.86 LSB.

One `signoff run -j 1 signoff/pi_array.toml` of the drawing with the overlap dummies (commit 0836e63) ended in SIGNOFF PASS after 3 minutes 58 seconds, while other simulations shared the machine:

| Check | Result | Run time |
|---|---|---|
| DRC, kit's KLayout deck on one thread | no violation | 50 s |
| LVS | 960 devices and 30 ports match | 9 s |
| pex | 7615 fF of wiring | 8 s |
| unit_sigma, tt, 30 fixed-seed samples, extracted array | 1.01% of the mean (at most 4%) | 224 s on one core |
| fault crossed_steering_pair | caught by LVS | 14 s |

The drawing with the Metal5 trees (commit 77dd7b1) also ended in SIGNOFF PASS in its own `signoff run -j 1 signoff/pi_array.toml`: no DRC violation (48 s), 960 devices and 30 ports matched, 6553 fF of wiring, a unit_sigma of 1.01% at tt (206 s) and the crossed steering pair caught by LVS. The unit without dummies read no violation, 704 devices, 6771 fF of wiring and 0.93% in its own run. `make layout` takes about 4 s, and `signoff extract signoff/pi_array.toml pi_array` about 8 s. The short unit tail planted for signoff/ratiophase.toml now changes the layout's device table along with the schematic, because the decks simulate the extracted array. On the faulted copy the sigma bench at tt reads a unit_sigma of 19.95% on the extracted array.

- The first placement mirrored group 10's centre cell through the centre, so group 10 had two units and group 0 none. The script counts each group's units and stopped. Group 0 is now set after the mirroring.
- The first DRC run found 430 minimum-area errors: the tail's gate pad on Metal1 (0.084 um² against 0.09), Metal2 via pads in the dummy units where no riser met them, the Metal4 pads of the stacked vias at the tree roots, and risers shorter than about 0.4 um. The gate pad is longer, the dummies leave out those vias, the stacked vias get 0.4 um Metal4 pads, and a short riser is lengthened.
- The next run found 40 Metal2 notches, 0.02 um high, where a riser's two pads were 0.31 um apart and 0.03 um wider than the riser. A riser shorter than 0.6 um is now drawn as wide as its pads.
- The first routing ordered each level's rail tracks AP, BP, AN, BN at a 0.5 um pitch. The extraction gave 0.41 to 0.44 pF between rails of different pairs, so the two rails being blended were coupled directly. With the pairs side by side and a VSS shield between them this fell under 6 fF, but each rail still took 1.3 pF, 0.5 pF of it to its partner, which counts twice for a differential swing, and the rail bench swing at tt fell to 67 mV. The rail and output tracks are now 1 um apart, which brought each rail to 0.62 to 0.70 pF and the swing to 92 mV.
- A rail riser beside an output strip riser coupled 47 fF from AP to OUTN and 38 fF from BN to OUTP, in the same sense as the pairs' own gate-drain overlap that the 170 fF neutralising capacitors were tuned against. Each rail now rises between two capacitor-transistor strips or between the two sources of its pair, and those couplings are 15 and 18 fF. Moving each output riser beside a strip of its own net took the OUTP to OUTN coupling from 255 to 147 fF.
- Putting the lowest rail level and the outputs at the bottom of the track band, beside their buses, shortened the unit risers by 4 to 7 um but moved each rail's and output's capacitance by only -3 to +9%, so that order was not kept. Spacing the tracks 1.5 um apart took AP only from 626 to 543 fF, most of what is left being to VSS, so the length of the tracks mattered more than their spacing.
- The first unit had its tail on its side under one row of ten devices, 29.01 um wide, so each rail's tree was 348 um long in every row. With the tail upright beside two rows of five the unit is 17.01 um wide, and each rail fell from 0.62 to 0.70 pF to 0.46 to 0.54 pF, its swing on the rail bench at tt rising from 92 to 99 mV.
- In that first two-row drawing the B rails' tracks ran over the A row and the A rails' over the B row, where each coupled to the other side's gates and buses, 40 fF from AP to BP and from AN to BN. Each pair now runs over its own row, and those couplings are at most 8 fF. A shield between two levels of the same rail pair only added capacitance to VSS and was taken out.
- The two-row unit reads 1.18 LSB for the step from code 63 to 64 on the interp bench at tt, against 0.94 LSB for the one-row unit (commit f783dca) and 0.86 LSB on the schematic without wire estimates. The first two-row drawing read 1.12 LSB. It had the long tail bus beside the AN bus, which coupled 1.2 fF from AN into every unit's tail node against under 0.3 fF from AP, and no shield beside VBN, so BN coupled 36 fF into VBN. With an empty level between the rail buses and the others and a shield beside VBN the step read 1.21 LSB, and with each pair's source bus and source strips kept away from both outputs it read 1.18 LSB, so neither is the cause, and the cause is not found yet. On the jitter bench at tt the one-row unit reads 0.97 ps against 0.93 ps for the two-row unit, so each drawing is the better one on one of these two rows.
- On the sigma bench at tt the first drawn array read a unit_sigma of 0.91%, against 1.21% on the schematic with the same 30 seeds, and later drawings with the same devices read 1.20%, 1.26%, 0.97% and 0.93%. The kit draws each device's mismatch in netlist order, and each extraction holds the devices in its own order, with the dummy units' devices among them (396 before the overlap dummies, 540 now), so every run draws different samples. Thirty samples give sigma only to about 13%.
- Magic puts the whole diffusion of a net whose devices have source and drain joined (the capacitor transistors on D and DB, and the dummies) on one device and gives the others as = 0. The kit's wrapper computes the junction areas itself when as is zero, so those devices count their diffusion twice in simulation, which adds a little capacitance to the D and DB lines. This touches 234 of the 256 capacitor transistors and 254 of the 256 overlap dummies. The other 448 devices carry Magic's own areas. On the outputs it is no longer small: the one dummy on each output that carries the lumped source area gets as = 172 um² and ps = 1.93 mm, which ngspice models as 173 fF (tt, output at 0.9 V, gate at 0.6 V) against 2 fF for a dummy with its own area, so every deck simulates about 170 fF more on each output than is drawn. In a scratch copy of the interp deck at tt with those two devices given as = 0, the output crossing at code 0 comes 17 ps earlier, the step from code 63 to 64 reads 0.86 LSB instead of 0.84, and the INL at codes 16, 32 and 48 reads -1.77, -1.34 and -0.10 LSB.
- The first drawing with the overlap dummies put each one right beside its matched pair device (MAD1 left of MA1, MAD2 right of MA2, and likewise in the B row). An OUTP strip then faced an OUTN strip four times in every unit, which took the OUTP to OUTN coupling from 128 to 235 to 290 fF, and the rails' wiring to OUTP and to OUTN differed by up to 8.8 fF (AN) and 10.0 fF (BN). Putting each dummy beside the pair drain of its own output brought that coupling back to 137 fF.
- Moving the output risers of that drawing and swapping the OUTP and OUTN tracks shorted OUTP to OUTN in LVS. The last gap of both rows is one column, and the A row's output there rose to the upper output track through the level where the B row's other output came down to the lower one. Where the two rows share a column, the A row's net must have the lower track.
- A B row in the same order as the A row put the AP and BP risers, and the AN and BN risers, in the same columns, so their Metal5 trees at the array centre overlapped and LVS found AP shorted to BP and AN to BN. The B row is now drawn in the mirror order.
- Carrying every rail bus over every output riser of its row made the number of crossings equal, but in Magic's extraction of one unit AP then took 0.054 fF more to OUTN than to OUTP (3.5 fF over the array), because the pair drains couple more to their own gates than the dummies do. Only the three buses in the REACH table are carried on, over one drain each.
- Moving the Metal3 rail tracks to Metal5 alone, at the same places and the same 1 um pitch, left each rail's total within 2% (578 to 613 fF became 573 to 618 fF). Each rail lost 17 to 47 fF to VSS but gained 32 to 38 fF on its partner, because nothing on Metal3 and Metal4 below ended the field between neighbours any more. What helped was keeping each rail's levels together, so that only the two level-1 tracks of a pair lie side by side (spreading the levels 2 um apart alone took the partner coupling from 154 to 102 fF, the present order to 42 fF), and taking the rail tracks out of the band between the rows, which shortened the unit from 36.80 to 29.30 um and every column and trunk with it.
- An early Metal5 drawing stepped the rail columns as before (0.6 um, left for A and right for B), and LVS found AP shorted to BP, because the Metal4 columns now ran over the Metal4 pads of the BP and AP leaf stacks at 100.55 and 111.5 um. COLUMN_STEPS gives each rail its own steps.
- Output tracks on Metal5 shorted AN to OUTP and BP to OUTN in LVS. Their via stacks need Metal4 pads, and in the units beside the array centre the output risers fall within 0.2 um of the AN and BP columns, whose level-3 segments must stay at the row roots. The outputs stay on Metal3.
- Spacing OUTP and OUTN 3 um apart, with the first steering line 2.5 um beyond, took their coupling from 57 to 48 fF but raised each output's share to VSS by 13 to 15 fF and lengthened the unit by 2 um, so each output's total rose by 4 to 5 fF and each rail's by 1 to 2 fF. The 2 um and 1.5 um spacings were kept.
- With the outputs in the same order in every row, AN took 8 fF more to OUTP than to OUTN. Swapping them in every other row brought AP and AN within 0.1 fF, but did nothing for the B rails, whose imbalance lies inside the units. With BN's level-3 track over the B row's OUTP bus, BN took 1.5 fF more to OUTP than to OUTN, and over the OUTN bus it takes 0.3 fF less. A REACH entry for BN changes nothing, because its bus already spans MB1.
- Raising the B rails' tracks by 0.4 um, away from the steering lines, took only 3 fF from BP and put it 1.2 fF off balance, so it was not kept.
- The first Metal5 drawing (commit c4589d5) ran the A and B columns up the middle 0.56 um apart, and had the B rails in the same order in every row. (AP to BP) - (AP to BN) - (AN to BP) + (AN to BN) went from -8.7 to -38.3 fF, so the idle rail A coupled into rail B when multiplexer A changed input. The linearity bench at ss_hot read a DNL of 0.852 LSB, with the step into code 64 at -0.75 LSB, where a scratch copy of the same deck with the extraction of commit 5685c38 read -0.11 LSB there (and 0.963 LSB at the carry, as in CI). Moving the columns apart alone brought the sum to -14 fF, and only the swap of BP and BN in every other row to -2.7 fF. That drawing read, at ss_hot, 1.232 ps of jitter (converter term 0.942 ps), 0.696 LSB of settling and a step error of 0.294 LSB, at ss_cold 1.264 ps of jitter, at tt 0.328 LSB of settling and 29.7 ns of start, and a rail third harmonic of -27.9 dB at ff_cold.

- The first fresh-clone CI run with the extracted array in every whole-circuit deck (commit a57aa17, stopped once the top and linearity benches had finished) read the 96 to 352 step 19.1 LSB off at ss_hot and 27.5 LSB off at ss_cold, with duty at 45.7% and 41.4%, while tt (0.11 LSB, 49.3%) and ff_cold (0.03 LSB, 50.5%) held. Linearity read 0.17 LSB at tt, 0.62 at ss_hot and 0.50 at ss_cold. Each extracted output carries 0.58 pF of wiring where the schematic assumed 40 fF, and about 0.17 pF more from the lumped source area that the extraction puts on one dummy per output and the kit's wrapper adds again for every other device of that net, so the interpolator output (350 ohm loads) and the converter behind it are too slow at the slow corners. The level converter was the part that failed (see Level converter). With its preamplifiers the top bench held its step and duty rows at every corner on the extracted array.
- The linearity figures above that name the extracted array were not taken on it. The linearity command builds its deck from benches/dnl.sp and inlined the array's schematic from its include, while its bench listed only pi_unit, so its deck simulated the schematic array (without wire estimates, in the runs after the estimates went). The command now leaves out an included file whose subcircuit signoff's netlist already holds (tests/test_linearity.py), so a bench that lists a drawn cell gets its extraction.
- A deck on the extracted array costs about 1.85 times the CPU time of the schematic (see CPU), which would take CI to about 220 CPU minutes against 180. So the whole-circuit and block decks now simulate the schematic array with its parallel devices merged and with the drawn wiring from the extraction: build/sim/pi_array.spice holds the 430 port-to-port capacitances of signoff's capacitance-only extraction (a port's capacitance to a net inside a unit counted to ground, 214 fF between inner nets left out), made by `make netlist` with `signoff extract`. The estimates of the rails, outputs and steering lines are gone from spice/interpolator.spice, and the extraction's doubled junction areas (the tool: row extracted_junctions) do not enter. pi_array is not listed with its layout in signoff/ratiophase.toml, so the rows that the specification judges on the extracted array (dnl, dnl_mismatch, unit_sigma) run on this back-annotated schematic, which stays on the pending list.
- With the Metal5 drawing, the planted short_unit_tail fault (a 2.4/0.13 um tail) no longer built: the shorter tail made the unit 1.07 um narrower, which moved risers under the rail columns at the array centre, and the extraction's LVS found all four rails shorted (local `signoff run` of commit 53482ac). A fault whose build fails is no catch. The device rows now start at a fixed column beside the tail, as wide as the 1.2 um tail's diffusion (TAIL_COLUMN), so the real drawing is unchanged and a shorter tail leaves the rest in place. On the faulted copy the extraction then passed and the sigma bench at tt read a unit_sigma of 18.7%.
- The back-annotated netlist now keeps every femtofarad of the extraction. `python3 -m ratiophase.netlist` finds each drawn unit's tail drain and switch sources through the tail's gate on VBN and the switches' gates on D and DB, and gives them the net names of a schematic unit of the same steering group (tests/test_netlist.py). So the 2,752 capacitances between ports and the 192 inner nets land where they are drawn, none is counted to ground, and 7,615 fF of wiring are kept as in the extraction. Units of one group share all their ports, so which drawn unit takes which schematic unit's names does not matter without mismatch. Side by side on the linearity bench (layout of commit 5685c38, the extracted array through a scratch configuration that lists pi_array with its layout and the linearity bench with that cell), every DNL step of the back-annotated schematic lay within 0.035 LSB of the extracted array's at tt and within 0.063 LSB at ss_hot, and the largest read 0.317 against 0.299 LSB at tt and 1.375 against 1.404 LSB at ss_hot. The extracted array took 17.7 CPU minutes a corner against 11.0 beside it. The lumped netlist before, with each port's capacitance to an inner net counted to ground, read 0.334 and 0.963 LSB in the CI run, so it was wrong by 0.4 LSB at ss_hot (design review case 29).

### The project's extraction in the decks

signoff/ratiophase.toml lists pi_array with its layout, its schematic and `extracted = "build/sim/pi_array.spice"`, so signoff matches that netlist against the schematic with netgen and checks its capacitance against Magic's before any deck runs, and every deck that instantiates pi_array gets it. `make netlist` writes it with `python3 -m ratiophase.netlist`: every device of the schematic, merged only where all four nets agree (624 devices for 1088), every capacitance of Magic's capacitance-only extraction on its net, and the drawing's junction areas with pre_layout = 0. Magic gives a net's whole source and drain area to one device and as = 0 to the rest, which the kit's wrapper then fills in again, so each net's drawn area and perimeter are summed and shared over its terminals in proportion to their width. The kit's wrapper then computes no area of its own. tests/test_netlist.py holds each port net's wiring capacitance, junction area and perimeter, and the inner nets' sum, within 2% of Magic's extraction both ways, because signoff only checks that at least half of the capacitance is there.

The decks that draw no mismatch and judge no extracted row (top, octants, jitter and the model's rail deck) set `grouped_array` to 1, and spice/interpolator.spice then instantiates pi_array_groups, written from the same extraction with each steering group as one unit. ngspice looks up the subcircuits of both branches of an `.if` before it takes one, so the interpolator always reads the grouped file, and the benches that run command decks list pi_array among their cells.

The linearity bench at tt and ss_hot on this netlist and on signoff's own extraction (scratch configuration without the `extracted` key, commit ac63377, local `signoff sim` runs):

| Corner | Project's extraction | signoff's extraction | Largest difference of a step | Run folder time |
|---|---|---|---|---|
| tt | 0.1146 LSB (code 63) | 0.1206 LSB (code 63) | 0.0086 LSB | 800 s against 1249 s |
| ss_hot | 0.2497 LSB (code 72) | 0.2507 LSB (code 72) | 0.0041 LSB | 802 s against 1193 s |

The four runs shared the machine, so the times only show the ratio, about 1.5. The sigma bench at tt read a unit_sigma of 1.31% on this netlist (30 samples), and netgen wrote "Circuits match uniquely".

## Octant boundary

The boundary testbench (benches/boundary.sp) runs the stage-3 ring, the bias cell, the four amplitude buffers, both multiplexers, the interpolator and all five level converters as in `phase_path`, with the code bits driven from sources through the kit buffers and steering drivers instead of the controller. It holds codes 62 to 66 for one update period each, on the same schedule as the dnl deck (code 63 from 35.5 ns), and reads each code at its last output rise against the grid started by I. For every code it prints the converter delay (OUTP − OUTN crossing less the PIP − PIN crossing), the slope and peak of PIP − PIN and its common mode at the crossing, and for every step the whole step, the interpolator's own step and the movement of the buffer outputs. Before the repairs it read the step from 63 to 64 as −0.75 LSB at tt and −4.33 LSB at ss_hot, against −0.82 and −4.57 in the full sign-off run. It takes 13 CPU minutes a corner on the first-landing cells and 20 to 32 with the repairs below, which is more than the few minutes we wanted (see Testbenches).

### What moved the converter

The table gives the boundary bench at tt on the first-landing cells (schematic, commit 533022f).

| Code | Converter delay | PIP − PIN slope at its crossing | PIP − PIN peak | Common mode at the crossing |
|---|---|---|---|---|
| 63 | 390.6 ps | 0.611 mV/ps | 219 mV | 922.8 mV |
| 64 | 385.2 ps | 0.646 mV/ps | 231 mV | 921.8 mV |

When multiplexer A changes input, the interpolator output grows by about 5.5% and its slope at the crossing with it, while its common mode moves by 1 mV. The idle rail reached the output differentially, because the 170 fF neutralisers were about twice the pairs' overlap and fed both rails forward in phase, so the active rail's share grew with them and the idle rail's share flipped with its input. The converter's comparators start each edge from a rail and integrate the input, so their delay falls as the input slope rises. On a 0.15 V sine in the level converter's scratch deck (tt, schematic) the delay moved by −3.9 ps for 3% more amplitude, and by −3.9 ps (−10.3 ps at ss_hot) when a 20 mV common-mode ripple at twice the carrier was turned from 0 to 180 degrees at the crossing. The 1 mV of common mode accounts for about 0.1 ps, and the 5.7% of slope for about −7 ps, against the −5.4 ps seen. So the path was the idle rail's differential feedthrough, and the converter turned the changed input slope into delay. The buffer outputs B0 and B90 moved by −22.0 and +22.1 ps (ss_hot −18.8 and +19.1 ps), but rail A carries one unit or none here, so that moved the step by less than 0.1 LSB.

### Repairs

- Overlap dummies in pi_unit replace the neutralising capacitors. Every unit carries four NMOS of 1.1/0.13 um with source and drain tied to one output and the gate on a rail (MAD1: AP onto OUTP, MAD2: AN onto OUTN, MBD1: BP onto OUTP, MBD2: BN onto OUTN). Their two overlap edges match the drain edge of the 2.2 um pair device that joins the same rail to the other output, so each output sees both polarities of each rail equally, at every corner. The unit's ports are unchanged.
- Each multiplexer input carries a 2/0.95 um NMOS capacitor from each input gate to its own select (MC0P to MC7N). It is inverted only while its select is low, which stands in for the gate capacitance that a deselected pair loses. A scratch deck of one buffer into both multiplexers moved B0 by −22.9, −20.3, −22.7 and −25.7 ps (tt, ss_hot, ss_cold, ff_cold) when multiplexer A moved from input 0 to input 2, and by 0.31, 0.01, −0.06 and 0.31 ps with the capacitors.

Neither repair draws current. The rail bench still holds the third harmonic at −32.7 dB at tt and −30.1 dB at ff_cold with the select capacitors (schematic), with a rail slope of 0.224 mV/ps at tt. The table gives the boundary bench with both (schematic, commit 4735ad2), in LSB of 4.50 ps.

| Step | 62 to 63 | 63 to 64 | 64 to 65 | 65 to 66 | dnl_max_lsb |
|---|---|---|---|---|---|
| tt, whole step | 0.78 | 0.81 | 0.99 | 1.01 | 0.22 |
| tt, interpolator only | 0.89 | 0.94 | 0.85 | 0.87 | |
| tt, converter delay change | −0.49 ps | −0.57 ps | 0.64 ps | 0.62 ps | |
| ss_hot, whole step | 0.88 | 1.07 | 1.20 | 1.20 | 0.20 |
| ss_hot, interpolator only | 0.88 | 1.02 | 0.89 | 0.93 | |
| ss_hot, converter delay change | −0.02 ps | 0.22 ps | 1.37 ps | 1.21 ps | |
| ss_cold, whole step | 0.57 | 0.56 | 1.14 | 1.16 | 0.44 |
| ss_cold, interpolator only | 0.89 | 0.89 | 0.86 | 0.87 | |
| ss_cold, converter delay change | −1.44 ps | −1.48 ps | 1.27 ps | 1.30 ps | |
| ff_cold, whole step | 0.86 | 0.88 | 0.92 | 0.93 | 0.14 |
| ff_cold, interpolator only | 0.98 | 1.00 | 0.88 | 0.89 | |
| ff_cold, converter delay change | −0.54 ps | −0.55 ps | 0.16 ps | 0.17 ps | |

B0 and B90 now move by 0.7 ps at tt and 0.6 ps at ss_hot. The interpolator's own steps lie within 0.15 LSB of 1 and carry the idle rail no more. What is left is the converter: its delay still follows the input slope from code to code (at ss_cold the slope rises from 0.261 to 0.265 mV/ps over codes 62 to 64, 0.8% a code, and the delay falls by 1.4 to 1.5 ps a code) and at ss_hot it grows by 1.2 to 1.4 ps a code from code 64 on, and that alone is 0.1 to 0.45 LSB against the 0.05 LSB that the budget leaves for this term. Note that the correct neutralisation also removed the capacitors' in-phase feedforward, so PIP − PIN is now 165 mV peak at tt (219 mV before) and the converter delay 421 ps (686 ps at ss_hot).

### Converter attempts that failed

The first four were scratch decks of one converter on a 0.15 V differential sine through 300 ohm into 50 fF at tt, and the others ran on the level bench's interpolator stand-in at ss_cold (all schematic).

- An rsil-loaded preamplifier ahead of the comparators gave 474 to 818 ps instead of 443 ps. A kilo-ohm of rsil carries 20 to 30 fF of its own, and at the preamplifier's higher output common mode the comparator pairs sat in triode under their mirror diode.
- A clamp resistor of 4 to 8 kohm (rppd) between each mirror diode and the comparator output gave 515 to 690 ps. It held the output swing around the diode voltage, about 0.2 V under the following inverter's threshold.
- A resistive-feedback inverter on each comparator output gave 519 ps, because a 1/0.5 um inverter cannot absorb 120 uA.
- A pair with a PMOS diode and cross-coupled load into inverters gave 379 to 420 ps with −2.8 to −3.6 ps for 3% more slope. Two rsil stages ahead of it halved the slope term (−1.9 ps) and the common-mode term (0.9 ps), at 490 ps and 0.50 mA.

- Preamplifier loads of 1.4 kohm (100 um of rsil) gave a gain of only 0.8 a stage at ss_cold, because a 36 uA side in moderate inversion has too little gm for them (interpolator stand-in, scratch deck).
- A NAND set-reset latch set by the rising (mirror) edges of the two comparators takes both output edges from the same kind of edge, so its duty no longer followed the input amplitude. Its own output edges are one gate apart, which gave 54.5% duty, and merging a one-gate and a two-gate path into each predriver brought that to 47.5% at ss_cold and 48.7% at tt. The delay stayed near 1.0 to 1.1 ns at ss_cold and still moved by about 6 ps for one percent more amplitude, because the comparators were unchanged (stand-in, scratch deck).
- A first stage with PMOS diode and cross-coupled loads sat at 0.3 V common mode at ss_cold with 2 um loads and 0.45 V with 8 um loads, below the following inverter's threshold, with a gain of about 3.6.
- Preamplifier tails of 120 uA with 350 um loads cut the amplitude term on the stand-in from 1.70, 1.18 and 1.16 ps per percent to 1.18, 1.06 and 0.86 (ss_cold, ss_hot, tt), for 0.15 mA more in the five converters, but the level bench's settling at ss_hot with the 0.3 V input rose from 0.24 to 0.82 ps, because the second stage's tail sits at 0.25 V there. At tt the start is set before the converter (see Level converter), so it was not kept.
- Longer preamplifier loads (450 and 600 um) cut the amplitude term from 1.6 to 1.1 and 0.9 ps per percent but added 60 and 170 ps of delay. Wider inverters after the comparators and more comparator current changed the delay by less than 50 ps, because the mirror still takes about 300 ps from the comparator crossing to the output.
A converter several times faster needs a linear gain of ten or more before the first nonlinear stage within about 0.1 ns, which the rsil loads and about 0.3 mA per instance did not give. The preamplifiers of today give about five at ss_cold in about 0.27 ns, which is enough for the drawn array's small output but leaves the converter slower than before on large inputs.

## Whole circuit

- With the overlap dummies and the select-matched multiplexer inputs (commit 4735ad2), the linearity bench at tt reads 0.36 LSB of DNL over codes 61 to 72 (schematic), at code 63, and the DNL of codes 62 to 64 is −0.18, −0.36 and −0.26 LSB. It was 1.82 LSB before. The rest follows the converter's delay (see Octant boundary).
- At ss_hot the same bench reads 0.60 LSB, at code 62 (+0.60, the binary carry from 61 to 62) and code 63 (−0.31). Codes 64 to 72 lie within 0.28 LSB.
- The full sign-off run (README.md) reads 1.82 LSB of DNL at tt and 5.57 LSB at ss_hot, almost all of it at the step from code 63 to 64, where the phase moves back instead of forward. There multiplexer A changes input while it carries no unit, but its rail still reaches the output through the idle unit pairs' overlap capacitance and the 170 fF neutralising capacitors, which were tuned at tt on static codes and do not track over corners. The overlap dummies and select-matched multiplexer inputs under Octant boundary were the repair.

## Whole circuit with the drawn wiring

The decks now carry the drawn array's wiring between its ports (see Drawn unit array and CPU). A local `signoff run` of commit 5c758de (schematic with the drawn wiring, 21 minutes of wall time and 148 CPU minutes on 8 cores) read:

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dnl | 0.334 LSB | 0.963 LSB | 0.622 LSB | 0.212 LSB |
| settling | 0.594 LSB | 1.579 LSB | 0.035 LSB | 0.071 LSB |
| start | 27.5 ns | 38.7 ns | 23.6 ns | 17.0 ns |
| jitter | 0.794 ps | 1.461 ps | 1.430 ps | 0.568 ps |
| step error | 0.157 LSB | 0.672 LSB | 0.011 LSB | 0.017 LSB |
| rail third harmonic | -31.0 dB | -31.6 dB | -30.9 dB | -28.1 dB |

- The worst DNL at ss_hot is the thermometer carry from 71 to 72 (+0.96 LSB), which read +0.26 LSB with the 40 fF estimates. At tt and ss_cold the steps alternate: +0.10 to +0.43 LSB where the single-unit group turns on and -0.14 to -0.37 LSB where it turns off. Both are explained and repaired below.
- The DNL deck reads each code on the last output edge of its hold. Printing every edge of every hold showed the phase still moving inside the hold, by more the more units move. On the linearity bench at tt (schematic with all of the drawn wiring, layout of commit 5685c38) the first edge after the switch read about 0.75 LSB early for one unit, 1.7 LSB for two or three and 4.6 LSB for the carry's fifteen, and the carry's four edges read 10.49, 14.68, 15.61 and 15.06 LSB, still ringing. At ss_hot its edges read 111.36, 111.18, 116.57 and 117.64 LSB, still rising.
- The steering driver was the main cause. It was sized when its bench loaded each line with 10 fF, but a drawn group of eight puts 0.38 to 0.49 pF on D and on DB, up to 205 fF of it between the two. With that load on the steer bench, D and DB crossed 6.5 ns after the input edge at tt and not within 10 ns at ss_hot, so the units moved for most of the hold. The driver keeps its make-before-break logic, with 12 um outputs (pull-downs at 0.25 um, so each line still falls only after its partner has risen) and a 4/2 um input inverter. On the steer bench with the heaviest group's wiring it now crosses 0.41 to 0.98 ns after its input (ff_cold to ss_hot), at 77 to 81% of the supply, and the overlap is 231 to 593 ps. Outputs of 24 um were slower (1.39 against 1.32 ns to the crossing at tt), because the input stage then drives twice the gates, and crossed lower. The steer bench now loads the driver with the drawn wiring, and the own rows steer_delay and steer_crossing hold it.
- D0's Metal4 trunk ran beside VBN's for the full height of the array, which coupled 30.2 fF from D0 into the unit bias against 0.3 fF from DB0, while every other group's pair is balanced within 0.8 fF. Each step of the single unit then kicked all 64 tail currents the same way, which the converter read as an amplitude step, and the unit bias settles in several nanoseconds. VBN's trunk now runs between D0 and DB0, which move in opposite directions (30.1 and 30.4 fF).
- The linearity bench at tt and ss_hot over the three steps (schematic with all of the drawn wiring, each column a local `signoff sim` run):

  | | tt | ss_hot |
  |---|---|---|
  | all wiring, layout of commit 5685c38 | 0.317 LSB (code 63) | 1.375 LSB (code 72) |
  | VBN between D0 and DB0 (commit f9e25c0) | 0.438 LSB (code 72) | 1.425 LSB (code 72) |
  | steering driver with 12 um outputs (commit 464517e) | 0.212 LSB (code 64) | 0.320 LSB (code 72) |

  With the VBN change alone the alternating steps at tt fell from -0.19 to +0.13 LSB to -0.10 to +0.07 LSB, while the carry, still slow, rose. With both, the edges of each hold at tt lie within 0.1 LSB of each other except at the carry (15.16, 14.83 and 14.72 LSB on its last three edges). This is the third recorded attempt at the dnl row.
- With the full inner-net wiring and the steering driver, but before the lighter drawing below, the top bench at ss_hot read its first hold of 352 still 0.55 LSB off at 28 ns and 0.14 LSB off at 41 ns, so start was not judged (it must fall before 40 ns), while its settling read 1.00 LSB against 1.58. Two scratch copies of that deck split it. With the old steering driver the first hold was still 0.38 LSB off at 28 ns, and with the port-only wiring and the new driver 0.13 LSB off at 37 ns. So the slow start came with the inner-net wiring, a closer model of the drawing, and the faster settling with the new driver, which also drives the multiplexers' selects. The probe of the bias nodes that was meant to name the slow node saved none of them.
- The lighter drawing (see Drawn unit array), the steering driver, the output converter level_out (see Level converter and Jitter) and the full inner-net wiring together, in local `signoff sim` runs of commit 5e25d07 at the worst corners (schematic cells with that array netlist):

  | Row | Bench, corner | Figure | Limit |
  |---|---|---|---|
  | settling | top, ss_hot | 0.338 LSB | 0.5 LSB |
  | start | top, ss_hot | 31.6 ns | 40 ns |
  | function, step error | top, ss_hot | 0.199 LSB | 4 LSB |
  | drift | top, ss_hot | 0.019 LSB | 0.1 LSB |
  | jitter | jitter, ss_hot | 0.905 ps | 1.0 ps |
  | jitter | jitter, ss_cold | 0.873 ps | 1.0 ps |
  | dnl | linearity, ss_hot | 0.263 LSB | 0.5 LSB |

  The rows of every corner are in the README, from the CI run.
- The settling at ss_hot and tt is the rails' own response to the 180 degree step (see Bias settling), slower with 0.50 to 0.57 pF of wiring on each rail.
- At ss_hot the jitter's converter term is 1.20 ps of 1.46 ps. The outputs' 0.53 to 0.55 pF lower the interpolator output's slope at the converter.
- The same run with 16/0.13 um multiplexer inputs (commit 38b736e) read the rail third harmonic at -25.83 dB at ff_cold (see Mismatch at the carry and the eight phases), and its phase bench gave no figure, because the rail B crossing fell in the 30 ps that each one-period window missed.

## Bias settling

The top bench starts the whole circuit from its operating point with the divider held in a defined state, so every bias node takes a kick when the clock and the rails start. The output phase is read against the input clock, so any delay that drifts in any stage shows as phase drift. The bench holds code 352 from the first update, steps through 96 and back, and reads the start-up time on the edges of code 352 against the run's last edge (tests in tests/test_phase.py).

- The first landing drifted for over 100 ns at tt. A scratch copy of the top deck that saved the bias nodes showed the interpolator's unit-bias node kicked by 7 mV when the rails started and recovering with a time constant near 37 ns, the divider's clock-pair bias VB 7 mV low and still rising at 60 ns, and the bias cell's own gate node PB flat within 0.1 mV. Holding one node at a time with a source took the phase tail from 37 to 60 ns from 0.62 LSB to 0.39 LSB (unit bias held) and 0.29 LSB (VB held).
- The unit-bias node is 64 tail gates (about 22 pF) on one 20 uA diode. Its 20 uA is now copied eight times by a local PMOS mirror into a diode of eight units, so the interface to the bias cell and the interp bench stays at 20 uA. The copy needed 4/4 um input devices and 8/2 um PMOS to hold the unit current within 1% at tt. It is 5% low at ss_hot and 1% high at ff_cold. The node then settles within 16 ns at ss_hot.
- VB did not follow a plain RC. A scratch deck of the divider alone, with an ammeter in the diode, showed that at the start about 9% of the diode's current flows into the 40 gate-bias branches while the coupling capacitors recharge to the running common mode of their clock nodes, and that this current decays with about 14 ns, because the latch current that VB sets moves that common mode again. The divider's delay moves by about 2.7 ps per mV of VB, so VB must settle to about 0.15 mV. VB's distance from its final value (divider alone, final taken from the sixteen-unit run):

  | Diode units, current | tt at 30 ns | tt at 40 ns | ss_hot at 30 ns | ss_hot at 40 ns |
  |---|---|---|---|---|
  | 1, 20 uA | 4.6 mV | 3.3 mV | | |
  | 4, 80 uA | 0.56 mV | 0.24 mV | 1.5 mV | 0.76 mV |
  | 8, 160 uA | 0.14 mV | 0.04 mV | 0.47 mV | 0.18 mV |
  | 16, 320 uA | 0.03 mV | 0 | 0.14 mV | 0.04 mV |

  The divider now takes sixteen units at 320 uA from one bias-cell output of sixteen devices. The divider and ring benches feed it 320 uA. A local copy, as in the interpolator, cannot serve here, because the IBIAS net of the divider's first two stages is the ring's diode node itself.
- The divider bench reads from 20 ns, when the old single-unit VB was still about 5 mV low, so it read the divider below its settled current. With sixteen units it reads 4.18 mA and 657 mV of swing at tt, against 3.54 mA and 590 mV for the same bench with the old diode (scratch copy at commit 1c218c8). The difference is the divider's settled current, not a cost of the larger diode, and it is part of the rise of the top bench's power at tt from 13.96 to 14.84 mW. The diode units themselves add 0.3 mA and the interpolator's local mirror 0.18 mA.
- The first start-up reading left out the whole update entered by the step from 96 to 352, so no start between 22 and 40 ns could be read. It now leaves out only the step's first two carrier cycles.
- With both fixes the top bench reads (schematic, commit 23d277c at tt, db20d1e at the other corners, whose circuit is the same):

  | Corner | start | drift | settling | step error |
  |---|---|---|---|---|
  | tt | 36.4 ns | 0.016 LSB | 0.069 LSB | 0.074 LSB |
  | ss_hot | 40.7 ns | 0.019 LSB | not judged (0.44 LSB, read at 36.1 ns) | 0.19 LSB |
  | ss_cold | 37.3 ns | 0.014 LSB | 0.020 LSB | 0.045 LSB |
  | ff_cold | 35.2 ns | 0.013 LSB | 0.038 LSB | 0.003 LSB |

  At ss_hot the drift is gone and the rest is the step's own tail. The edges after the step read +3.9, +0.44, +0.102 and +0.054 LSB, so the fourth edge misses the 0.1 LSB tolerance by 0.002 LSB, and the settling phase is read before start, so the settling row prints no figure there. A scratch copy of the deck that saved the rails (commit 23d277c) shows rail A's own crossing still 0.16 LSB off 4.5 ns after multiplexer A changes input, while the multiplexer and interpolator bias nodes stay within 0.1 mV through the step, so the tail is not a bias node. In the first window of code 352 the converter's delay jumps by several LSB just before the step (interpolator output +1.3 LSB, output +8.6 LSB at 20.6 ns, ss_hot), so start cannot fall inside that window at ss_hot.
- The top bench was not lengthened at first, and with 352, 96, 352, 352, 352 in 62 ns the start-up reading ended on the step's own tail (design review case 22). It now holds 352 for four updates, reads start-up on that hold alone and steps to 96 and back after it (89 ns). On the schematic of commit 6491fc0 it reads:

  | Corner | start | drift | settling | step error | CPU |
  |---|---|---|---|---|---|
  | ss_hot | 38.5 ns | 0.002 LSB | 0.717 LSB | 0.29 LSB | 381 s |
  | ss_cold | 30.5 ns | 0.003 LSB | 0.087 LSB | 0.11 LSB | 341 s |

  At ss_hot the start-up tail is slow (1.09, 0.78, 0.56, 0.41 LSB at 21 to 28 ns, about 7 ns a time constant), and the settling figure is the 180 degree step's own response: the edges after the switch read 48.8, 5.68 and 0.72 LSB, and the third one ends the update. A scratch copy of that deck that saved the rails shows rail A 104.7, 13.7, 1.8 and 0.2 ps off on its crossings after the switch and rail B the same, about 7.7 times less each carrier cycle (a time constant of 1.13 ns), while the buffer outputs move by at most 2.8 ps, the unit-bias node by 0.2 mV and the interpolator output's common mode by 7 mV. So the rail pole sets the settling at ss_hot. The settling row needs that time constant about 5 to 10% shorter at ss_hot, where the rsil loads of the multiplexer are 30% above their value at 27 C.

## Jitter

- The estimate at tt was 0.91 ps and at ss_hot 1.66 ps (jitter bench before the converter change). The amplitude buffer is seven times its 0.1 ps budget: its 249 uV is the kT/C of each 4.7 kohm output rppd on about 130 fF of bus, and the two-pole filter leaves only about 0.13 V peak on that bus (0.35 mV/ps). The multiplexer is two to three and a half times its 0.2 ps budget, because the shaped rail swings only about 0.1 V peak at tt and 64 mV at ss_hot. Both need more swing at the same poles, traded against the third-harmonic row.
- Each stage's jitter per milliampere was measured at ss_hot with the jitter bench (scratch copies of the deck at commit d9d68ad, with the mixed bias resistor), raising one stage's current at a time. The currents are the tt values that the change adds. Raising one stage also moves the terms after it, because its amplitude reaches them.

  | Stage raised | Added at tt | Own term | Sum of all terms | Own term per mA | Sum per mA |
  |---|---|---|---|---|---|
  | none | | buffer 0.719, multiplexer 0.495, interpolator 0.507 ps | 1.286 ps | | |
  | buffers, TRIM0 set (0.4 to 0.45 mA each) | 0.2 mA | 0.663 ps | 1.182 ps | -0.28 ps | -0.52 ps |
  | multiplexers, tail 1.25 to 1.5 mA each | 0.5 mA | 0.474 ps | 1.226 ps | -0.04 ps | -0.12 ps |
  | interpolator, unit tails +20% | 0.32 mA | 0.498 ps | 1.304 ps | -0.03 ps | +0.06 ps |

  The buffer is the only stage whose current buys jitter. The multiplexer's rail is current-limited into its filter pole, and its pairs sit in strong inversion, so its gain grows only as the square root of its current. More unit current lowers the interpolator output's common mode and slows the converter, whose term rose by 0.03 ps.
- The buffer's 287 uV at ss_hot is the kT/C of its second pole (about 130 fF of bus behind 3.9 kohm of rppd, 205 uV a side). Three times the capacitance (260 fF of cap_cmim on each bus line inside the buffer) behind a third of the resistor keeps that pole. Alone it cost 16% of the bus slope at tt (rail bench scratch copy), because the bus then loads the first pole, so the first-pole capacitor went from 0.12 pF to 75 fF and the tail from 0.3 to 0.5 mA (0.6 mA at the default TRIM). The rail bench then read a third harmonic of -31.1 dB at tt, -30.5 dB at ss_hot and -28.8 dB at ff_cold (scratch copies with the bias stand-ins). The jitter bench (commit b58c277) gave:

  | Stage | ss_hot | tt |
  |---|---|---|
  | divider | 0.144 ps | 0.083 ps |
  | buffer | 0.477 ps | 0.360 ps |
  | multiplexer | 0.466 ps | 0.267 ps |
  | interpolator (worse of code 0 and mid-octant) | 0.643 ps | 0.201 ps |
  | converter | 0.999 ps | 0.286 ps |
  | in quadrature | 1.370 ps | 0.574 ps |

  At ss_hot the buffer fell from 0.719 to 0.477 ps, but the mid-octant slope at the interpolator output fell from 0.33 to 0.26 mV/ps, which raised the interpolator term from 0.507 to 0.643 ps and the converter term, which takes the lower of the two slopes, from 0.783 to 0.999 ps. The sum at ss_hot was worse than the 1.286 ps before. The larger tail also pulls the bus common mode at ss_hot from 0.86 to 0.79 V, which squeezes the multiplexer's tail, and the top bench at ss_hot then read 0.58 LSB at the end of the update after the 180 degree step, against 0.39 LSB without the change. With the old 0.4 mA tail the new bus lost a quarter of its slope at ss_hot (0.33 against 0.43 mV/ps, jitter bench scratch copy). The change was therefore taken back (commit db20d1e). Note that the jitter bench reads these slopes on the first crossing after 5 ns of a 7.6 ns transient that starts from the operating point, and the mid-octant slope moved by a factor of two between neighbouring buffer variants (0.14 to 0.26 mV/ps), so that slope may not be settled in its window.
- The design as it stands (mixed bias resistor, faster bias nodes, first-landing buffer, jitter bench, schematic, commit db20d1e) reads:

  | Stage | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | divider | 0.083 ps | 0.143 ps | 0.075 ps | 0.055 ps |
  | buffer | 0.578 ps | 0.719 ps | 0.873 ps | 0.465 ps |
  | multiplexer | 0.318 ps | 0.495 ps | 0.500 ps | 0.234 ps |
  | interpolator | 0.238 ps | 0.507 ps | 0.429 ps | 0.161 ps |
  | converter | 0.339 ps | 0.784 ps | 0.724 ps | 0.236 ps |
  | in quadrature | 0.783 ps | 1.286 ps | 1.314 ps | 0.596 ps |

  The worst corner moved from ss_hot (1.61 ps at the first landing) to ss_cold (1.11 ps at the first landing, now 1.31 ps), because the mixed resistor gives ss_cold 14.3 uA instead of 16.1 uA, and the buffer term is the largest there. The worst corner still improved from 1.61 to 1.31 ps. A smaller rppd share would trade some of ss_hot's gain back to ss_cold.
- 1.0 ps at ss_hot and ss_cold is out of reach with the twice-filtered bus. The converter term alone is 0.78 to 1.0 ps there, and the buffer, multiplexer and interpolator terms sit at 0.5 to 0.72 ps each, while their currents buy little (tables above). The bus is filtered twice, by the buffer's load pole and by the rppd pole on the bus, and the rail adds a third pole, so every stage from the buffer on works on a slope of only 0.26 to 0.43 mV/ps. Changing the bus would need the shaping moved behind the multiplexer: an unfiltered bus at the full 0.4 V CML swing has a slope of several mV/ps, so the buffer term would fall by about ten times, and the multiplexer would switch fully. The rail would then have to carry two poles to keep the third harmonic of a square wave under -26 dB (two real poles at about half the carrier frequency give about -27 dB, and take the fundamental down five times), a series rppd and cap_cmim section at the interpolator inputs whose kT/C sits on about 1 pF instead of 0.13 to 0.39 pF. The multiplexer current would then set the rail slope directly, as I/(2 pi f C). That is a change to the multiplexer and interpolator inputs, and the rail model, rather than a sizing step, and it was not tried.

- The boundary repairs cost jitter. At ss_hot (jitter bench, schematic, after commit 4735ad2) the estimate is 1.95 ps against 1.61 ps before: buffer 0.99, multiplexer 0.81, interpolator 0.80 and converter 1.23 ps, divider 0.16 ps. The select-matched capacitors add a constant load of about three capacitors to every bus line, which lowers the bus and rail slopes (0.253 and 0.153 mV/ps), and the interpolator output lost the in-phase feedforward of the old neutralisers, so its slope at the crossing is 0.236 mV/ps at code 0. The bench's window also moved from 5 to 9.6 ns (see Testbenches), so part of the change may come from the later reading. A converter that needs less input slope, and more buffer current for the added bus load, are the next steps.
- Case 7 of the design review does not hold for this interpolator. At the mid-octant crossing the rails are only about ±54 mV (tt) and ±27 mV (ss_hot) apart, so the 1.4 um long unit pairs are far from switched, the noise equals that at code 0, and code 0 is the worse case because its slope is lower. Both are still run.

- The faster bus of the eight-phase repair (1.35 kohm output rppd and an 8/0.26 input pair in the buffer, commit c65cad4, see Mismatch at the carry and the eight phases) took the estimate under the specification's 1.0 ps at both slow corners without any current (jitter bench, schematic):

  | Stage | ss_cold, commit aa86fd9 | ss_cold | ss_hot | tt | ff_cold |
  |---|---|---|---|---|---|
  | divider | 0.086 ps | 0.096 ps | 0.266 ps | 0.139 ps | 0.091 ps |
  | buffer | 1.068 ps | 0.497 ps | 0.456 ps | 0.354 ps | 0.274 ps |
  | multiplexer | 0.697 ps | 0.395 ps | 0.400 ps | 0.265 ps | 0.190 ps |
  | interpolator | 0.611 ps | 0.327 ps | 0.341 ps | 0.194 ps | 0.135 ps |
  | converter | 0.994 ps | 0.531 ps | 0.505 ps | 0.268 ps | 0.196 ps |
  | in quadrature | 1.731 ps | 0.895 ps | 0.900 ps | 0.570 ps | 0.420 ps |

  All but the first column are commit c65cad4. The worst corner is now ss_hot, at 0.90 ps against the specification's 1.0 ps. The clock-pair bias noise of design review case 28 is still not in the sum, and its estimate of 0.24 ps would give about 0.93 ps there.

  At ss_cold the bus slope went from 0.167 to 0.350 mV/ps, the rail from 0.121 to 0.213 mV/ps and the interpolator output from 0.211 to 0.368 mV/ps at code 0, while every stage's noise stayed within 3%. So the later stages gained as much as the buffer, because each of them is linear enough to pass the larger amplitude on. The latch slope fell from 5.34 to 4.67 mV/ps under the larger buffer gate. The bus is still filtered twice, but its second pole now sits near the first, so the finding above that 1.0 ps was out of reach with the twice-filtered bus no longer holds. The divider term at ss_hot is 0.27 ps against 0.14 to 0.16 ps in the tables above. A scratch copy of the ss_hot deck with the buffer of commit aa86fd9 read 0.236 ps for the divider (latch slope 4.84 mV/ps, 658 uV) and 1.584 ps in all, so the larger buffer gate adds about 0.03 ps there (latch slope 4.16 mV/ps), and the rest of the rise came before it. The jitter_stretch row (0.5 ps) is still missed.
- With the extracted array and the preamplifiers the estimate at ss_cold is 2.89 ps (jitter bench, schematic cells with the extracted array, commit d3f0f20): divider 0.08, buffer 1.06, multiplexer 0.76, interpolator 0.79 and converter 2.46 ps. The interpolator output's slope at the crossing fell to 0.12 to 0.13 mV/ps under the drawn array's load, about half of what the schematic array gave, and the converter's input-referred noise is 288 uV, close to the old converter's (0.99 ps on about 0.26 mV/ps in the last CI run), of which the preamplifier pairs and their 4.2 kohm loads are most by a hand estimate. A converter that fixes this needs either a lower input noise (more preamplifier current, so more gm in the first pair and a smaller load) or a steeper interpolator output, which the drawn outputs' 0.58 pF prevents.

- Third recorded attempt on the jitter row: a separate, lower-noise output converter (level_out, see Level converter). The jitter bench at commit 5685c38 (schematic cells, drawn wiring) reproduced 1.461 ps at ss_hot and 1.430 ps at ss_cold. Its converter term is the converter's input-referred noise, integrated from 10 kHz to 1 GHz with the input held at the interpolator's common mode, over the lower of the interpolator output slopes at codes 0 and 32: 343 uV over 0.287 mV/ps (1.196 ps) at ss_hot and 288 uV over 0.240 mV/ps (1.200 ps) at ss_cold. The two bounds that the bench prints at the comparator and inverter outputs (3.58 and 5.05 ps at ss_hot) are not in the sum. A scratch copy of the converter's noise run at the same common mode (0.747 V at ss_hot, 0.917 V at ss_cold), with every device's contribution divided by the converter's gain at each frequency, splits the 343 uV as follows:

  | Share of the input noise power | ss_hot | ss_cold |
  |---|---|---|
  | first pair, 8/0.13 um at 40 uA a side (0.58 mS) | 61% | 48% |
  | first loads, 4.2 kohm | 21% | 24% |
  | second pair | 10% | 13% |
  | second loads | 3% | 6% |
  | comparators and their mirrors | 4% | 6% |
  | tails | under 0.1% | under 0.1% |

  Flicker noise is under 3% of it, so it is the first pair's thermal noise, and only more gm in that pair lowers it. The other stages at ss_hot (divider 0.253, buffer 0.445, multiplexer 0.461 and interpolator 0.480 ps) make 0.840 ps in quadrature, so the converter may add at most 0.54 ps there, which is 156 uV at the old slope.
- Each variant below was first run through the converter's scratch noise deck, and the best ones through a scratch copy of the jitter deck at ss_hot and ss_cold (schematic). Loads are given as their nominal sheet resistance.

  | First pair, tail, loads | Second pair, tail, loads | Comparators | Input noise ss_hot, ss_cold | Input capacitance a side | Jitter ss_hot, ss_cold |
  |---|---|---|---|---|---|
  | 8/0.13, 100 uA, 4.2 k (level_conv) | 8/0.13, 100 uA, 4.2 k | 60 uA | 343, 288 uV | 10 fF | 1.461, 1.430 ps |
  | 32/0.13, 400 uA, 1.1 k | as level_conv | 60 uA | 192, 177 uV | | |
  | 32/0.13, 400 uA, 1.4 k | 16/0.13, 200 uA, 2.1 k | 60 uA | 167, 142 uV | 38 fF | |
  | 48/0.13, 480 uA, 1.3 k | 24/0.13, 240 uA, 1.7 k | 60 uA | 142, 120 uV | 57 fF | 0.999, 0.936 ps |
  | 56/0.13, 560 uA, 1.3 k | 24/0.13, 160 uA, 2.5 k | 40 uA | 135, 111 uV | 66 fF | 0.990, 0.917 ps |
  | as above, neutralised (28 um) | 24/0.13, 160 uA, 2.5 k | 40 uA | 139, 114 uV | 32 fF | 0.978, 0.916 ps |
  | as above, neutralised (28 um), level_out | 24/0.13, 140 uA, 2.9 k | 60 uA | 138, 112 uV | 32 fF | 0.975, 0.911 ps |

  The wider pairs lost interpolator slope to their input capacitance. The 48 um pair took the slope at ss_hot from 0.287 to 0.271 mV/ps, and the 56 um pair to 0.266 mV/ps, which also raised the interpolator term from 0.480 to 0.498 ps. A 28/0.13 um NMOS on each side, with its gate on the input and its source and drain on the output of the same side, cancels the first pair's Miller-multiplied drain overlap, and gave the slope back to 0.282 mV/ps for 2% more noise (the neutralisers load the first stage's outputs).
- Three more changes did not help and were not kept (scratch noise deck, 48 um first pair at 440 uA). A weak cross-coupled NMOS pair (4/0.13 um on 20 or 40 uA) across the first loads raised the first gain by about 1.5 but moved the input noise only from 144.4 to 144.2 uV at ss_hot, because the first pair and its loads already made 80% of it. Longer first loads (1.6 and 1.8 kohm) gave 144 and 143 uV, barely less than shorter ones, and left the second pair's tail node at 0.25 and 0.22 V at ss_hot. Neutralisers of 36 and 44 um instead of 28 um took the input capacitance to 23 and 15 fF, but added 1% and 2% of noise, so the net was within 0.3%.
- The interpolator output was left as it is. At code 0 at ss_hot its noise is 64% the active unit pairs and 36% the 350 ohm loads (scratch copy of the bench's interpolator noise run, per device), and the output pole already sits near the carrier at ss_hot (omega R C about 1.4 by estimate), so longer loads give little more slope while they lower the common mode that both the units and the converter need. More unit current raises the slope, but it does not fit in the 0.5 mA share beside the converter.
- With level_out the jitter bench reads (schematic cells, drawn wiring, commit b99be19):

  | Term | ss_hot | ss_cold | tt | ff_cold |
  |---|---|---|---|---|
  | divider | 0.253 ps | 0.087 ps | 0.127 ps | 0.085 ps |
  | buffer | 0.450 ps | 0.492 ps | 0.350 ps | 0.270 ps |
  | multiplexer | 0.461 ps | 0.445 ps | 0.305 ps | 0.213 ps |
  | interpolator | 0.484 ps | 0.399 ps | 0.244 ps | 0.162 ps |
  | converter | 0.488 ps | 0.472 ps | 0.232 ps | 0.163 ps |
  | converter input noise | 137.5 uV | 111.7 uV | 108.3 uV | 94.3 uV |
  | slower interpolator slope (code 0 or 32) | 0.282 mV/ps | 0.237 mV/ps | 0.467 mV/ps | 0.579 mV/ps |
  | in quadrature | 0.975 ps | 0.911 ps | 0.587 ps | 0.422 ps |

  This meets the specification's 1.0 ps at every corner, with 2.5% to spare at ss_hot. It costs 0.49 mA at tt. The stretch row (0.5 ps) is still missed, and the clock-pair bias noise of design review case 28 is still not in the sum.

  The top bench with level_out (schematic cells, drawn wiring, commit b99be19) reads:

  | Row | ss_hot | tt | Before (full sign-off runs, README.md and Whole circuit with the drawn wiring) |
  |---|---|---|---|
  | 96 to 352 step error | 0.634 LSB | 0.163 LSB | 0.672 LSB at ss_hot, 0.157 LSB at tt |
  | settling after the 180 degree step | 1.379 LSB | 0.622 LSB | 1.579 LSB at ss_hot, 0.594 LSB at tt |
  | start | 24.8 ns | 27.4 ns | 38.7 ns at ss_hot, 27.5 ns at tt |
  | drift | 0.016 LSB | 0.013 LSB | 0.015 LSB at ss_hot |
  | duty | 49.76 to 49.81% | 50.81 to 50.82% | 49.98 to 51.27% over the corners |
  | power, logic included | 12.06 mW | 16.18 mW | 15.59 mW at tt |

  The settling row stays open, because it is the rails' own response to the step (see Bias settling). The power at tt is 0.59 mW higher, inside the 18 mW that the repairs may spend.

### Clock-pair bias noise

The jitter bench now includes the clock-pair bias VB as a term of its own. A .noise of the bias cell, the ring's diode and all 40 gate-bias branches gives 82.7 uV on VB from 10 kHz to 1 GHz at ss_hot, and two copies of the whole divider whose VB differs by 1 mV move their phase pairs by 1.97 ps per mV on average, so the term is 0.163 ps and the estimate rises from 0.902 to 0.917 ps at ss_hot (jitter bench, commit d51beac, schematic; 0.562, 0.867 and 0.405 ps at tt, ss_cold and ff_cold). The divider term was taken from latch A1 with its clock-pair gates on ideal sources, so it carries neither VB nor the gate-bias rppd, and nothing is counted twice. A copy of the ring alone with ideal clocks moved only 0.16 ps per mV at ss_hot against 1.3 for the whole divider, because its ideal clocks hide VB, so the sensitivity is read on the whole divider, which costs about 10 CPU seconds a corner. VB is read where it is made, ahead of the gate-bias rppd's 61 MHz pole, which passes about 72% of its noise power, so the term is high by about 1.8 times. The gate-bias resistors' own noise on each clock gate (about 289 uV on a ring gate at ss_hot, scratch .noise) is in no term yet.

## Mismatch at the carry and the eight phases

- The ring's latches were m=2 instances, and copies made with `m` share one mismatch draw, so the ring's offsets were half as many as on silicon. Each place in the ring is now two separate latch instances. The jitter bench holds the clock gates of both instances of A1.
- The first carry bench switched code 71 to 72 in the middle of one transient and read the crossing 3.8 ns later. It read -1.57 LSB at tt against -0.30 LSB 6 ns later, because the 15 moving tails kick the interpolator's bias node, which then recovers over tens of nanoseconds (the crossing moved -7.7, -0.9, -0.4 and -0.2 ps in the periods after the switch). The bench now starts each code from its own operating point with `alterparam` and `reset`, so both codes see the same start, and reads the third period (-0.087 LSB at tt, schematic). Reading the second period instead gave +0.23 LSB, so the start is not yet over there.
- The carry bench at ss_cold with ten fixed seeds (schematic, cells of commit 052c1cf) gives a sigma of 0.336 LSB for the step from 71 to 72, so 3 sigma is about 1.0 LSB against the 0.25 LSB that the carry row allows. The spread is about 0.39 ps per moving unit, far above the 1.2% tail sigma (0.05 LSB over 15 units), so the unit pairs' offsets dominate: 2.2 mV per 2.2 x 1.4 um device over a rail slope of about 0.18 mV/ps at ss_cold. Rail slope and pair area must grow together by about four times in effect. This is the first recorded attempt, and the row stays on the pending list.
- The pair term of the carry step is √30 · σ_pair / (64 · s), because 15 units move and each leaves one pair's offset for another, while every unit carries 1/64 of the output slope. With 2.2 x 1.4 um pairs (σ_pair 3.1 mV) and s = 0.19 mV/ps this is 1.4 ps or 0.32 LSB, and the tails add 0.06 LSB (1.5% over √15). The rail works above its pole (ωRC about 2.5 at ss_cold, with 456 ohm of wcs rsil and about 2 pF on each rail side), so its slope is the multiplexer's gm times the bus amplitude over ωC, and C is mostly the 64 pair gates and the capacitor transistors that stand in for them. Doubling the pair area took the rail slope from 0.188 to 0.120 mV/ps, and halving it raised the slope to 0.261 mV/ps, so at a fixed current the pair area is neutral (σ/s within 10% either way). At a fixed pole and rail common mode the load goes as 1/C and the tail current as C, so larger pairs buy offset only as the square root of the current they cost. Taking the carry term from 0.22 to 0.0833 LSB that way would need about eleven times the pair area and the multiplexer current, some 14 mA for each multiplexer, where the 18 mW that the repairs may spend at tt leaves about 2.6 mA over the 14.84 mW of the top bench. Current alone buys little as well: 1.75 mA instead of 1.25 mA in each multiplexer, with the loads shortened to hold the common mode, raised the slope by 5%, because the pairs' gm grows only as the root of the current and the load must fall with it.
- The multiplexer inputs were the larger part of the bus load. Each bus line feeds four inputs (two of them never selected, since multiplexer A takes only even phases), and the 16/0.25 um pairs with their 2/0.95 um select-matched capacitors made up about three quarters of the bus capacitance behind the buffer's 3.9 kohm rppd. The bus swung 98 mV at ss_cold, and doubling the pair width cut it to 56 mV. The pairs are now 16/0.13 um, with the same gm in half the gate area, and the capacitors 1/0.58 um. A scratch deck of the buffers into both multiplexers moves B0 by 0.31, 0.32, -0.39 and -0.03 ps (tt, ss_hot, ss_cold, ff_cold) when multiplexer A goes from input 0 to input 2. The table gives the rail bench (scratch copies at ss_cold with the bench's ideal 20 uA bias, and the bench itself for the last row, schematic) and the carry bench (ss_cold, ten fixed seeds, schematic) for each variant tried.

  | Variant | Bus | Rail slope | Rail third harmonic | Carry sigma |
  |---|---|---|---|---|
  | 16/0.25 um pairs, 2/0.95 um capacitors, 400 ohm (commit aa86fd9) | 97.6 mV | 0.188 mV/ps | -32.5 dB (-30.2 at ff_cold) | 0.220 LSB |
  | unit pairs 4.4/1.4 um, capacitor transistors and dummies scaled with them | 97.7 mV | 0.120 mV/ps | -32.7 dB | |
  | unit pairs 1.1/1.4 um, likewise | 97.6 mV | 0.261 mV/ps | -31.1 dB | |
  | 1.75 mA tails, 163 um loads | 97.3 mV | 0.197 mV/ps | -31.6 dB | |
  | 32/0.25 um pairs, 4/0.95 um capacitors | 55.5 mV | 0.158 mV/ps | -30.2 dB | |
  | 16/0.13 um pairs, 1/0.64 um capacitors | 137.5 mV | 0.270 mV/ps | -33.1 dB (-29.8 at ff_cold) | 0.192 LSB |
  | the same with 200 ohm loads | 137.9 mV | 0.210 mV/ps | -31.4 dB (-27.9 at ff_cold) | 0.210 LSB |
  | the same with 1.75 mA tails and 163 um loads | 137.3 mV | 0.296 mV/ps | -31.6 dB | |
  | the same with 1.75 mA tails and 3.08/1.4 um unit pairs | 137.3 mV | 0.244 mV/ps | -32.4 dB | |
  | 16/0.13 um pairs, 1/0.58 um capacitors (commit 555520b) | 139.2 mV | 0.273 mV/ps | -33.0 dB (-29.7 at ff_cold) | 0.190 LSB |

- The carry spread followed the slope much less than the pair term predicts. With 44% more slope the sigma fell only from 0.220 to 0.192 LSB, and samples 7 and 9 read -0.33 to -0.36 LSB and +0.32 to +0.41 LSB on every rail tried, so a large part of the spread does not scale with the slope. One candidate is the rails' own DC offset. The buffer and multiplexer offsets reach the rail with the multiplexer's DC gain, which is √(1 + (ωRC)²), about 2.7 times its gain at the carrier, and each unit that changes rail moves the output by the two rails' offset difference over 64 slopes. On three seeds of the rail bench with the kit's mismatch models (scratch copies at ss_cold) the rail DC offsets were -10.5 to +5.6 mV with the old inputs and -15.4 to +10.6 mV with the 0.13 um pairs, whose own offset is 1.4 times larger, and the rails' crossings 207 to 299 ps and 209 to 339 ps apart. Loads of 200 ohm halved the offsets in millivolts (-8.0 to +5.5 mV, crossings 234 to 322 ps apart) at a quarter less slope, but the carry sigma rose to 0.210 LSB, so the rails' offset is not shown to be the missing part. With those loads the third harmonic also came within 1.9 dB of its limit at ff_cold, so the loads stayed at 400 ohm.
- A split of the spread by device class was tried by turning mismatch off (mm_ok=0) in the buffers and multiplexers, or in the units, in scratch copies of the carry deck. The samples then no longer paired with the full runs (seed 5 read +0.40 LSB with the units' mismatch alone against -0.20 LSB in full), apparently because a device without mismatch draws no number and every later device gets another draw. Those runs (four to six seeds each) gave 0.30 LSB for the units alone and 0.19 LSB for the rails alone around a nominal step of -0.074 LSB, which says only that both parts are of the same size. Scaling the unit tails to 88/4.8 um to shrink their mismatch moved seed 9 from +0.32 to +1.16 LSB, most likely because such a tail no longer matches the 1.2 um diode and the nominal step moved with it, so it separated nothing. A clean split needs the draws kept in order, for example by scaling each class's mismatch through the area of otherwise unchanged devices.
- At tt the new inputs raise the bus from 124 to 176 mV and the rail slope from 0.224 to 0.337 mV/ps, while the buffers and multiplexers of the rail bench draw 3.96 mA against 4.01 mA (scratch copies of the rail bench, schematic), so no current is added. The interp bench at tt reads a step of 1.35 LSB from code 63 to 64 and an INL of -1.17, -0.89 and -0.06 LSB at codes 16, 32 and 48 (commit 555520b, schematic), against 1.37 LSB and -1.27, -0.76 and +0.22 LSB for a scratch copy of the same deck with the old multiplexer, so the interpolation is no less linear.
- The faster bus and rail also lower the jitter estimate. The jitter bench at ss_cold (commit 555520b, schematic) reads 1.31 ps against 1.73 ps in the fresh-clone CI run of commit 85fe6b5, with the buffer term at 0.89 ps (1.07), the multiplexer 0.52 ps (0.70), the interpolator 0.42 ps (0.61) and the converter 0.68 ps (0.99).
- The phase spacing moved both ways. The phase bench at tt (three fixed seeds, commit 555520b, schematic) reads 23.6, 48.0 and 23.0 ps, against 32.9, 39.5 and 33.2 ps for a scratch copy of the same deck with the old multiplexer (as in the fresh-clone CI run of commit 85fe6b5), so the row's worst seed reads 8.5 ps more than before. Each 16/0.13 um input carries 1.4 times the offset of a 16/0.25 um one, and the steeper bus and rail only partly make up for it. The row was far from its 6.75 ps before as well, and its cure is the same as for the rails' DC offset above.
- The 16/0.13 um inputs did not stay. Merged with the faster phase bus (1.35 kohm second pole) and the drawn array's wiring, a local `signoff run` of commit 38b736e (schematic with drawn wiring) read the rail third harmonic at ff_cold as -25.83 dB against the -26 dB of rail_h3, the carry sigma as 0.311 LSB and the phase bench gave no figure, because its one-period windows missed rail B's crossing. With both bus changes the bus's second pole rose twice, so the rails lost the filtering that shapes them. The inputs are 16/0.25 um again with 2/0.95 um capacitors, and the phase bench's windows are a little longer than a period.
- The carry row stays open at a sigma of 0.190 LSB (carry bench, ss_cold, ten fixed seeds, commit 555520b, schematic). By the analysis above, the pair term alone needs several times the multiplexer current at the same pole, and the rails' DC offset needs either larger buffer and multiplexer pairs, which load the bus again, or a rail whose DC gain is no higher than its gain at the carrier. Neither fits the current that the power budget leaves, so pi_unit and the drawn array are unchanged. The ten samples took 687 CPU seconds (757 before).
- The first phase bench read 13.8 ps of spacing error with no mismatch. Two causes were found on probe runs at tt. A rail is still 65 ps off one period after its select moves and 0.2 ps off after two, so the segments were made three periods long. And the rail of the leading phase reads 16 to 17 ps late against the lagging one whichever multiplexer carries it, while the ring (288.0 ps) and the buffers (287.9 ps) keep their spacing, and the offset is the same with every unit on B as at code 32. The rails pull each other through the interpolator, so the bench prints that offset apart (mux_offset_ps) and takes the spacing error within each multiplexer's four phases (0.87 ps at tt without mismatch).
- The 16.4 ps between the multiplexers is gone. Without mismatch the phase bench reads a mux_offset_ps of -0.4 ps, 0.79 ps within a multiplexer and a spacing error of 0.99 ps at tt (schematic, commit aa86fd9), so the -9.0 to 17.0 ps between the multiplexers over the three seeds is mismatch. The offset was measured on commit d6cf4b2, before commit 4735ad2 replaced the 170 fF neutralising capacitors with overlap dummies. Those capacitors fed each rail into the output of its own polarity, so the output, whose phase lies between the two rails, reached back into both, which is the likely path of the pull.
- With mismatch the phase bench read 32.9, 39.5 and 33.2 ps at tt over its three seeds (schematic, commit aa86fd9). Scratch copies of the first seed's deck with mismatch left on in one block only (the `mm_ok` instance parameter of the kit's devices set to 0 everywhere else) gave:

  | Mismatch on | Spacing error, seed 1 |
  |---|---|
  | every block | 32.9 ps |
  | multiplexers | 27.6 ps |
  | amplitude buffers, MOS and resistors | 19.8 ps |
  | amplitude buffers, MOS only | 33.3 ps |
  | amplitude buffers, resistors only | 6.1 ps |
  | ring latches | 4.4 ps |

  The kit draws its samples in netlist order, and a device with `mm_ok` = 0 changes the order, so each copy has its own draws and the rows do not add up. The multiplexer and buffer pairs set the error, and the ring does not.
- A buffer's offset does not reach the bus as a delay. The buffer switches fully, so an input offset moves its rising and falling edges apart by the offset over the ring's slope. The two poles pass the fundamental of that wave unmoved but keep its DC shift, and the slow bus turns the DC shift into a crossing shift. Phases k and k+4 read the same bus pair with opposite polarity, so they move in opposite directions, which is what the buffer-only copy shows (+12.4 and -12.6 ps for inputs 0 and 4, +20.1 and -19.4 ps for 1 and 5 with the 1.35 kohm filter below). A multiplexer pair's offset is a DC shift of its rail in the same way. Both shrink with the bus slope, because the shift is the DC error over the slope, and with the square root of the pair area.
- The bus was filtered mostly by its second pole, the 3.9 kohm output rppd on about 0.2 pF of multiplexer gates, select capacitors and wire, so its fundamental was about a quarter of what the buffer switches. A scratch deck of the four buffers (driven by ideal 0.35 V phases through 100 ohm, with the bias cell) into both multiplexers and the interpolator at code 32 read at tt (schematic):

  | Buffer filter | Bus amplitude | Bus slope | Rail slope | Bus third harmonic | Rail third harmonic | Rail shift per mV at a multiplexer input |
  |---|---|---|---|---|---|---|
  | 0.12 pF, 3.9 kohm (commit aa86fd9) | 115 mV | 0.270 mV/ps | 0.213 mV/ps | -23.0 dB | -32.6 dB | 7.3 ps |
  | no capacitor, 3.9 kohm | 136 mV | 0.307 mV/ps | 0.234 mV/ps | -18.7 dB | -28.1 dB | |
  | 0.12 pF, 2.0 kohm | 173 mV | 0.418 mV/ps | 0.296 mV/ps | -21.5 dB | -31.7 dB | 5.1 ps |
  | 0.054 pF, 2.0 kohm | 195 mV | 0.475 mV/ps | 0.320 mV/ps | -19.4 dB | -29.3 dB | 4.6 ps |
  | 0.18 pF, 1.35 kohm | 179 mV | 0.434 mV/ps | 0.304 mV/ps | -21.6 dB | -31.9 dB | |
  | 0.12 pF, 1.35 kohm (now) | 202 mV | 0.501 mV/ps | 0.333 mV/ps | -20.4 dB | -30.5 dB | 4.4 ps |
  | 0.074 pF, 1.35 kohm | 221 mV | 0.562 mV/ps | 0.355 mV/ps | -19.2 dB | -29.0 dB | 4.0 ps |
  | 0.21 pF, 1.0 kohm | 180 mV | 0.436 mV/ps | 0.304 mV/ps | -21.1 dB | -31.3 dB | |
  | 0.12 pF, 1.0 kohm | 218 mV | 0.553 mV/ps | 0.353 mV/ps | -19.7 dB | -29.6 dB | 4.1 ps |

  The capacitors are the cap_cmim of the first pole (9 x 9 um today), the resistors the output rppd. The same deck at ff_cold read a rail third harmonic of -30.3 dB for the old filter (the rail bench read -30.1 dB), -27.8 dB with 1.35 kohm and -26.9 dB with 1.0 kohm, so the output rppd became 5 um long (1.35 kohm), which keeps 1.8 dB to the -26 dB row at ff_cold and nearly doubles the bus slope (0.270 to 0.501 mV/ps) without any current. Removing the first capacitor instead gave little slope and lost 4.5 dB, because the second pole dominated.
- The input pair of the buffer went from 4/0.13 to 8/0.26 um, four times the area. In the buffer-only copy of seed 1 the spacing error was 33.3 ps with the old buffer, 20.1 ps with the 1.35 kohm filter alone and 10.2 ps with the larger pair as well. The ring's next-stage estimate in the divider and ring benches now carries the 8/0.26 buffer gate and the two 8/0.13 gates of the level converter on every phase (it had 4/0.13 for each). With that load the divider bench reads a spacing error of 0.68, 2.03, 2.20 and 0.20 ps at tt, ss_hot, ss_cold and ff_cold, a P0 to P45 lag of 287.6 to 288.9 ps and a smallest swing of 392 mV at ff_cold (commit c65cad4, schematic), so every divider row still holds. In the jitter bench at ss_cold the ring latch's slope fell from 5.34 to 4.67 mV/ps under the larger gate (see Jitter).
- With both changes (commit c65cad4) the phase bench reads 14.7, 16.2 and 15.2 ps at tt over its three seeds (schematic), 10.8 to 18.1 ps within a multiplexer and -5.2 to 8.9 ps between the two, against 32.9 to 39.5 ps before, and 1.28 ps without mismatch (0.88 ps within, -0.79 ps between). The rail bench reads a third harmonic of -30.2 dB at ss_cold and -27.5 dB at ff_cold (schematic), against the -26 dB row, and its rail slope rose to 0.331 mV/ps at ss_cold. The buffer draws the same current as before. This is the second recorded attempt on the phase_spacing row.
- The rest of the error is the multiplexer pairs, and the bus cannot take it down to 6.75 ps. A 16/0.25 um pair has an offset sigma of about 2.8 mV, and a rail moves 4.4 ps per mV of it at tt, so each phase carries about 12 ps of sigma from its multiplexer alone, where the row needs about 2.7 ps (the worst of 24 phases is near 2.5 sigma). That needs about 1 ps per mV, over four times the bus slope, while the rail's third harmonic allows no more than the 1.8 dB left at ff_cold, because the multiplexer passes the bus shape to its rail. What would reach the row is a rail whose DC does not set the crossing (the multiplexer output AC-coupled into the interpolator, or a trim of each phase), or the shaping moved behind a multiplexer that switches fully on a square bus, whose offset then counts over a slope of several mV/ps. An AC-coupled bus would also remove the buffer's and the ring's share (10.2 and 4.4 ps in the first seed), but leaves the multiplexers' share, about 17 ps in the first seed if the 27.6 ps above is scaled by 4.4 over 7.3 ps per mV, so it was not built.
- The idle steering switches leak at 125 C. In the sigma bench without mismatch the single unit reads 1.22 to 1.24 times the mean unit at ff and ss with 1.08 V and 125 C, because each of the 63 off switches passes about 0.1 uA into the output that the bench reads. The sigma row runs its mismatch at tt. The idle side of a unit does move the DNL at 125 C, because its current is steered by the idle rail, which changes input at an octant boundary (see Idle pairs at 125 C).

## Square bus (third recorded attempt on phase_spacing and carry_mismatch, not kept)

The plan's cure for the slow, twice-filtered bus was tried and is kept in the history (commits fda952f to 15d01c9), but its circuits are not in the design.

- The buffers drove the bus without their filter, so the bus swung about 0.4 V a side at 1.41 mV/ps at ss_hot. A rail shaped behind the multiplexer by two real poles (a 0.76 pF cap_cmim across the loads and 650 ohm of rppd to each rail line) held rail_h3 (-27.3 to -30.5 dB), but each rail line carries about 2.4 pF of wiring, unit gates and capacitor transistors on its load, so the rail slope fell to 0.10 to 0.12 mV/ps and the converter did not switch inside the jitter bench's window at ss_hot.
- The multiplexer then shaped the rail by harmonic rejection instead: the selected input and both neighbours were on, with tails of 0.37, 0.52 and 0.37 mA, so the third and fifth harmonics of the three square waves cancel whatever the resistor corner, on 280 ohm loads without a filter. On the block benches (schematic, the Metal3 drawing, cells of commit 2192808) rail_h3 read -40.4 to -42.9 dB, the phase bench 3.99, 5.34 and 5.05 ps over its three seeds at tt (phase_spacing allows 6.75), the jitter estimate 0.987 ps at ss_hot, the carry sigma 0.270 LSB at ss_cold, and the top bench's settling 2.59 LSB at ss_hot against 1.58 on the same drawing.
- Merged with the design as it stands (the Metal5 drawing, the steering driver, level_out and the full inner-net wiring, local `signoff sim` runs of the merge), the jitter bench read 0.696 ps at ss_hot and 0.613 ps at ss_cold, but the top bench at ss_hot did not settle its first hold of 352 within that hold (start not judged), and the linearity bench at ss_hot read a DNL of 1.52 LSB. The variant was therefore not kept. The side inputs load the bus without their own select-matched capacitors, which moved the B0 edge by about 4 ps between select states on the block bench, so the octant-boundary step is the first suspect.
- The carry sigma moved little with the steeper rail (0.338 to 0.270 LSB). By the estimate in the section above, the unit pairs' term is about 0.16 LSB at that slope and the rest is most likely the rails' DC offsets from the pairs' duty errors, which only a rail whose DC does not set its crossing (an AC-coupled rail, with its own settling shown) would remove. It was not tried.

## Phase model

The model (ratiophase/model.py) builds the interpolator's output current from the measured rails, the pair transfer, the unit currents and the idle pairs' coupling, and takes each code's phase from its rising zero crossing plus the converter's delay. Its parameters come from two decks that the model bench (`python3 -m ratiophase.characterise`) runs at each corner:

- The rail deck (benches/model_rails.sp) feeds the buffers from divider-like phases, and the buffers, multiplexers, grouped interpolator and level_out run on the bias cell. It holds codes 0, 32, 63 and 64, plus two holds with code 64's steering and the idle multiplexer A on input 0 and on input 4. The rails are read at 0, 32 and 64 active pairs, the converter's delay against the interpolator output's amplitude at codes 0 and 32, and one unit pair's transfer from a DC sweep about the rails' common mode, with its drains at the outputs' common mode and its idle source at VHOLD, both as the deck reads them at code 32. The units are taken as equal, since no mismatch is drawn there.
- The phase deck (benches/model_phases.sp) runs three copies of the stage-3 ring, the buffers and the multiplexers, each loaded by its interpolator at code 32, under the kit's mismatch models at one fixed seed, so each copy is one sample. Each copy gives the eight phases' deviation from their 288 ps steps and the two rails' amplitudes. The model then takes the nominal parameters with that copy's input phases and its A to B amplitude ratio against the rail deck's.

The bench prints the rails' third harmonic at code 32 (row rail_h3), the worst copy's spacing error (row phase_spacing, which no longer has a bench of its own) and the worst copy's INL (row model_inl). The linearity bench runs the DNL deck on the extracted array and the rail deck, and prints the largest difference between the model's DNL and the transistors' over codes 61 to 72 (row model_agreement).

Failures met while building it, each from local `signoff sim` runs at tt and ss_hot:

- The first rail deck held each code for three periods. After 31 units moved, the interpolator output still moved by 3 ps between the second and third period, and at tt the model's step from 63 to 64 read +0.22 LSB against -0.11 LSB in the DNL deck, a difference of 0.33 LSB. Each code is now read in the fourth or fifth period of its hold (first recorded attempt on model_agreement).
- The idle pairs' coupling was first fitted, with an offset, to the crossings of codes 0, 32, 63 and 64. That fit used the coupling to absorb the model's mid-octant error, and at ss_hot it found a gain of about 16 per volt with a shift near a quarter period, which put the step from 63 to 64 at +1.8 LSB. Agreement was 0.079 LSB at tt and 1.73 LSB at ss_hot (second recorded attempt). The coupling is now read from holds that differ only in the idle multiplexer's input: with every unit on B, moving A from input 0 to 2 moves the output by the in-phase part of the coupling, and from 2 to 4 by the part in quadrature. The fit gives 0.19 per volt at tt and 0.64 at ss_hot, a few per cent of the units' signal.
- The rails of code 32 and code 0 were first read from a period that ran past the next switch when shifted to input 0, and the rebuilt rail rang at the period's end, so one copy's current crossed zero twice on a falling edge. Each rail is now read from a period that ends inside its hold, and what is left of a slow drift is taken out as a straight line.
- With these, the model's DNL over codes 62 to 72 agreed with the DNL deck on the extracted array within 0.10 LSB at tt (model bench of commit 0c9e97f against the linearity bench of commit ac63377) and within 0.31 LSB at ss_hot, where the transistors read +0.25 LSB at the carry from 71 to 72 (third recorded attempt). At ss_hot every edge of the carry's hold in the DNL deck still moves, by 0.14 and then 0.22 LSB on its last three edges, so the deck reads a phase that is still settling, while the model holds the settled one. A model of that settling, or a DNL deck that reads a settled phase, is what would close the row there. With the idle source holds (see Idle pairs at 125 C) the carry at ss_hot reads +0.014 LSB on the transistors, and the row holds at every corner, at most 0.118 LSB at ss_hot (fresh-clone CI run of commit ac16092).
- At tt and ss_hot the model's interpolator crossing at code 32 sits 0.8 and 6.3 ps from the rail deck's own (fit residuals, model bench of commit 0c9e97f), which bounds how well the model's mid-octant INL can be trusted.

The phases with mismatch are the model's INL today. Over the three copies at tt the eight phases lie 11.0 to 25.5 ps from their steps and the INL reads 2.48 to 6.01 LSB, against 0.53 LSB without mismatch; at ss_hot 14.1 to 40.2 ps and 3.06 to 8.37 LSB against 0.97 LSB (model bench, commit 0c9e97f). The rails' amplitude ratio moved by at most 2.2% between copies, about 0.4 LSB by the plan's 0.207 per unit. The square bus is the design step for this.

The planted fault tests/faults/mux_a_bias_wide.patch draws the bias cell's output for multiplexer A at 30 um instead of 24 um. On the model bench at tt rail A's amplitude then falls 11% below rail B's (0.113 against 0.128 V, scratch run of commit 9cab04a), and in the fresh-clone CI run of commit 4403f8c the nominal INL rose from 0.52 to 2.14 LSB, which the own row model_inl_nominal (2 LSB, the systematic part of the plan's INL budget) caught. With the idle source holds the same fault reads 1.92 LSB, against 0.52 LSB without it (fresh-clone CI run of commit ac16092), so it is no longer caught and stands in signoff/pending as a listed miss. The fault and the row are kept as they are. That row is judged at tt on the rails bench (`python3 -m ratiophase.characterise --nominal`), which runs the rail deck alone, because a fault reruns its row at each of its corners and the model bench with its phase deck takes about 5 CPU minutes a corner.

## Octant sweep

`make octant-sweep` runs the whole circuit from the stage-3 ring through codes 64 to 128 at tt, each held one update after a lead-in on 64, on the extracted array, and writes doc/octant_sweep_tt.csv with the model's columns beside the transistors'. The run of commit 7badd2e took 1929 CPU seconds on one thread. Every DNL step lies within 0.158 LSB (the step into 128, -0.158), and the INL against the ideal LSB, with no fitted line, is an S-shaped bow of -0.93 to +0.89 LSB. The model on the rails bench's parameters at tt (commit de46f9e) reads the steps within 0.076 LSB and a bow of ±0.46 LSB, so it holds the shape of the octant but half its size, and it misses the step into 128 by 0.156 LSB. Where the rest of the bow comes from is not known yet. On its own rail deck the model already misses code 32 by 0.7 ps (0.16 LSB) at tt, which is less than half of the difference.

The first two starts of the target stopped within a minute. The rails bench lacked pi_array in its cell list, which ngspice needs for the interpolator's per-unit branch even when the grouped array is used, and the sweep's state file had a 261-character comment line, which d_state reads in 200-character pieces as a garbled state. The code list is now wrapped at 100 characters (tests/test_sequences.py).

## OpenROAD flow

phase_ctrl is hardened with the kit's stock OpenROAD flow (flow/openroad.sh). It reads the SystemVerilog through the flow's slang frontend, repairs the slow and fast corners (CORNERS = slow fast), builds the clock tree in clusters of eight sinks, reads the SDC again on the built tree before timing repair, and places fill without decaps before detailed routing. The SDC derates early and late by 5% and counts port delays from the mean clock arrival. CODE has two periods for setup, because the code register samples it two cycles after UPD, and RSTN is asynchronous with its release bounded to one period. The block routes with no DRC, antenna, slew, capacitance or fanout violation, 175 cells on 2885 um², in about 90 CPU seconds, and its worst path is the hold of the CODE inputs (`signoff sim signoff/ratiophase.toml flow`, commit 7b15037: slack 0.207 ns slow and 0.056 ns fast). OpenSTA refused the derate as one command with both -early and -late, so the SDC gives them on two lines. The flow's own `make lvs` is not used, because it fails as installed.

## Crossed corners

Each block's shortest bench was run once, outside CI, at four crossings of the specification's ranges: ss at 1.32 V and -40 C with wcs passives (ss_cold_132), ff at 1.08 V and 125 C with bcs passives (ff_hot_108), ss at 1.08 V and 125 C with bcs passives (ss_hot_fastrc), and ff at 1.32 V and -40 C with wcs passives (ff_cold_slowrc). They ran through `signoff sim` on a scratch configuration that holds these corners and the project's rows, without mismatch, and the locked corners were not changed. The divider, steer and sigma benches ran on the cells of commit 052c1cf, the bias benches on those of commit f4d480c (the mixed bias resistor), the level bench on commit 4b03240 and the rail bench on commit d9cffa0 (the drawn array with its overlap dummies, extracted).

| Bench | ss_cold_132 | ff_hot_108 | ss_hot_fastrc | ff_cold_slowrc | Result |
|---|---|---|---|---|---|
| divider: spacing, order, swing | 1.81 ps, 287.5 ps, 623 mV | 0.26 ps, 288.2 ps, 550 mV | 0.28 ps, 288.2 ps, 493 mV | 1.70 ps, 287.3 ps, 649 mV | every row met |
| startup: reference after either ramp, forced start | 15.7 uA, 15.7 uA | 28.5 uA, 28.5 uA | 27.9 uA, 27.9 uA | 16.1 uA, 16.1 uA | every row met |
| startup_release | 3.3e-9 uA | 7.3e-4 uA | 5.2e-5 uA | 4.7e-7 uA | met |
| bias_out: compliance | 3.84% | 2.88% | 2.96% | 3.85% | met |
| level: duty, step settling | 49.7 to 50.1%, 0.06 ps | 50.3 to 50.5%, 0.05 ps | 49.3 to 49.8%, 0.12 ps | 50.3 to 50.5%, 0.01 ps | every row met |
| rail: third harmonic | -32.9 dB | -32.1 dB | -32.2 dB | -33.0 dB | met |
| steer: overlap, crossing level | 493 ps, 1.13 V | 512 ps, 0.88 V | 535 ps, 0.93 V | 483 ps, 1.06 V | D and DB cross high at every crossing |
| sigma, no mismatch: unit over mean | 1.0001 | 1.2402 | 1.2210 | 1.0001 | off-switch leakage at 125 C, see Mismatch |

Nothing stopped working at these crossings. They ran block benches only, and the linearity bench, first run at ff, 1.32 V, 125 C, failed there, so that crossing has its own row, dnl_hot_fast (see Idle pairs at 125 C). Without the start-up device the reference starts by itself at 125 C (24.5 to 28.4 uA at ff_hot_108, up to 27.1 uA on one ramp at ss_hot_fastrc), which the start-up rows allow.

The top bench was also run once at tt on the schematic (cells of commit d9cffa0, the pi_array schematic in place of its layout) with the other trim settings and the largest input clock. Every figure is from that bench's readout.

| Setting | Step error | Start | Drift | Settling | Duty | Power |
|---|---|---|---|---|---|---|
| TRIM = 2, 300 mV clock (as in CI) | 0.027 LSB | 36.5 ns | 0.015 LSB | 0.077 LSB | 49.8% | 14.84 mW |
| TRIM = 0 | 0.025 LSB | 36.5 ns | 0.016 LSB | 0.072 LSB | 49.6% | 14.47 mW |
| TRIM = 3 | 0.028 LSB | 36.5 ns | 0.014 LSB | 0.079 LSB | 49.9% | 15.03 mW |
| 800 mV clock | 0.191 LSB | 39.4 ns | 0.026 LSB | not read, before start | 49.8% | 16.65 mW |

With the 800 mV clock the divider draws 1.8 mW more, and the start lands within 0.6 ns of its 40 ns limit. Its settling figure is withheld because the start reading still includes the step's own tail (design review case 22).

## Idle pairs at 125 C

At an octant boundary every unit sits on one rail, and the idle multiplexer changes input while it carries no unit. On fast devices at 125 C that move reached the output. The linearity bench at ff, 1.32 V, 125 C with bcs passives read the step from 63 to 64 as a DNL of +3.49 LSB, against -0.09 to -0.20 LSB for every other step of codes 62 to 72 (scratch `signoff sim` of commit c53c034, extracted array). With the grouped array, which reads the same steps, the same bench read +2.52 LSB at ff, 1.08 V, 125 C and +0.55 LSB at tt, 1.2 V, 125 C. The signed-off corners have no fast device at 125 C, and the crossed-corner runs above used block benches only, so nothing had shown it. The row dnl_hot_fast now holds the linearity bench to 0.5 LSB at ff, 1.32 V, 125 C.

The cause was the shared source of each idle pair, which floated behind its off switch. A scratch copy of the model's rail deck with the source nodes saved read it at 0.82 V at ff, 1.32 V, 125 C, below the outputs (0.86 V) and the rails (0.91 V). The idle pair's two devices then joined OUTP and OUTN through that node, and their conductance followed the idle rail. In the rail deck's holds with every unit on B, moving the idle multiplexer A from input 0 to input 2 moved the output by 11.3 ps at ff, 1.32 V, 125 C and by 0.35 ps at tt.

Each unit now holds the source of its idle pair at VHOLD through a 0.3/0.5 um PMOS (MHA and MHB), whose gate is the same steering line as the switch of its side, so the hold is on exactly while that switch is off. VHOLD is one node for the whole array. A replica in the interpolator makes it: eight copies of the unit tail draw from VDD through an rsil resistor 2.31 times an output load, with a 20 x 20 um MIM capacitor on the node. VHOLD so follows the outputs' common mode over supply, temperature and process, and lies above it by 63 mV at ss_hot, 72 mV at tt and 96 mV at ff, 1.32 V, 125 C (scratch interp bench at code 0 on the drawn array). The ideal-source probe in the table below shows that the step at 64 changes sign a little above the outputs' level, and the replica keeps VHOLD near there at every corner. The hold must be stiff, because a hold whose level drifts with the idle pair's own current brings that current's history into the phase.

Attempts, each on the linearity bench at ff, 1.32 V, 125 C. The first seven rows are scratch `signoff sim` runs on commit c53c034 with the devices added to the grouped netlist, the last row scratch runs on the drawn array of commit ac16092:

| Idle source | DNL at 64 | Not kept because |
|---|---|---|
| floating (before) | +3.49 LSB | |
| PMOS from VDD, gate on the switch line of its side | -0.86 LSB | the idle devices conduct from the source into the outputs, their gates 0.05 V over the outputs |
| held from an ideal source at 0.86, 0.90, 0.95, 1.05, 1.15 V | +0.47, +0.04, -0.19, -0.41, -0.59 LSB | probe only: the step changes sign just above the outputs' level and grows with the hold voltage above it |
| NMOS (0.3/0.13 and 0.15/1 um) or PMOS switch to the rails' common mode, four 40 kohm rppd | +1.93, +1.99, +1.89 LSB | each idle source draws rectified current at the rail peaks, which pulled the 10 kohm node down to the floating level |
| NMOS switches in the pair drains | -1.45 LSB | the overlap dummies no longer match the idle pair |
| diode-connected NMOS from the steering line that is high while the pair is idle, 0.3/0.5, 0.3/1, 0.3/2, 0.3/4 um | -0.36, -0.32, -0.24, -0.09 LSB | the diode only pulls up and creeps in subthreshold at tt and ss_hot, so the top bench's start at ss_hot stayed unsettled (an edge 0.114 LSB off at 44 ns, every size) |
| PMOS hold from the replica, rsil of 320, 260 and 200 um | +0.53, 0.13 and 0.33 LSB in magnitude | 320 um left VHOLD at 0.870 V, too low; 200 um held it too high |
| PMOS hold from the replica on the drawn array, rsil of 228, 250 and 270 um | -0.298, -0.222, -0.126 LSB | kept at 228 um, because at 250 and 270 um the top bench's start at ss_hot was unsettled |

The longer resistors read better at 125 C, but the top bench's start at ss_hot then fails. That reading sits at the edge of its band: the phase drifts by about 0.35 LSB over the first hold of 352 and is still moving at the run's end, and the traces with 228 and 250 um differ by under 0.02 LSB (a scratch readout of the stored waveforms). The drift is older than the holds. In a scratch rail deck held to 140 ns at ss_hot the converter's delay moved by 0.4 ps from 50 to 140 ns with and without the holds, as level_out's bias node crept by about 1.5 mV.

The drawing grew by two small PMOS in their own wells at the row ends, and the unit pitch went from 20.23 to 23.07 um. The step into code 64 is now the largest DNL step at every signed-off corner, -0.18 to -0.28 LSB, and a longer replica resistor does not change it there (0.233 and 0.280 LSB at tt and ss_cold with 270 um, against 0.234 and 0.280 LSB with 228 um), so it comes from the holds themselves and not from their level. Before the holds the largest step at these corners was 0.11 to 0.25 LSB.

In the fresh-clone CI run of commit ac16092 the row dnl_hot_fast reads 0.298 LSB, the step into code 64. The dnl row reads 0.234, 0.202, 0.280 and 0.176 LSB at tt, ss_hot, ss_cold and ff_cold (0.115 to 0.250 LSB before), each the step into 64. Scratch `signoff sim` runs of the same circuits read 0.188 LSB at ff, 1.08 V, 125 C and 0.205 LSB at tt, 1.2 V, 125 C. The top bench's start at ss_hot is 29.3 ns and its settling 0.287 LSB, the jitter estimate at ss_hot 0.932 ps (0.917 before), the power at tt 16.52 mW (16.22 before), and the steering driver's delay at ss_hot 1001 ps (952 before), with the hold gates and the heavier steering lines.

dnl_mismatch now misses in its first sample, at the carry from 71 to 72, with 0.552 LSB. At tt the holds moved the carry's step without mismatch from +0.055 to -0.056 LSB, and the added devices changed the fixed-seed draws. With the replica's resistor at 270 um the first two samples read 0.554 and 0.447 LSB (scratch `signoff sim`), so the hold level does not set it. The row stood on the pending list until the split multiplexer load below, and its random part is the carry_mismatch row's.

## Settling with the routed controller

The whole-circuit decks used to co-simulate the controller with a 10 ps clock-to-output delay, and the top bench read only the step from 96 to 352. The routed block's outputs arrive 0.735 to 0.903 ns after its clock at the slow Liberty, 0.460 to 0.568 ns at the typical one and 0.308 to 0.380 ns at the fast one (OpenSTA on the routed netlist and its SPEF, flow/output_delay.tcl). `make` writes the latest of each into build/flow/controller_delay.sp, and every whole-circuit deck takes the one of its supply's Liberty.

A 180 degree step moves each multiplexer from input i to input i + 4, and no unit moves. The rail's load was 400 ohm against the gates of 64 unit pairs, a pole of about 1.2 ns at ss_hot, and the rail recovered from its old phase with that pole. How far off it started depended on where in the carrier cycle the select moved: not at all at a rail crossing, most at a peak. Scratch copies of the top deck at ss_hot on the old load, each code held three updates, read these errors at the last edge of the first update after each step (LSB):

| Controller delay | 352 to 96 | 96 to 352 | 224 to 480 | 480 to 224 |
|---|---|---|---|---|
| 10 ps | 0.19 | 0.26 | 2.38 | 6.41 |
| 450 ps | 1.96 | 5.21 | 1.42 | 0.65 |
| 700 ps | 2.54 | 6.78 | 1.07 | 0.34 |
| 900 ps | 2.11 | 0.94 | 3.66 | 1.34 |

The 10 ps delay happened to move the selects near the crossing of inputs 2 and 6, the pair that the old bench read. With the routed delays and both pairs read (commit 66260a5), the top bench on the old circuits read 3.64 LSB at ss_hot, after the step from 224 to 480, and 0.235, 0.315 and 0.015 LSB at tt, ss_cold and ff_cold.

The rail's common mode sets the unit pairs' headroom and the idle holds' margin (see Idle pairs at 125 C), so the load was split rather than shortened. Each side is now 200 ohm (rsil 4 x 114 um) to a node that one 100 ohm rsil (4 x 57 um) joins to VDD. At the same 1.25 mA tail the common mode stays that of the 400 ohm load, and the differential pole halves. The attempts, in scratch copies of the top deck at ss_hot with a 0.9 ns delay, and the jitter bench at ss_hot and the model bench's third harmonic at ff_cold in scratch `signoff sim` runs:

| Load a side, shared | 352 to 96 | 96 to 352 | 224 to 480 | 480 to 224 | Jitter, ss_hot | Third harmonic, ff_cold |
|---|---|---|---|---|---|---|
| 400 ohm, none (before) | 2.11 LSB | 0.94 LSB | 3.66 LSB | 1.34 LSB | 0.932 ps | -28.2 dB |
| 240 ohm, 80 ohm (4 x 45.6 um) | 0.10 LSB | 0.09 LSB | 0.55 LSB | 0.05 LSB | 0.932 ps | -27.2 dB |
| 200 ohm, 100 ohm, kept | 0.00 LSB | 0.05 LSB | 0.27 LSB | 0.02 LSB | 0.944 ps | -26.6 dB |

The 240 ohm load missed after the step from 224 to 480, and the 200 ohm load keeps 0.6 dB of the third harmonic's margin at ff_cold. With it, the top deck read 0.145 LSB at ss_hot with the earliest slow delay, 0.735 ns, and the linearity bench 0.193 LSB at ss_hot with the latest. The rail amplitude at ss_hot fell from 101.8 to 94.4 mV.

A reviewer's run at ss_hot then found the step from 192 to 448, with every unit on rail B, at 0.34 LSB, because the edge that the bench reads falls only 7.0 ns after its selects move, where it falls 7.1 to 8.9 ns after them for the other steps in scratch decks. The bench now steps between 192 and 448 in place of 224 and 480, and reads 0.356 LSB there (scratch `signoff sim`). In that step rail B is 0.08 LSB from its settled place 5.8 ns after the select moves, while the output edge 1.2 ns later is 0.34 LSB off, so most of what is left arises after the rails, in the interpolator output or level_out, which were not probed. By that step's decay, a code whose edge is read 6.8 ns after its selects would be about 0.42 LSB off (settling_codes on the pending list).

Multiplexer A's wide bias output, the planted fault on the model's INL without mismatch, is caught again with the new load: 2.40 LSB against 2 at tt, where the circuit without the fault reads 0.87 LSB (scratch rails bench).

In the fresh-clone CI run of commit c4412f3 the settling row reads 0.356 LSB at ss_hot (the step from 192 to 448) and at most 0.013 LSB at the other corners, the start 31.6 ns at ss_hot (29.3 ns before), the jitter estimate 0.950 ps at ss_cold and 0.944 ps at ss_hot (0.878 and 0.932 ps before), the rail third harmonic -26.6 dB at ff_cold, and the dnl row 0.183 to 0.230 LSB. dnl_mismatch now holds, at 0.273, 0.243 and 0.429 LSB, and the phase spacing and the model's INL with mismatch fell (17.2 to 31.2 ps and 4.78 to 7.28 LSB, from 18.6 to 41.0 ps and 4.39 to 8.71 LSB). The carry sigma at ss_cold rose from 0.252 to 0.362 LSB, with the rail's amplitude lower at the same slope, and stays open. That run stopped only on the pending row of dnl_mismatch, which no longer failed.

## CPU

The fresh-clone CI run of commit 4403f8c (8 cores, the model, the flow and the extracted view in place) gave these run folder times, which stand for CPU minutes because signoff runs one simulation a core. The last column is the fresh-clone CI run of commit 5319d73 on the same machine, whose folder times ran beside other simulations and add up to 146 minutes against its 101 CPU minutes.

| Bench | Runs | Minutes, 4403f8c | Minutes, 5319d73 |
|---|---|---|---|
| linearity (DNL deck on the extracted array, and the rail deck) | 4 corners | 38.4 (8.0 and 1.3 a corner) | 26.6 (grouped array, no model) |
| dnl (extracted array, mismatch) | 3 samples | 23.9 | 40.5 |
| model (rail deck and three-copy phase deck) | 4 corners | 22.4 (1.0 and 4.6 a corner) | |
| top | 4 corners | 17.0 | 17.2 |
| octants | tt | 7.7 | 8.8 |
| carry | 10 samples | 5.7 | 10.7 |
| jitter (with the clock-bias decks) | 4 corners | 5.2 | 7.2 |
| divider | 4 corners | 3.0 | 4.9 |
| level (4 ps step) | 4 corners | 2.9 | 13.6 (2 ps step) |
| flow | 1 | 1.3 | |
| steer, sigma, rails, startup, bias_out | all | 4.3 | 4.9 |
| phase, rail (now in the model bench) | 3 samples, 4 corners | | 12.2 |

The whole run took 137.0 CPU minutes (8,162 s user, 56 s system, 20.1 minutes of wall time), against 101.1 CPU minutes for commit 5319d73 in the same way, which is 1.36 times as much and over the 1.3 that the plan allows. The cuts after it come from the model's own decks and from block benches whose rows were compared at one corner: the phase deck's segments from five periods to four and its start from eight to seven (every input within 0.3 ps at tt), the unit pair's sweep in 20 mV steps (the model's INL within 0.012 LSB), the rail deck at a 20 ps step (the agreement and the INL without mismatch within 0.004 LSB of 14 ps at tt), and the divider at 4 ps (its phases to the 0.01 ps printed at ss_hot). The locked rows' decks (linearity's DNL deck, dnl, top, octants) keep their settings.

The fresh-clone CI run of commit 61a13f2, with those cuts, took 146.0 CPU minutes (8,699 s user, 62 s system, 21.2 minutes of wall time). Its run folders read 21.8 minutes for the model bench (against 22.4) and 1.4 for the divider (against 3.0), but the benches that did not change took 5 to 16% longer than in the run of commit 4403f8c (linearity 40.6, dnl 27.0, top 19.1, carry 6.6), so the machine ran slower. A second fresh-clone run of commit 5319d73, between the two, took 105.2 CPU minutes against the first one's 101.1. Taken one after the other, the runs' CPU times moved with the machine's speed: commit 403dd13, with the same benches, took 130.8 CPU minutes, and commit 1e642eb 112.9. So the bound was measured with both fresh-clone runs side by side on the 8 cores, where commit 1e642eb took 151.4 CPU minutes and commit 5319d73 124.5, 1.22 times as much, within the 1.3 allowed. Of the rise, the linearity bench on the per-unit extraction gives about 14 minutes and its rail deck 4, the model bench 22, and the rails bench, the fault and the flow about 4. A further cut, if one is needed, is to start the phase and rail decks from their running operating point: the ring's coupling capacitors take the first seven of the phase deck's nineteen periods to settle, and code 0's hold is nine of the rail deck's twenty-eight.

The idle source holds raised the run again. Side by side with commit 5319d73 on the 8 cores, each run with a /tmp of its own, commit c53c034 (before the holds) took 98.4 CPU minutes against 78.6, 1.25 times, and commit 26ed436 (with them) 122.0 against 84.9, 1.44 times, over the 1.3 allowed. These run folder times of the two pairings (minutes, each run beside the other) show where it went:

| Bench | c53c034 | 26ed436 | c4412f3 |
|---|---|---|---|
| linearity | 51.4 (4 corners) | 70.7 (5 corners) | 70.6 (5 corners) |
| dnl (3 samples) | 36.0 | 41.1 | 34.0 |
| top (4 corners) | 22.2 | 28.6 | 48.8 |
| octants | 10.0 | 12.3 | 11.8 |
| model | 26.7 | 23.5 | 21.8 |
| all others | 23.6 | 22.4 | 23.5 |

The fifth linearity corner is the row dnl_hot_fast. The holds add 128 PMOS to the per-unit array and 22 to the grouped one, and the top bench and the octant walk grew by 23 to 29% in folder time, more than the devices alone explain, so the holds' switching probably costs time steps too, which is not measured yet. The item is on the pending list (ci_cpu). What is left to cut lies in the locked rows' decks, which would each need a comparison at a coarser step at every corner first.

The top bench's four 180 degree steps (see Settling with the routed controller) then lengthened its run from 89 to 154 ns. Side by side with commit 5319d73, each with its own /tmp, commit c4412f3 took 138.5 CPU minutes against 86.4, 1.60 times; its folder times are the last column above. The OpenROAD flow now runs in `make all` and the flow bench reads its reports, so its minute of CPU moved out of the signoff run.

- The DNL deck (136 ns from the stage-3 ring) was compared at tt on the schematic of commit 948970b, in scratch runs of the deck that the linearity command writes, with the same netlist and one thread each: a 5 ps step with reltol 1e-4 took 30,390 time points and read a largest DNL of 1.8242 LSB, a 10 ps step took 19,725 points and read 1.8114 LSB, and a 10 ps step with reltol 1e-3 took 16,650 points and read 1.8132 LSB. Every step of codes 62 to 72 of the last setting lies within 0.015 LSB of the first, so the deck now runs at 10 ps and reltol 1e-3, with about 55% of the time points. The runs shared the machine with other simulations, so their CPU seconds (1326, 1080 and 750) only show the trend.
- The fresh-clone CI runs of commits 85fe6b5 and 27d5cfc took 249 and 262 CPU minutes on 8 cores (44 and 44.5 minutes of wall time), against 180. The overlap dummies put 256 more devices into every whole-circuit run, and the carry (ten seeds) and phase (three seeds) benches are new. Most of the time goes to the seven DNL decks, top at four corners and the octant walk, and design review case 27 lists what would close the budget.
- A profile of the first 12 ns of the DNL deck at tt (ngspice `rusage all`, schematic of commit aa86fd9) put 92% of the analysis time into loading the device models, 3.3 Newton iterations a time point, and 4% into factoring the matrix. So the solver matters little, and the time follows the number of devices times the Newton iterations.
- Scratch runs of the whole DNL deck at tt on the circuits of commit aa86fd9, one thread each on a shared machine, against the 10 ps, reltol 1e-3 deck with the sparse solver (866 CPU s):

| Setting | CPU s | Largest change of a DNL step |
|---|---|---|
| KLU in place of the sparse solver | 793 | 0.0000 LSB |
| KLU, 14 ps step | 599 | 0.033 LSB (code 63) |
| 20 ps step, either solver | 600 to 664 | 0.061 LSB (code 71) |
| KLU, 20 ps step, trapezoidal rule | 456 | 0.069 LSB (code 63) |
| KLU, parallel devices of the array merged | 536 | 0.0000 LSB |

  Only the two settings that change nothing were taken at first. Every deck except the jitter bench runs with KLU, which breaks .noise.
- The readout then took each output crossing from the cubic through four samples instead of a straight line between two (tests/test_phase.py holds a 60 ps tanh edge sampled every 14 ps to 0.03 ps, where a straight line misses by 0.3 ps). Against a fine run of the merged deck at tt (5 ps, reltol 1e-4, 30,367 time points, 825 CPU s), every DNL step of the 10 ps deck lies within 0.0106 LSB, of a 14 ps deck within 0.0125 LSB and of a 20 ps deck within 0.0325 LSB. The DNL deck now runs at 14 ps, which took 22% fewer time points and 17% fewer Newton iterations than 10 ps over its first 20 ns. The top bench and the octant walk, which start at the 3.47 GHz clock, stay at 10 ps.
- Looser absolute tolerances (abstol 1e-10 or 1e-9, vntol 1e-5 or 1e-4) read the same DNL steps within 0.0001 LSB but saved only 2 to 4% of the Newton iterations, so they were not taken.
- Over the first 20 ns of the DNL deck at tt, run side by side on one machine, the extracted array took 131 s of device load time against 71 s for the merged schematic (7148 against 4136 circuit equations), so a deck on the extracted array costs about 1.85 times as much.
- The 64 units hold 512 devices whose four nets are the same in every unit of a steering group or of the whole array: the capacitor devices on D and DB, and the overlap dummies on the outputs. `make netlist` writes build/sim/pi_array.spice, where `python3 -m ratiophase.netlist` flattens the units and merges each such set into one device with its m summed, 624 devices in place of 1088. Each unit's tail, switches and pairs keep their own instances and mismatch draws. A merged device takes one mismatch draw for its whole set, which only matters for devices that conduct, and these are either off or act as gate capacitors. The DNL deck reads the same steps to four decimals, and when pi_array is listed with its layout, signoff puts the extracted array in its place.
- The jitter bench spent 95% of its time in its two transients (code 0 and code 32, each 12.2 ns at 4 ps, 686 and 363 s of wall time in a scratch run of commit aa86fd9 at tt), and each noise run took 5 to 8 s. The steering now moves to code 32 at 12.25 ns in one transient of 18.6 ns, read from 16 ns, and the step is 10 ps. At tt the single transient at 4 ps read 1.013 ps against 1.016 ps (345 CPU s), and a 10 ps step in the old deck read every stage term within 0.3% of the 4 ps step.
- The top bench now holds code 352 for four updates before the step (design review case 22), 89 ns in place of 62, and the DNL deck holds code 61 for three updates (case 23), 142 ns in place of 136, where the tail after the last window was cut. The octant walk ends after its last window, 170 ns in place of 180.

- The fresh-clone CI run of commit 5400b3c took 26.8 minutes of wall time and 185.2 CPU minutes on 8 cores, still over 180. By the run folders' times the linearity deck took 10.2 CPU minutes a corner, top 9.2, the jitter bench 7.2, a dnl seed 9.3, the octant walk 16.5 and a phase seed 2.9. A local `signoff run` of the same circuits (commit 5c758de) took 148 CPU minutes for the ratiophase configuration alone. The octant walk, the jitter, phase and carry benches at a 14 ps step, each compared once with the finer setting, would give back about 10 minutes. The top bench, whose start figure at ss_hot lies within 0.02 LSB of its tolerance, should be compared at ss_hot before its step is touched.
- Scratch copies of the CI run's decks of commit 5400b3c, one thread each, compared a 14 ps step with the 10 ps of CI. The jitter bench at ss_hot read 1.4630 ps against 1.4612 ps (converter term 1.1965 against 1.1960 ps), so it can take 14 ps. The octant walk at tt moved no code's error by more than 0.057 LSB (worst 1.45 against 1.51 LSB), which its 4 LSB row can take. The top bench at ss_hot kept its start (38.684 ns) and drift, but its step error moved from 0.672 to 0.558 LSB and its settling figure from 1.579 to 1.398 LSB, so the top bench stays at 10 ps. The CPU seconds of these copies (976 s for the walk, 476 s for top and 525 s for jitter) ran beside other simulations and do not show the saving.
- A scratch copy of the CI run's DNL deck at ss_hot (commit 5400b3c, schematic with the drawn wiring) at 5 ps and reltol 1e-4 read every step within 0.0050 LSB of the 14 ps deck (the carry +0.9599 against +0.9626 LSB), in 1335 CPU seconds. ff_cold, with the fastest output edges, is not compared yet.

- The jitter bench is now a command, `python3 -m ratiophase.jitter` (tests/test_jitter.py). benches/jitter.sp still holds the whole bench, and the command runs its slope chain alone in one transient with KLU and its noise copies alone in a second deck with the sparse solver, handing over the levels and slopes that the transient sets. A scratch copy of the old single deck at tt spent 576 s of analysis on the transient with the noise copies in the circuit and 352 s without them, both with the sparse solver. The command at tt read 0.790 ps against 0.794 ps in the CI run of commit 5685c38, every stage term within 0.7%, in 111 CPU seconds. Its step is now 14 ps, as compared above.
- The decks that draw no mismatch (top, octants, linearity, jitter) now simulate build/sim/pi_array_groups.spice, where `python3 -m ratiophase.netlist --groups` writes the units of each steering group as one unit with m times the devices and their inner nets and wiring joined (147 devices in place of 624). Units of one group share all their ports and, without mismatch, their voltages, so only the wiring between two units of one group drops out. The dnl, carry, phase and sigma benches, which draw mismatch, keep every unit on its own, and the linearity command swaps the DNL deck's per-unit include for the grouped one (tests/test_linearity.py). Against the fresh-clone CI run of commit 880c8dc, which ran the per-unit array, the grouped array read every DNL step of the linearity bench within 0.0001 LSB at tt and ss_hot, the jitter estimate at ss_hot within 0.00001 ps, and the top bench at ss_hot the same start, step error and drift and a settling within 0.0001 LSB. The linearity deck took 5.3 to 5.5 minutes a corner against about 11.8, the top bench 4.8 against about 9.1 and the jitter bench 1.2 against about 3.5 at ss_hot (run folder times, other simulations beside them).
- The fresh-clone CI run of commit 880c8dc (every unit on its own in every deck) took 28.9 minutes of wall time and 190.4 CPU minutes, and that of commit 07e080a (grouped array in the decks without mismatch) 16.3 minutes and 106.3 CPU minutes, both on 8 cores with the same figures.
- The phase and carry benches now run at 14 ps. Against the 10 ps runs of the local `signoff run` of commit 53482ac, the phase bench read its three seeds at tt within 0.03 ps (26.385 against 26.398 ps for the worst) and the carry bench its ten seeds' sigma at ss_cold within 0.001 LSB (0.2908 against 0.2910 LSB).
- The octant walk now runs at 14 ps, as compared above, and the divider bench at 2 ps, which read every divider row at ss_hot within 0.01 ps and 0.02 mV of the 1 ps step (29 CPU seconds).

## Testbenches

- The first whole-circuit run stopped with a segmentation fault after 11 s. It loaded two Verilator libraries (the controller and a Verilog code source), and both carry the same symbols. The code source is now an XSPICE d_state machine stepped by UPD, with its sequences in tests/cases. A d_cosim code source under Icarus Verilog gave no output at all on this machine, so it was not used.

- A whole-circuit run gave a 2168 ps carrier period and a step error of 154 LSB. It had used a stale latch netlist with the new divider levels, because `signoff sim` does not build. Every run now starts after `make all`, as `bash tests/run` does.
- With the overlap dummies the jitter bench's converter never crossed inside its 5 to 7.6 ns window at ss_hot, because the interpolator output still carried an offset from its balanced start (+0.12 and −0.07 V peaks). The slopes are now read from 9.6 ns to 12.2 ns, where the output swings ±0.084 V.
- The jitter bench first divided the noise at the converter's first inverter outputs, held at their switching point, by the slope of a full edge there, and read about 2 ps. The small-signal gain at the switching point is far above the gain that an edge sees. Since the converter became two DC-coupled comparators, it is taken as its input-referred noise over its input slope, and the figures at its comparator and inverter outputs are printed only as upper bounds.
- At ss_hot the jitter bench's converter never switched inside the measured window, because its coupling capacitors still held the charge of the ring's start state. The deck starts the interpolator output balanced with `.ic`.

- The boundary testbench first ran under a 20-minute limit and was stopped at tt before it finished, because the overlap dummies add 256 devices to the array and took the deck from 13 to about 20 CPU minutes (32 at ss_hot). Its limit is now 60 minutes. A shorter start would cut it, but the bias nodes were still drifting then (see Bias settling), so the codes are read at the dnl deck's times. The bench has no row in CI, because four corners would cost 80 to 130 CPU minutes, and the dnl row judges the same steps on the whole circuit.

- A whole-circuit run took 13 to 22 minutes for 62 ns. ngspice cuts the truncation tolerance to 1 when XSPICE devices are present, and the 2 ps print step had become the largest step. The decks set `xtrtol=7` and a 5 ps step (10 ps for the 4 LSB function rows, which also use reltol 1e-3), about 2 times faster. KLU gave no gain here, because device evaluation takes nine tenths of the time.

## Tool traps

- Two builds that started KLayout with the kit's PCells at the same moment on one machine (two fresh-clone CI runs side by side) made one of them fail with "No such file or directory: '/tmp/bondpad_code_pre.py'", because the kit's PCell library writes that file into Python's temporary folder as it loads and removes it again. A run started a few minutes later passed. It came back when a local `signoff run` built a fault's layout while a second build ran in another copy ("via_stack_code_pre.py"). Runs side by side now each get a /tmp of their own (`unshare -m` with a tmpfs mounted on /tmp), as the CPU pairings of the idle source holds did. One CI at a time does not meet it.
- ngspice folds a continuation line to lower case before it joins it, quoted strings included. The command benches' decks kept the DNL deck's `.model code_source` line as written, with `state_file="$ROOT/..."` on its continuation line, so in a clone whose path had a capital letter (/work/ci-pairA) the linearity bench stopped with "D_STATE: failed to open state file", while signoff's own deck benches, which join continuation lines first, ran. ratiophase/decks.py now joins them too (tests/test_decks.py).
- `ln` is a function in ngspice expressions, so it cannot name a parameter.
- `option temp` must come after `reset` in a control block.
- Comparisons inside `let` failed, so the benches use `if` blocks.
- Vectors of an `op` plot are not visible after a `dc` analysis.
- d_cosim maps its first listed input to the most significant bit of the Verilog input vector, and likewise for outputs, so the instance lists each vector most significant bit first.
- A Verilator model in d_cosim never sees an asynchronous reset that is already low at time zero, because no falling edge occurs, and its outputs stay at zero until the first clock edge. The whole-circuit decks start with RSTN high and pull it low at 0.1 ns.
- A `save` list in a control block holds for every later analysis too, so a `noise` or `op` after the transient saves nothing ("no data saved for Noise analysis"). The jitter bench clears it with `delete all` before its noise runs.
- The input source named in a `noise` command needs an AC value, or the analysis is aborted.
- KLayout in batch mode (`klayout -zz -r`) ends with exit code 0 and prints nothing when the script raises SystemExit with a message, so the layout script raises RuntimeError, which fails make.
- `$&vector` gives six significant digits, and `set $name = "$&$name"` does not expand, so each kept value is set on its own line.
