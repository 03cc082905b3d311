# Design notes

Each design failure met while building ratiophase, with its cause and the fix. Every figure here is from a transistor-level schematic simulation (no layout is extracted yet) at tt unless a corner is named, made either by the block's own bench under `signoff sim signoff/ratiophase.toml BENCH` or by a scratch deck around that block while it was designed. The figures of the full sign-off run are in README.md.

## Bias reference

- The first beta-multiplier sizing gave 35 to 60 uA. The PMOS mirror was too small and in deep strong inversion. The PMOS mirror became 24/2 and the NMOS 4/2, with 450 um of rsil.
- On the 100 us ramp the reference starts by itself through subthreshold conduction, even with the start-up device's supply grounded, so that ramp never exercised the start-up device. The start-up bench now also holds the reference's NMOS gate at VSS through each ramp and releases it once the supply has settled, in one copy with the start-up device and one without.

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

## Divider

- The first latch (0.1 mA units, 2.5 kohm loads, 3 um pairs) left stages 1 and 2 balanced with a few mV of output, and the ring ran on its own at a 1559 ps period. The cross-coupled loop gain was below 1 at a 0.25 V swing. The units became 0.15 mA with 2.67 kohm loads (0.4 V) and 4 um pairs.
- With 3.75 um clock devices the divider drew 3.95 mA, because the hard-driven clock pairs of stage 2 and the ring rectify their clock. They were cut to 3 um (3.04 mA).
- At ff_cold rsil is about 0.68 of nominal, so stage 1 gave only 0.10 V differential peak and could not clock stage 2. Wider cross pairs or 3.2 kohm loads fixed ff_cold but made stage 1 run on its own at ss_hot. The fix was 6 um clock devices on a 2 um diode, for deeper clock modulation, with 45 fF coupling capacitors. The divider then draws 3.54 mA at tt against its 3.2 mA share of the power budget.
- Coupling capacitors of 15 fF were worse at every corner, because the clock that reaches the gate is the main margin.
- The ring bench read 4.2 ps of spacing error when measured from 10 ns, because the coupling capacitors were still settling. It measures from 20 ns.

## Buffers, multiplexers and interpolator

- The first filter reached a third harmonic of -28.9 dB but left only 28 mV of rail (0.07 mV/ps), because the buffer filter and the rail were both over-filtered and the multiplexer gain was low. The buffer load became 1 kohm with a 4 kohm rppd into the multiplexer gates, the rail 400 ohm with no fixed capacitor, and the multiplexer pairs 16/0.25 um.
- At ff_cold rsil falls about 30% and the third harmonic loses about 3 dB, so the rail was designed to about -31 dB at tt. The second pole uses rppd, which drifts little with temperature.
- The rail load depended on the code, because a conducting unit pair presents about 20 fF of gate capacitance and an idle one about 3 fF. Rail A's crossing moved 204 to 218 ps between 0 and 64 units, which gave -13 to -20 LSB of mid-octant INL. Every unit now carries a 1 x 1.7 um capacitor transistor on each rail, tied to the other steering line, and the rail crossing moves less than 1 ps at tt (3 ps at ss_hot).
- The idle rail leaked into the output through the pairs' gate-drain overlap and gave a 2.48 LSB step at 63 to 64. A 170 fF capacitor from each rail to the output of the same polarity neutralises it (swept: 86 fF gave 1.70, 170 fF 1.28, 340 fF 1.45 LSB). The step is 0.85 LSB after the fixes below, against about 0.90 for ideal sine rails. These capacitors are cap_cmim and do not track the overlap capacitance over corners. They were later replaced by overlap dummies in the unit (see Octant boundary).
- The select switches dropped 69 mV at 20 um and were widened to 40 um.
- The unit current was 29 uA instead of 25, because the tail drains sit 0.1 V above the diode. The interpolator's diode became 20 um wide, which took its current from 1.87 to 1.58 mA.
- The capacitor transistors loaded D and DB and stretched the steering overlap to 1.19 ns. Stronger pull-downs (1/0.25 um) bring it to 463 ps.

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

All of these were scratch decks of one converter on a 0.15 V differential sine through 300 ohm into 50 fF at tt (schematic). The level converter is unchanged.

- An rsil-loaded preamplifier ahead of the comparators gave 474 to 818 ps instead of 443 ps. A kilo-ohm of rsil carries 20 to 30 fF of its own, and at the preamplifier's higher output common mode the comparator pairs sat in triode under their mirror diode.
- A clamp resistor of 4 to 8 kohm (rppd) between each mirror diode and the comparator output gave 515 to 690 ps. It held the output swing around the diode voltage, about 0.2 V under the following inverter's threshold.
- A resistive-feedback inverter on each comparator output gave 519 ps, because a 1/0.5 um inverter cannot absorb 120 uA.
- A pair with a PMOS diode and cross-coupled load into inverters gave 379 to 420 ps with −2.8 to −3.6 ps for 3% more slope. Two rsil stages ahead of it halved the slope term (−1.9 ps) and the common-mode term (0.9 ps), at 490 ps and 0.50 mA.

A converter several times faster needs a linear gain of ten or more before the first nonlinear stage within about 0.1 ns, which the rsil loads and about 0.3 mA per instance did not give. This stays open.

## Whole circuit

- With the overlap dummies and the select-matched multiplexer inputs (commit 4735ad2), the linearity bench at tt reads 0.36 LSB of DNL over codes 61 to 72 (schematic), at code 63, and the DNL of codes 62 to 64 is −0.18, −0.36 and −0.26 LSB. It was 1.82 LSB before. The rest follows the converter's delay (see Octant boundary).
- At ss_hot the same bench reads 0.60 LSB, at code 62 (+0.60, the binary carry from 61 to 62) and code 63 (−0.31). Codes 64 to 72 lie within 0.28 LSB.
- The full sign-off run (README.md) reads 1.82 LSB of DNL at tt and 5.57 LSB at ss_hot, almost all of it at the step from code 63 to 64, where the phase moves back instead of forward. There multiplexer A changes input while it carries no unit, but its rail still reaches the output through the idle unit pairs' overlap capacitance and the 170 fF neutralising capacitors, which were tuned at tt on static codes and do not track over corners. This is not fixed yet and is listed in signoff/pending. A neutraliser built from matched dummy transistors, or a rail that is quiet while its multiplexer changes input, are the candidates.

## Jitter

- The estimate at tt was 0.91 ps and at ss_hot 1.66 ps (jitter bench before the converter change). The amplitude buffer is seven times its 0.1 ps budget: its 249 uV is the kT/C of each 4.7 kohm output rppd on about 130 fF of bus, and the two-pole filter leaves only about 0.13 V peak on that bus (0.35 mV/ps). The multiplexer is two to three and a half times its 0.2 ps budget, because the shaped rail swings only about 0.1 V peak at tt and 64 mV at ss_hot. Both need more swing at the same poles, traded against the third-harmonic row.
- The boundary repairs cost jitter. At ss_hot (jitter bench, schematic, after commit 4735ad2) the estimate is 1.95 ps against 1.61 ps before: buffer 0.99, multiplexer 0.81, interpolator 0.80 and converter 1.23 ps, divider 0.16 ps. The select-matched capacitors add a constant load of about three capacitors to every bus line, which lowers the bus and rail slopes (0.253 and 0.153 mV/ps), and the interpolator output lost the in-phase feedforward of the old neutralisers, so its slope at the crossing is 0.236 mV/ps at code 0. The bench's window also moved from 5 to 9.6 ns (see Testbenches), so part of the change may come from the later reading. A converter that needs less input slope, and more buffer current for the added bus load, are the next steps.
- Case 7 of the design review does not hold for this interpolator. At the mid-octant crossing the rails are only about ±54 mV (tt) and ±27 mV (ss_hot) apart, so the 1.4 um long unit pairs are far from switched, the noise equals that at code 0, and code 0 is the worse case because its slope is lower. Both are still run.

## Testbenches

- The first whole-circuit run stopped with a segmentation fault after 11 s. It loaded two Verilator libraries (the controller and a Verilog code source), and both carry the same symbols. The code source is now an XSPICE d_state machine stepped by UPD, with its sequences in tests/cases. A d_cosim code source under Icarus Verilog gave no output at all on this machine, so it was not used.

- A whole-circuit run gave a 2168 ps carrier period and a step error of 154 LSB. It had used a stale latch netlist with the new divider levels, because `signoff sim` does not build. Every run now starts after `make all`, as `bash tests/run` does.
- With the overlap dummies the jitter bench's converter never crossed inside its 5 to 7.6 ns window at ss_hot, because the interpolator output still carried an offset from its balanced start (+0.12 and −0.07 V peaks). The slopes are now read from 9.6 ns to 12.2 ns, where the output swings ±0.084 V.
- The jitter bench first divided the noise at the converter's first inverter outputs, held at their switching point, by the slope of a full edge there, and read about 2 ps. The small-signal gain at the switching point is far above the gain that an edge sees. Since the converter became two DC-coupled comparators, it is taken as its input-referred noise over its input slope, and the figures at its comparator and inverter outputs are printed only as upper bounds.
- At ss_hot the jitter bench's converter never switched inside the measured window, because its coupling capacitors still held the charge of the ring's start state. The deck starts the interpolator output balanced with `.ic`.

- The boundary testbench first ran under a 20-minute limit and was stopped at tt before it finished, because the overlap dummies add 256 devices to the array and took the deck from 13 to about 20 CPU minutes (32 at ss_hot). Its limit is now 60 minutes. A shorter start would cut it, but the bias nodes are still drifting then (see the plan's Bias settling), so the codes are read at the dnl deck's times.

- A whole-circuit run took 13 to 22 minutes for 62 ns. ngspice cuts the truncation tolerance to 1 when XSPICE devices are present, and the 2 ps print step had become the largest step. The decks set `xtrtol=7` and a 5 ps step (10 ps for the 4 LSB function rows, which also use reltol 1e-3), about 2 times faster. KLU gave no gain here, because device evaluation takes nine tenths of the time.

## Tool traps

- `ln` is a function in ngspice expressions, so it cannot name a parameter.
- `option temp` must come after `reset` in a control block.
- Comparisons inside `let` failed, so the benches use `if` blocks.
- Vectors of an `op` plot are not visible after a `dc` analysis.
- d_cosim maps its first listed input to the most significant bit of the Verilog input vector, and likewise for outputs, so the instance lists each vector most significant bit first.
- A Verilator model in d_cosim never sees an asynchronous reset that is already low at time zero, because no falling edge occurs, and its outputs stay at zero until the first clock edge. The whole-circuit decks start with RSTN high and pull it low at 0.1 ns.
- A `save` list in a control block holds for every later analysis too, so a `noise` or `op` after the transient saves nothing ("no data saved for Noise analysis"). The jitter bench clears it with `delete all` before its noise runs.
- The input source named in a `noise` command needs an AC value, or the analysis is aborted.
- `$&vector` gives six significant digits, and `set $name = "$&$name"` does not expand, so each kept value is set on its own line.
