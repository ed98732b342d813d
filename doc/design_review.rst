Design review
=============

The plan was broken by working concrete cases through it at the worst corner, with real loads, and
the faults below were fixed before or during the first cut. Each line names the test or run that
covers the case. Rows named ``ssadc8:spec:...`` are sign-off rows of ``signoff/ssadc8.toml``; a row
that stands in ``signoff/pending`` is printed by every CI run until it is met.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A counted wake phase in the logic ends after 2.04 us, so the START at EN + 2.00 us is
       ignored as busy and no code comes out.
     - binding
     - No wake count. The logic holds RST and takes START as soon as the EN synchroniser
       releases. The analog wake is the bias's own.
     - ``conversion`` bench (START at EN + 2.00 us, every corner). The logic bench case with START
       exactly 100 cycles after EN at both clock phases waits for the logic bench
       (``logic_bench`` in ``signoff/pending``).
   * - After a full ramp at the fast corner, nine reset cycles leave the OTA slewing, so the next
       ramp starts 20 mV high and 0.15 V converts to 0.
     - binding
     - Ten reset cycles, a 20 uA first stage near gm/Id of 10 to 16, GBW above 8 MHz at slow,
       capture armed only after RST is released.
     - Row ``ramp_restart`` (``restart`` bench, every corner) and ``function_tt`` with 0.15 V
       right after 0.40 V.
   * - The integrator lags the ideal ramp by 1/(2 pi GBW), about one count, so a model built on
       V0 and slope alone predicts the crossing early.
     - binding
     - The model's ramp carries a delay fitted from the ramp block run.
     - ``model_agreement``, pending until the model exists.
   * - Two inverters ahead of the clock gate switch 15 to 30 fF in power-down, 1.35 to 2.7 uA
       at the fast corner.
     - binding
     - The NAND2 of CLK and EN is the first stage on the CLK pin, with CLK on the input next to
       the output.
     - ``pd_current`` (``pdcurrent`` bench, CLK at 50 MHz with 100 ps edges, fast corner).
   * - The slope budget does not close at the slow corner, so 0.40 V is crossed after count 253.
     - binding
     - R_B of rsil, slope spread 0.78 (slow over typical, measured), typical slope 1.61 mV per count.
     - Row ``ramp_span`` (RAMP at count 250 at least 405 mV, every corner) and ``conversion``.
   * - The half-width ramp sink fault halves the slope, but a run whose ramp never reaches VIN
       voids the conversion figure, which catches nothing.
     - checks
     - The conversion bench extends the ramp's fitted line when VIN is never crossed, so it
       prints a number (``benches/crossing.py``, tested in ``tests/test_crossing.py``).
     - The fault itself is not planted yet (``fault_ramp_sink`` in ``signoff/pending``).
   * - A start-up device that never conducts leaves the core off, and a settling error taken
       against the run's own final value reads near 0 %.
     - checks
     - Row ``bias_current`` holds the settled IB_OTA to 5 uA +-40 %. ``wakeup.bias_err_pct``
       reads 100 % when a branch never reaches half its design current, because such a branch
       has no running value to settle to.
     - Both ``[[fault]]`` entries of ``tests/faults/startup_gate_tied.patch``.
   * - "First high strobe less latency" errs by up to 1.25 LSB and wraps below range.
     - binding
     - The code is the last strobe that saw RAMP below VIN, saturated at 0, and 255 when none
       was high. The latch strobes on the falling edge, half a count before each count edge, so
       the error lies between l - 0.5 and l + 0.5 for a lag of l counts.
     - ``conversion`` and ``function_tt`` against the exact fractional crossing count. Logic bench
       cases below and above range wait for the logic bench.
   * - A 100 us supply ramp of the whole circuit takes 40 minutes, and the logic stays unknown
       with EN high during power-up.
     - CPU
     - The ``startup`` bench runs cgm_bias with its real loads, without latch or logic. EN must be
       low while VDD comes up.
     - ``startup`` at 10 ns, 1 us and 100 us ramps, every corner.
   * - VSTART noise reaches RAMP at unity gain.
     - stretch
     - VSTART is filtered by R_V0 and a 2.5 pF cap_cmim (tau about 115 ns at typical).
     - The noise row, pending until the model's .noise runs exist.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The logic runs from the raw CLK in power-down. Twenty flip-flops at 3 fF each switch
       60 fF, 4 uA at the fast corner, which the ``pd_current`` row cannot see because d_cosim
       draws no supply current.
     - binding
     - The logic's clock is taken from the gated clock (``CLKO`` of ssadc8_core), so it stops
       with EN low and only leakage is left.
     - ``pd_current`` for the analog part (0.17 uA at the fast corner). The logic's leakage is an
       estimate until the flow gives its netlist: a kit flip-flop leaks 2.6 nW in the slow 125 C
       view (the kit has no fast 85 C view), so 30 flip-flops and their gates stay under 0.5 uA.
   * - V0 as I_B times rppd follows rppd/rsil, and the two sheet resistances vary independently,
       so V0 can lose the bottom or the top of the range.
     - binding
     - R_V0 is of rsil, ten units of the R_B resistor, so V0 is PTAT and independent of sheet
       resistance. V0 is 0.109 V at typical. The typical slope was raised to 1.61 mV per count to
       keep the range at the slow corner with the lower cold V0.
     - Rows ``ramp_start`` and ``ramp_span``, every corner. No kit corner moves the two sheet
       resistances apart, so the original case was worked by hand and not simulated.
   * - A bias that never starts after a supply ramp passes the ``startup`` row, since the current
       2 us after VDD settles equals its own final value.
     - binding
     - The ``startup`` bench prints the settled IB_OTA, held by row ``startup_current`` to
       5 uA +-40 %.
     - Row ``startup_current`` at every corner and all three ramps.
   * - No row holds the ramp start below the input range at the slow and fast corners.
     - binding
     - The conversion bench prints RAMP just after reset release.
     - Row ``ramp_start`` (at most 140 mV, every corner).
