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
     - row ``rail_h3`` (bench ``rail``), the ``octants`` walk over mid-octant codes,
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
     - row ``rail_h3`` (bench ``rail``) at every corner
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
