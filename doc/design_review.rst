Design review
=============

The plan was reviewed before any design work, with only the specification, the
plan and its locked rows to go on. Concrete cases were worked through it, and
only faults that a failing case could show were kept. The plan was changed for
each one. A second reading of the plan, with nothing simulated, added cases 10
to 12.

Each case names the test or run that covers it. A ``signoff sim`` line runs
with ``signoff sim signoff/ratiophase.toml BENCH --corner CORNER``, and a row
runs in every ``signoff run signoff/ratiophase.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The interpolation budget assumed sine rails, but first-cut rails with 35 to
       100 ps time constants against the 288 ps phase spacing move the crossing only
       0.1 to 0.4 LSB per unit, which gives about -0.7 LSB of DNL at every code from
       61 to 72 and 18 to 27 LSB of INL at code 32.
     - serious
     - The multiplexer output is a shaped rail, a designed low-pass node whose third
       harmonic is at least 26 dB under the fundamental at every corner. The model
       takes the measured rail waveform.
     - row ``rail_h3`` (the model bench's rail deck), the ``octants`` walk over mid-octant codes,
       rows ``dnl`` and ``dnl_mismatch``
   * - 2
     - Phases read against the input clock are known only modulo 288 ps, one octant.
       The octant walk, the 256-code step and a netlist with multiplexer inputs 4 and
       6 swapped would all read no error.
     - serious
     - Crossings are read against an ideal 434 MHz grid, relative to the run's first
       code, and unwrapped modulo 2304 ps against each code's ideal phase.
     - ``tests/test_phase.py`` (288 ps reads 64.0 LSB, 1152 ps reads 256.0 LSB, the
       swap moves code 352 by 64 LSB), rows ``function`` and ``function_tt``
   * - 3
     - At ss_cold a latch with a tail needs about 1.02 V under a 0.95 V common mode,
       which leaves the clock pair about 30 mV while it is driven by only ±75 mV.
     - serious
     - Tail-less latch with the clock pair's sources at VSS, the clock AC-coupled
       through cap_cmim and biased through rppd from a diode fed by the bias cell.
     - ``signoff sim`` of bench ``divider`` at ss_cold with the 300 mV clock, row
       ``function`` at ss_cold
   * - 4
     - The unit tail was sized with the A_VT of 27 C, which gives 2.8% at 27 C and
       more when cold, and the DNL budget left out pair offset and had no margin.
     - serious
     - Unit tail of at least 25 um² for 1.5% at -40 C, pair devices of at least
       3 um², and DNL budgeted at ss_cold with random terms in quadrature. The sigma
       bench biases from a diode of at least 8 units and reads each unit against the
       array's mean unit.
     - rows ``unit_sigma`` and ``dnl_mismatch``
   * - 5
     - The whole circuit is about 890 MOS, so a 130 ns transient with its 3.472 GHz
       node takes 15 to 31 minutes on one thread, and the planned runs would reach
       signoff's 30-minute time-out.
     - serious
     - Only ``top`` and ``octants`` run the whole circuit, ``octants`` at the
       typical corner alone. The DNL deck starts at the stage-3 ring. Long benches
       set ``minutes`` and their run times are recorded.
     - run times in README.md, CI wall time
   * - 6
     - The power row says logic included, but the logic runs in d_cosim and draws no
       current, so the row can never fail because of it.
     - moderate
     - The top bench adds OpenSTA's power of the synthesised phase_ctrl at that
       corner's Liberty and 434 MHz, labelled an estimate.
     - row ``power``, ``make logic-power``
   * - 7
     - At the interpolator's balanced point each tail's noise splits and cancels, but
       at a mid-octant crossing the pairs are nearly switched and the tail noise
       passes whole, about 0.18 ps more.
     - moderate
     - The interpolator's .noise runs at the rail levels of a mid-octant crossing and
       at code 0, and the worse is taken. The budget counts the slope lost at ss_hot.
       With the shaped rails the mid-octant rails are only about ±54 mV apart at tt
       (jitter bench, schematic),
       so the unit pairs are far from switched and code 0 is the worse case.
     - row ``jitter``
   * - 8
     - The start-up row had only a floor of 10 uA, so a start-up device that never
       turns off passed.
     - moderate
     - The reference is held to 10 to 40 uA, and the start-up device's own current to
       0.2 uA after start.
     - rows ``startup`` and ``startup_release``
   * - 9
     - DNL normalised to the mean step of codes 61 to 72 hides a uniform compression
       of every step.
     - moderate
     - DNL is normalised to the ideal 4.50 ps.
     - ``tests/test_phase.py`` (``test_dnl_is_normalised_to_the_ideal_lsb``), rows
       ``dnl`` and ``dnl_mismatch``
   * - 10
     - A square current into one RC pole leaves the third harmonic at no less than
       1/9 of the fundamental (19 dB down) for any time constant, and a time constant
       long enough to help bows mid-octant INL (3.4 LSB at 0.67 ns) and cuts the rail
       slope.
     - serious
     - A second pole ahead of the rail, so the rail is filtered twice. The amplitude
       buffer output is the first pole and feeds multiplexer pairs that stay linear,
       and the rail is the second.
     - row ``rail_h3`` (the model bench's rail deck) at every corner
   * - 11
     - Pair offset was budgeted at an unfiltered slope. At the filtered slope of
       0.39 mV/ps at ss_cold, 15 units changing pairs at the thermometer carry give
       0.11 LSB sigma from one rail alone, so systematic error plus 3 sigma can pass
       0.5 LSB while three fixed seeds still pass.
     - serious
     - Pair offsets of both rails are budgeted at the filtered slope, and pair area
       and multiplexer current are scaled together.
     - row ``dnl_mismatch``; the block mismatch run of the rails and unit pairs is
       still to come (``rail_mismatch`` in signoff/pending)
   * - 12
     - The model takes its eight phases from block runs without mismatch, so divider,
       buffer and multiplexer mismatch, which reflected coding turns into INL, is never
       tested. A 2 sigma chip reaches about 4.1 LSB while the row reads 1.3.
     - serious
     - The eight-phase parameter bench runs through the dividers, buffers and
       multiplexers with fixed-seed mismatch at each corner, and the 3 sigma spacing
       error goes into the model.
     - row ``model_inl``, still to come with the model (``model`` and
       ``phase_mismatch`` in signoff/pending)

Review of the amended plan
--------------------------

The first landing's schematic figures at four corners changed the plan's
budgets and added bias settling, the octant-boundary step, the drawn core, the
phase model and the CPU plan. The amended plan was read again with only the
specification, the plan and those figures, and cases were worked by hand with
nothing simulated. Cases 13 to 21 are the faults that came with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Bringing the buffer, multiplexer and converter jitter terms to 0.4, 0.35 and
       0.5 ps at ss_hot at the best 1/I scaling roughly doubles their currents,
       about 7 mW more and 21 mW at tt. There is no headroom left for more swing per
       pair, and the interpolator's 0.66 ps was left out of the repair.
     - serious
     - Recover the slow corner's lost bias current first, with a beta-multiplier
       resistor that mixes rsil and rppd. Budget each stage from its measured
       picoseconds per milliampere at ss_hot, raise the rail amplitude as the common
       lever, and change the twice-filtered bus if 18 mW at tt cannot hold 1.0 ps.
     - rows ``jitter`` and ``power``; the picoseconds per milliampere of each stage
       are recorded in doc/design_notes.md
   * - 14
     - The random DNL at the thermometer carry was booked at 0.2 LSB. The tail term
       of 0.056 is one sigma, and 30 pair offsets of 3.1 mV at a 0.38 mV/ps rail give
       0.47 LSB at 3 sigma, so the random term alone is about 0.5 LSB.
     - serious
     - Budget the term at its computed size and bring it to 0.25 LSB at 3 sigma by
       rail slope and pair area together, both priced as multiplexer current.
     - row ``carry_mismatch`` (bench ``carry``, ss_cold, ten fixed seeds), row
       ``dnl_mismatch``
   * - 15
     - An off dummy neutraliser is a capacitive path that pulls codes 63 and 65
       alike, so it cannot move the step. The interp bench with ideal phases, ideal
       bias and a stand-in converter reads about -0.15 LSB where the ring-driven DNL
       deck reads -1.82, so most of the path lies outside pi_unit.
     - serious
     - Reproduce the step on a block bench with the real converter and phases from
       the ring, probe the suspects while multiplexer A changes input, and mend the
       path where it arises.
     - the ``boundary`` bench at tt and ss_hot, rows ``dnl`` and ``dnl_mismatch``
   * - 16
     - A 2 ns rule for every bias node cannot be met. A diode carrying one eighth of
       the tails' current still gives 7.7 ns at tt and 14 ns at ss_hot, a follower
       fast enough costs about 3 mA and forms a loop with about 24 degrees of margin,
       and the bias cell's own gate node is near 17 ns. A 180 degree step moves no
       unit, so the settling row never sees a unit's kick.
     - serious
     - Size each large node against the charge that kicks it and write both beside
       its devices. Hold start-up (running clock to a phase within 0.1 LSB) to 40 ns
       in its own row, read held phases only after it, and give any helper loop a
       stability row.
     - rows ``start``, ``drift`` and ``settling`` on the ``top`` bench
   * - 17
     - The CPU table did not close. With four planted faults it passed the cap, top
       and octants run from CKP/CKN at about 7 CPU seconds per simulated
       nanosecond, and the DNL deck grows with extraction and a longer start.
     - serious
     - Budget each deck from its measured CPU seconds per simulated nanosecond, and
       bring the DNL deck to about 8 minutes with a coarser step that one corner
       shows within 0.02 LSB of the fine one. Benches still share no results.
     - CI's CPU minutes in README.md, the step comparison in doc/design_notes.md
   * - 18
     - The model used one rail waveform for every load, but the rail's pole follows
       the count of active pairs (a rail crossing moved by 3 ps at ss_hot between 0
       and 64 units), which shifts DNL by about 0.2 LSB and INL by over 1 LSB.
     - moderate
     - Rail waveforms at 0, 32 and 64 active pairs, interpolated on the count.
     - done: the model bench measures the rails at 0, 32 and 64 active pairs
       and the model interpolates on the count (tests/test_model.py); rows
       ``model_agreement`` and ``model_inl``
   * - 19
     - The model's idle-rail term existed only when a rail was empty, while the
       data show a shift of every code of the octant. Fitted at 63 and 64 it reads
       +1.8 LSB at the step from 64 to 65.
     - moderate
     - The coupling term is weighted by the number of idle pairs on each rail.
     - done: the coupling term weights each rail by the idle pairs on it
       (tests/test_model.py, tests/test_characterise.py); row ``model_agreement``
   * - 20
     - The centroid rule could not be drawn. With the groups of 8 and 4
       point-symmetric, the four centre cells form two point-symmetric pairs, so the
       group of 1 and the extra unit cannot sit side by side with the group of 2
       centred.
     - moderate
     - The group of 2 takes (3, 3) and (4, 4), and the group of 1 and the extra unit
       take (3, 4) and (4, 3).
     - the placement table of layout/pi_array.py, LVS of signoff/pi_array.toml
   * - 21
     - The sigma row was read as one unit's single draw. It is a sigma over 30
       fixed-seed samples, but a slip in any other unit moves it by only 1/64.
     - moderate, partly wrong
     - No change. The sigma bench may print every unit's ratio in each sample.
     - row ``unit_sigma`` on both configurations

Review of the repairs
---------------------

The repairs below changed the architecture: overlap dummies in every unit in
place of the neutralising capacitors, select-matched capacitors on the
multiplexer inputs, a bias resistor of rsil and rppd, a local eight-times
mirror for the unit bias, sixteen diode units at 320 uA for the clock-pair
bias, split ring latches, the start, drift, carry and phase rows, the DNL deck
at a coarser step, and the drawn array. They were read again with only the
specification, the plan and a list of the changes with their schematic
figures, by hand and with nothing simulated. Each case below came with a
failing case worked out in numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The top bench runs 352, 96, 352, 352, 352 in 62 ns, so the step back to 352
       lands near 27 ns, inside the 40 ns that ``start`` allows, and the readout
       skips only two carrier cycles after it. Every corner's start (35.2 to
       40.7 ns) falls 8 to 14 ns after the step, where the step's own tail first
       stays within 0.1 LSB, so ``start`` measures the step and not start-up. At
       ss_hot ``settling`` is withheld as read before start and so has no figure.
     - serious
     - Hold 352 for four updates, read start and drift on that unbroken hold,
       then step from 96 to 352 and hold two more updates (about 75 ns, a fifth
       more CPU), and print the settling figure whatever start reads.
     - top bench: code 352 is held for four updates, ``start`` reads only that
       hold against the run's last edge and needs three edges on it, then 96 for
       one update and 352 for three (89 ns). ``signoff sim`` top at ss_hot (commit
       6491fc0, schematic) reads start 38.5 ns, settling 0.72 LSB and drift
       0.002 LSB, and at ss_cold 30.5 ns, 0.087 LSB and 0.003 LSB. The settling
       figure at ss_hot is the step's own response (48.8, 5.7 and 0.72 LSB on the
       three edges after the switch), and ``settling`` stays in signoff/pending
   * - 23
     - The DNL deck reads codes 61 and 62 near 26 and 35 ns, before the 40 ns
       start bound. At ss_hot the worst DNL (+0.60 LSB, schematic, old bias nodes)
       is the step from 61 to 62, which moves three units, while the 15-unit
       carry and codes 64 to 72 stay within 0.28 LSB.
     - serious
     - Hold code 61 from the start until after 40 ns, two more updates on the
       136 ns deck (about 14% more CPU), and compare the step from 61 to 62 at
       ss_hot.
     - DNL deck: code 61 is held for three updates (142 ns). ``signoff sim``
       linearity (commit 6491fc0, schematic) reads 0.263 LSB at ss_hot (the step
       from 61 to 62 is now -0.20 LSB) and 0.480 LSB at ss_cold; row ``dnl``
   * - 24
     - The 0.44 LSB boundary step at ss_cold is a schematic figure with 40 fF
       wire estimates and the all-rsil bias. The converter's delay falls 1.44 to
       1.48 ps a code as the input slope rises 0.8% a code. On the extracted
       array (rail slope 0.246 against 0.32 mV/ps) and with the mixed bias
       (14.3 against 16.1 uA at ss_cold) that becomes about 2.2 ps a code, so the
       step from 63 to 64 reads about 1.8 ps and the DNL about -0.59 LSB.
     - serious
     - A converter whose delay does not follow its input slope, with a linear
       gain of about ten ahead of the comparators, or rail slope given back at
       ss_cold.
     - row ``dnl`` at ss_cold on the extracted array, run by CI
   * - 25
     - The phase row first took the spacing error within each multiplexer and
       only printed the offset between them (about 17 ps at tt). Multiplexer A
       carries the even phases and B the odd ones, so that offset alternates the
       octants' spans by ±δ, an INL of ±δ/2 (±1.9 LSB at 17 ps). The bench drives
       the ring from ideal I and Q, so stage 2's I/Q skew, which makes exactly such
       an offset, never enters the row.
     - moderate
     - The row now judges all eight phases with the offset included, and prints
       the offset and the error within each multiplexer apart. Driving the ring
       from stage 2 with mismatch is still to come.
     - row ``phase_spacing``; stage 2 in the phase bench is not built yet
   * - 26
     - ``carry_mismatch`` takes the sigma of ten samples, an estimate that itself
       spreads by about 24%. A true sigma of 0.100 LSB passes with probability
       0.29, and one of 0.067 LSB fails with probability 0.12.
     - moderate
     - Thirty samples, or ten samples held to 0.057 LSB, the sample sigma whose
       90% upper bound is 0.0833 LSB.
     - not done yet: the row misses by four times today, and its samples stay at
       ten for CPU time
   * - 27
     - CPU time does not close. The repairs took a ring-to-output deck from 13 to
       20 CPU minutes at tt and 32 at ss_hot, so the seven DNL runs take about
       145 CPU minutes, top at four corners about 51 and octants about 40, which
       alone pass the 180 minutes that CI may take.
     - serious
     - Budget each deck from its measured CPU seconds per simulated nanosecond at
       ss_hot with the repairs in, cut simulated time rather than time points, and
       note that the 64 copies of each overlap dummy share their four nets.
     - The decks simulate the array with its 512 capacitor devices and overlap
       dummies merged into 48 (``python3 -m ratiophase.netlist``, tests in
       ``tests/test_netlist.py``), run KLU, and the jitter bench runs one
       transient at 10 ps. The DNL deck reads the same steps to four decimals in
       62% of the CPU time (doc/design_notes.md, CPU). The fresh-clone CI run of
       commit 5400b3c took 185.2 CPU minutes, still over 180; the grouped array
       in the decks without mismatch then took it to 106.3 (commit 07e080a), and
       the model landing's CI took 112.9 CPU minutes alone (commit 1e642eb)
   * - 28
     - The jitter bench holds the clock-pair gates of ring latch A1 with ideal
       sources, so the noise of the clock-pair bias VB never enters the estimate,
       while the divider's delay moves 2.7 ps per mV of VB. The reference's
       current noise copied into the 320 uA diode gives about 90 uV rms on VB by
       estimate, about 0.24 ps, three times the bench's divider term.
     - moderate
     - A .noise run of the bias cell and the VB diode with VB as output,
       integrated from 10 kHz to 1 GHz and multiplied by the measured picoseconds
       per millivolt, printed as its own term of the sum.
     - done: the jitter bench prints ``stage_clock_bias_ps``, from a .noise of
       the bias cell, the ring's diode and all 40 gate-bias branches with VB as
       the output and a divider pair 1 mV apart in VB, 0.163 ps at ss_hot and
       0.917 ps in all (``signoff sim`` of commit d51beac, schematic); the
       gate-bias resistors' own noise on each clock gate is in no term yet
       (``clock_gate_noise`` in signoff/pending)

The next changes were the level converter's two preamplifier stages, the
faster phase bus (1.35 kohm second pole and 8/0.26 um buffer pairs), the
multiplexer inputs at 16/0.13 um, and the decks' array: the schematic with its
parallel devices merged and the drawn wiring from the extraction lumped between
its ports, in place of the extracted array. The benches changed too: top holds
352 through start-up, the DNL deck holds 61 for three updates at a 14 ps step,
and the jitter bench reads both codes in one transient. They were read with the
specification, the plan, the list of changes and a few figures, by a reviewer
who had no part in them. The reviewer ran no simulation and read stored
waveforms of earlier runs with the project's readout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The locked rows dnl, dnl_mismatch and unit_sigma name the extracted
       array, but the decks simulate the schematic with lumped port-to-port
       wiring. The lumping counts a port's capacitance to a net inside a unit
       to ground, which flips imbalances that the extraction holds: BN takes
       44.5 fF more than BP to ground in the lumped netlist, while BP is 25 fF
       heavier to true ground in the extraction, and OUTN 13 fF more than OUTP
       against OUTP 17 fF heavier in the extraction. VBN's 69 fF to the tail
       drains becomes a capacitor to ground.
     - serious
     - Run the linearity command and unit_sigma on the extracted array (about 23
       CPU minutes more at four corners), keep the lumped array for the other
       decks and name it so, and compare lumped against extracted once at tt.
     - done in part: the simulation netlist now gives each inner net of a drawn
       unit to a schematic unit of its group (tests/test_netlist.py), and on the
       linearity bench it read every DNL step within 0.035 LSB of the extracted
       array at tt and 0.063 LSB at ss_hot (doc/design_notes.md, Drawn unit
       array). The rows still run on that netlist, not on the extracted array:
       ``pi_array_layout`` in signoff/pending
   * - 30
     - With the drawn rail wiring the 180 degree step at ss_hot reads 42.96,
       8.18 and 1.58 LSB on its three edges, a time constant of about 1.40 ns
       against 1.09 ns with the 40 fF estimates. Reaching 0.5 LSB on the third
       edge needs 1.03 ns or less, 27% shorter, not the 5 to 10% first noted.
     - serious
     - Less rail wiring in the drawing, or multiplexer loads about 27% lower with
       about 37% more current (about 1.1 mW at tt), with the rail third harmonic
       checked at ff_cold, where 1.5 dB is left.
     - done: with the rail trees on Metal5 (each rail 402 to 458 fF against 578 to
       613 fF) and the steering driver, which also drives the selects, sized for
       its load, the top bench reads 0.338 LSB at ss_hot (local ``signoff run`` of
       commit 53482ac)
   * - 31
     - The jitter row, met with the 40 fF estimates, reads 1.43 ps at ss_cold with
       the drawn wiring, 1.20 ps of it the converter. The bench reads the
       converter's input slope as 0.246 mV/ps at ss_cold, while the notes give
       0.10 mV/ps on the extracted array before the faster bus. The slopes are
       read at 9.6 to 12.2 ns and 16 to 18.6 ns, before the 23.6 ns start, and
       the single transient was compared with two at tt only.
     - serious
     - Save PIP and PIN in one top run at ss_cold and reconcile the slopes, read
       the jitter slopes after start-up, then raise the converter's input slope
       or lower its first pair's noise.
     - done: the output converter level_out and the lighter drawn outputs take
       the estimate to 0.905 ps at ss_hot and 0.873 ps at ss_cold, with the slopes
       still read before start (local ``signoff run`` of commit 53482ac)
   * - 32
     - The third hold of code 61 in the DNL deck still moves: its held phase
       changed by 0.15 LSB (ss_hot) and 0.14 LSB (ss_cold) between the last two
       holds, and 61 is read at 38.2 ns, before the 40 ns start bound, which
       carries about 0.025 LSB into the step from 61 to 62.
     - moderate
     - A fourth hold of 61 (6.5% more CPU), or a readout that fails a run whose
       last two holds of 61 differ by more than 0.02 LSB.
     - not done yet
   * - 33
     - Start at ss_hot reads 38.7 ns with a 12 ns plateau of 0.12 to 0.16 LSB before
       it, and the two edges that end it read 0.085 and 0.083 LSB, within 0.017
       LSB of the tolerance. The deck runs at reltol 1e-3, which moved DNL steps
       by about 0.015 LSB, and the reference is one edge of a two-cycle pattern
       of about 0.02 LSB.
     - moderate
     - Find the node behind the plateau, check start once at reltol 1e-4, and take
       the mean of the last few edges as the reference.
     - not done as proposed; start now reads 31.6 ns at ss_hot and 32.7 ns at
       ss_cold (local ``signoff run`` of commit 53482ac), 7 ns inside its bound
   * - 34
     - Multiplexer inputs at 16/0.13 um have 1.39 times the offset of 16/0.25 um,
       about 17 ps a phase against 12 ps at 4.4 ps per mV, and the lighter bus
       load lifts the bus's second pole where the rail third harmonic has 1.5 dB
       left at ff_cold. Scaled to today's rail slope the carry figure still needs
       1.44 times more slope.
     - moderate
     - Keep 0.25 um or go wider, and reach the carry row through the unit pairs,
       an AC-coupled or fully switching multiplexer.
     - done: a local ``signoff run`` of commit 38b736e read rail_h3 at -25.83 dB
       at ff_cold with the 0.13 um inputs, so they went back to 16/0.25 um
       (-28.12 dB in the run of commit 5c758de); rows ``phase_spacing``,
       ``rail_h3`` and ``carry_mismatch``
   * - 35
     - The 14 ps DNL step was compared with the fine run at tt only, on the circuit
       before the preamplifiers and the drawn wiring, while the margin at ss_hot
       is about 0.1 LSB and the readout's test edge (60 ps) is slower than the
       output edges at ff_cold.
     - minor
     - One recorded comparison of 5 ps at reltol 1e-4 against 14 ps at ss_hot and
       at ff_cold.
     - at ss_hot: every step within 0.0050 LSB (scratch copy of the CI run's deck
       of commit 5400b3c, doc/design_notes.md, CPU); ff_cold not done yet
   * - 36
     - The level bench's interpolator stand-in is a purely differential sine on
       balanced loads, so level_duty and level_settle cannot show whether the
       DC-coupled preamplifiers reject the common mode that carries the idle
       rail, which was the octant-boundary fault.
     - minor
     - Add a common-mode ripple at twice the carrier, with its phase stepped, and
       the drawn output imbalance to the stand-in, and print the delay change per
       mV of common mode.
     - not done yet; the DNL deck's step from 63 to 64 shows it on the whole
       circuit

The next changes were the output converter level_out, a separate cell on the
interpolator output only, the steering driver sized for the drawn steering
lines (also used as the multiplexers' select drivers), the array redrawn with
its rail trees on Metal5 and VBN's trunk between D0 and DB0, the simulation
netlist with every inner net of a drawn unit matched to the schematic, and the
jitter bench as two decks. They were read with the specification, the plan, the
diff and the design notes by a reviewer who had no part in them. The reviewer
ran no simulation and read the logs of earlier local runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The eight select drivers are steering drivers, whose outputs went from
       2/0.13 um against a 1/0.25 um stack to 12/0.13 um against a 12/0.25 um
       stack. Into one multiplexer select (about 0.1 pF) both edges now take
       tens of picoseconds, so the time in which the old and the new select are
       both on shrank from hundreds of picoseconds to tens, and no bench checks
       two select drivers against each other with a skew between their inputs.
       If both selects are off, the multiplexer tail collapses.
     - moderate
     - A block bench that drives one select low and another high into the
       multiplexer's select load with a stated skew, at every corner, reading the
       tail node, with its own row, and a select driver sized from that row.
     - not done yet. Each output of the driver still falls only after its
       partner has risen, but that holds within one driver, not between two
   * - 38
     - The level bench's interpolator stand-in still models the Metal3 outputs
       (0.9 pF a side, 137 fF across, 0.10 mV/ps), while the drawn outputs carry
       400 to 412 fF with 57 fF across and the jitter bench reads 0.26 to 0.48
       mV/ps, and its common mode sits near 0.80 V at ss_hot against 0.747 V in
       the jitter bench, so level_duty and level_settle judge level_out at a
       slope and common mode that the product does not present.
     - minor
     - Take the stand-in's capacitances from the present extraction and set its
       common mode per corner from the jitter bench's.
     - not done yet
   * - 39
     - The interp bench still loads the interpolator with a 4/0.13 um pair and
       20 fF a side, while level_out presents a 56/0.13 um pair with its
       neutralisers. The bench has no row, but the notes quote its steps.
     - minor
     - Load it with level_out and 50 fF.
     - not done yet
   * - 40
     - The jitter command passed on every name = value line of both logs, and
       twelve names (the code 0 and code 32 crossings of four nodes) appeared
       twice with different values. No row reads them, but a later row would
       be read ambiguously.
     - minor
     - Pass on only the lines after the decks' markers, and fail on a repeated
       name.
     - done: tests/test_jitter.py
   * - 41
     - The steering drivers now move about six times the charge on the analog
       supply (about 1 pC within 0.5 ns at the carry from 71 to 72), and every
       bench feeds VDD from an ideal source, so the 0.05 LSB that the plan's DNL
       budget sets aside for the supply is shown nowhere.
     - minor
     - Run one boundary or carry bench with a stated supply impedance and
       on-chip decoupling, or give the drivers their own supply pin.
     - not done yet
   * - 42
     - The steer bench cited the Metal3 drawing's group 8 and mixed in group 4's
       205 fF between D and DB.
     - minor
     - Take one group's three capacitances from the present extraction.
     - done: group 8 of the drawing with the holds (475 and 518 fF, 208 fF between)

The plan was then amended for a square phase bus with harmonic-rejection
multiplexers, for the drawn array simulated as the project's own extraction
through signoff's ``extracted`` key, and for a CPU table that closes. It was read
with the specification, the README, the design notes and the cells by a reviewer
who had no part in the amendment, and worked by hand. The cases below are in the
numbering of that review. Only the extraction, the model and the CPU parts are
built so far; the square bus is the next design step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - Loading every multiplexer input alike in all three select states cannot
       mend the boundary step. At 63 to 64, B uses the lines of P0, P45 and P90,
       A's side change lands on the fourth pair and its centre change loads B's
       two side lines in opposite directions, so B barely moves. A three-state
       matched load had cost a third of the bus slope.
     - serious
     - One own-select capacitor per input, sized for a switched pair, and the
       trial's 1.52 LSB at ss_hot traced on the boundary bench and against the
       unsettled start.
     - not built yet: the square bus is the next design step (``square_bus`` in
       signoff/pending)
   * - 44
     - The harmonic-rejection trial reached its rail about 1.4 ns later than
       today's multiplexer at ss_hot, so the top bench's settling scales from
       0.338 to about 0.55 LSB.
     - serious
     - Probe the select path through a 180 degree step at ss_hot, book its
       measured delay, and hold start and settling there before the merge.
     - not built yet (``square_bus``)
   * - 45
     - A switched rail's amplitude is its tail current, so rails A and B differ
       by about 6.4% sigma through the tail mirrors, 1.08 LSB of INL sigma at a
       mid-octant code, which a model fed by rails without mismatch never shows.
     - serious
     - Tail mirrors sized for 1.5%, and the model scales each multiplexer's
       rails by the amplitude that the seeded phase runs read.
     - partly done: the model bench reads both rails' amplitudes in each of its
       three mismatched copies and scales the model's rails by their ratio
       (tests/test_characterise.py); the mirrors belong to the square bus
       (``square_bus``)
   * - 46
     - The carry analysis cannot back an out-of-reach record: its benches feed an
       ideal 20 uA, read a period still 0.32 LSB from the next, and leave about
       0.17 LSB of the measured spread unexplained.
     - serious
     - Run the carry and rail benches on the bias cell, read a settled period,
       and split the spread by device class.
     - partly done: the model's rail deck runs on the bias cell; the carry bench
       is not changed yet (row ``carry_mismatch``)
   * - 47
     - The CPU table cannot close with seeded eight-phase runs in both linearity
       and model at four corners and the per-unit extraction in linearity.
     - serious
     - The agreement model runs on nominal parameters, phase_spacing and rail_h3
       come from the model's own runs, one deck serves each kind of parameter,
       and every bench's CPU time is tabled before the model lands.
     - done: the agreement runs on nominal parameters, one model bench serves
       each corner, and doc/design_notes.md (CPU) tables every bench's minutes;
       side by side with the drawn-array landing's CI on the same machine, the
       CI of commit 1e642eb took 1.22 times its CPU time (README, Run times)
   * - 48
     - signoff checks only that an ``extracted`` netlist holds at least half of
       Magic's capacitance, so a doubled junction area would pass.
     - moderate
     - A project test holds each net's capacitance within a few percent of
       Magic's, both ways.
     - done: tests/test_netlist.py holds each net's wiring capacitance,
       junction area and perimeter within 2% of Magic's extraction
   * - 49
     - rail_h3 cannot fail under harmonic rejection, while the residual seventh
       and ninth harmonics give about ±0.5 LSB of INL that no row judges.
     - moderate
     - The model takes the measured rails, harmonics included, and the octant
       sweep shows the mid-octant INL.
     - partly done: the model takes every harmonic of the measured rails; the
       harmonic-rejection rails are not built yet (``square_bus``)
   * - 50
     - The jitter bench counts a switched rail's noise below 10 MHz as amplitude
       only, while the converter's delay follows amplitude.
     - moderate
     - Measure level_out's picoseconds per percent of amplitude and add the term
       to the sum.
     - partly done: the model bench measures level_out's delay against the
       interpolator output's amplitude (0.3 to 0.5 ps per percent); the
       jitter bench does not add the term yet (``amplitude_noise`` in
       signoff/pending)

The model bench, the coupling fit and the extracted view's netlist were then read
with the specification, the plan's Phase model, Drawn core and CPU sections, the
code and the stored run folders of the model bench at tt and ss_hot, by a reviewer
who had no part in them and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - The phase deck read inputs 2 to 7 in three-period segments. In copy 1 at
       tt, input 3 moved 13.8 ps and input 6 6.8 ps between the last two periods,
       and input 2 had only two crossings in its segment, 27.5 ps apart, so the
       settling went into every copy's input phases as if it were mismatch.
     - moderate
     - Segments of at least five periods.
     - done: five-period segments (benches/model_phases.sp); rows
       ``phase_spacing`` and ``model_inl``
   * - 52
     - The coupling is fitted from moves of 0.35 and -0.12 ps at tt, while the
       idle holds still drift by about 0.1 ps a period from the 31-unit move
       before them (0.27 ps at ss_hot). A 0.1 ps change of the first hold moves
       the fitted shift from 119 to 96 or 159 ps, and the step from 63 to 64 at
       ss_hot by about 0.02 LSB.
     - moderate
     - Order the holds idle0, 64, idle4, 64, idle0 and average the ends, or
       settle longer, and print the fit's sensitivity.
     - not done yet (``coupling_drift`` in signoff/pending)
   * - 53
     - The linearity bench runs the rail deck again at every corner, about 8 CPU
       minutes in all.
     - moderate
     - Run the rail deck once a corner and share its parameters.
     - not taken: benches share no results, so the agreement takes its own
       nominal parameters; the cost is in the CPU table (doc/design_notes.md,
       CPU)
   * - 54
     - The rail deck read code 0 at 13.8 ns, while the interpolator crossing
       still moved by 1.4 ps a period at ss_hot, and code 0 gives the count-0
       rail B and the converter's reference delay.
     - minor
     - Hold code 0 to about 20 ns.
     - done: code 0 is read in its ninth period (benches/model_rails.sp)
   * - 55
     - The seeded copies' amplitudes were read from a period whose last 68 ps
       lie inside the first select overlap, so both read 0.8% low.
     - minor
     - Read them from a period clear of any select change.
     - done: ratiophase/characterise.py reads them 200 ps earlier


On fast devices at 125 C the idle pairs conducted and the step into code 64
read 3.49 LSB. Each unit now holds its idle source at VHOLD, a replica of the
outputs' level (doc/design_notes.md, Idle pairs at 125 C).

The holds, the replica and the redrawn array were read with the specification,
the plan, the diff and the first local figures by a reviewer who had no part in
them. The reviewer built the project in a copy, summed the extracted
capacitance on VHOLD and placed the rail columns again with the layout script,
and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - dnl_mismatch reads 0.552 LSB at the carry from 71 to 72 in the first
       tt sample, against 0.236 to 0.297 LSB before the holds.
     - major
     - Find the step, then rerun the samples with the hold level changed.
     - done later: a replica rsil of 270 um read 0.554 and 0.447 LSB in the
       first two samples, and the row holds since the multiplexer's split load
       (row ``dnl_mismatch``, 0.429 LSB at most)
   * - 57
     - The design notes described the diode hold, an earlier variant, and the
       schematic's note gave the hold about 50 kohm and a few mV.
     - moderate
     - Describe the PMOS hold, with VHOLD against the outputs at each corner.
     - done: doc/design_notes.md (Idle pairs at 125 C) and cells/pi_unit.sch
   * - 58
     - VHOLD is set by a resistor ratio, with no figure of its margin, and the
       DNL was not read at ff, 1.08 V, 125 C or at the slow corners.
     - moderate
     - Run those corners, record VHOLD against the outputs and sweep the
       replica's resistor.
     - done: rsil of 228, 250 and 270 um at ff, 1.32 V, 125 C, tt and
       ss_cold, and ff, 1.08 V, 125 C (doc/design_notes.md); rows ``dnl``
       and ``dnl_hot_fast``
   * - 59
     - VHOLD couples 233 fF to VBN, 28.5 fF to BP against 3.9 fF to BN, and
       15.5 fF to OUTP against 3.9 fF to OUTN, and the start at ss_cold was
       not rerun.
     - moderate
     - Rerun the top bench at every corner and route VHOLD evenly past the
       rails and outputs.
     - partly done: rows ``start`` and ``settling`` at every corner; the
       uneven coupling stays (``hold_wiring`` in signoff/pending)
   * - 60
     - The model's rail deck held its single unit's VHOLD at VDD, the hold
       that was rejected, and the steering bench holds it from an ideal
       source.
     - minor
     - Take the rail deck's hold level from the interpolator, and note the
       steering bench's stand-in.
     - partly done: benches/model_rails.sp holds the unit at the measured
       VHOLD; the steering bench stays on an ideal hold (``steer_hold`` in
       signoff/pending)
   * - 61
     - The replica's eight tails draw about 0.2 mW, which no figure showed.
     - minor
     - Record the top bench's power at tt.
     - done: row ``power``


With the controller co-simulated at the routed block's clock-to-output delay,
a 180 degree step at ss_hot was 3.64 LSB off after one update. Each
multiplexer rail now has half its differential load on a shared common-mode
resistor (doc/design_notes.md, Settling with the routed controller).

The split load, the controller's delays and the top bench's new steps were
read with the specification, the plan, the diff and the first local figures by
a reviewer who had no part in them. The reviewer ran one scratch copy of the
top deck at ss_hot with other codes and read the stored waveforms of the
design runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 62
     - At 10 ps of controller delay the selects moved near a rail crossing. At
       the routed delay a 180 degree step read 3.64 LSB at ss_hot.
     - serious
     - Routed delays, four steps read, rail load split.
     - done: row ``settling``
   * - 63
     - The bench's steps are not the worst: from 192 to 448 at ss_hot the read
       edge falls 7.0 ns after the selects and reads 0.34 LSB, against 0.245
       for 224 to 480, and a code read at 6.8 ns would be about 0.42 LSB off.
     - moderate
     - Step between 192 and 448, and choose the codes by their read time.
     - partly done: the top bench steps between 192 and 448; the codes are not
       swept (``settling_codes`` in signoff/pending)
   * - 64
     - Most of the error that is left arises after the rails: rail B is 0.08
       LSB off 5.8 ns after the select, the output 0.34 LSB 1.2 ns later, and
       the plan's settling budget names only the rail pole.
     - moderate
     - Probe the interpolator output and level_out through the step, and
       budget that stage.
     - not done: ``settling_stage`` in signoff/pending
   * - 65
     - The delay is chosen by supply, so ss_cold takes the slow Liberty's 125 C
       delay and ff at 1.32 V and 125 C the fast Liberty's -40 C one, and no
       deck runs the early end of a range.
     - moderate
     - Run both ends of the range at those corners.
     - not done: ``controller_delay_corners`` in signoff/pending
   * - 66
     - Every output moves at one delay, while the routed selects arrive up to
       40 ps apart, which eats into the make-before-break overlap.
     - minor
     - Show the select overlap with that skew on a bench.
     - not done: ``select_overlap`` in signoff/pending
   * - 67
     - The split load lowers the rail amplitude at ss_hot by 7% and the third
       harmonic's margin at ff_cold to 0.6 dB, and jitter was run at ss_hot
       only.
     - minor
     - Run jitter and the third harmonic at every corner.
     - done: rows ``jitter`` and ``rail_h3`` at every corner
   * - 68
     - The top bench now runs 154 ns in place of 89 ns, about 10 CPU minutes
       more a CI run, while the run already stands over its CPU bound.
     - major
     - Record the top bench's time with the CPU bound, and cut elsewhere.
     - partly done: ``ci_cpu`` in signoff/pending with the new pairing


.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 69
     - After a fast supply ramp the bias reference climbs for long, and no
       document said that the start figure assumes it settled.
     - minor
     - State the condition beside the start figure.
     - done: README.md, doc/datasheet.md
