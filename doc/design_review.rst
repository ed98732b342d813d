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
     - ``conversion`` bench (START at EN + 2.00 us, every corner). The ``logic`` bench's case with
       START exactly 100 cycles after EN at both clock phases (row ``logic_bench``).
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
     - Row ``model_agreement`` (``model`` bench, every corner): the model's ramp carries t_d and
       its residual at every strobe, and its code matched the transistors' at all three corners.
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
     - Fault ``ramp_sink_half_width`` on the ``restart`` bench's row ``ramp_reach`` (third
       round).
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
     - ``conversion`` and ``function_tt`` against the exact fractional crossing count. The ``logic``
       bench's cases below and above the range (codes 0 and 255, row ``logic_bench``).
   * - A 100 us supply ramp of the whole circuit takes 40 minutes, and the logic stays unknown
       with EN high during power-up.
     - CPU
     - The ``startup`` bench runs cgm_bias with its real loads, without latch or logic. EN must be
       low while VDD comes up.
     - ``startup`` at 10 ns, 1 us and 100 us ramps, every corner.
   * - VSTART noise reaches RAMP at unity gain.
     - stretch
     - VSTART is filtered by R_V0 and a 2.5 pF cap_cmim (tau about 115 ns at typical).
     - Row ``noise`` (``model`` bench, estimate from .noise): the buffer term, OTA and VSTART,
       is 0.18 to 0.23 mV of the 0.33 to 0.43 mV total.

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

Third round
-----------

The first cut was reviewed from its netlists, waveforms and CI figures, with the mismatch figures
from 16-sample runs of the ``restart`` bench. Review items R11 to R13 are the third, first and last
lines here. The figures name their runs; ``restart`` and ``loop`` ran on the extracted ramp_ota.

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - RAMP at count 250 at slow over 16 mismatch samples spans 393 to 437 mV (sigma 12.9 mV):
       four samples under 405 mV, so 0.40 V saturates at 255 on about a quarter of the parts (R11).
     - binding
     - The slope's mirrors were made larger and longer (sink 3/12 um, its diode 12/12 um in four
       fingers, the core-to-ramp copy re-centred), which gives 419.5 to 452.6 mV, sigma 9.27 mV;
       the nominal 435.2 mV is 3.3 sigma above 405 mV.
     - Row ``ramp_reach_mismatch`` (``restart``, slow, 16 samples) and ``ramp_reach`` at every
       corner. Fault ``ramp_sink_half_width`` fails ``ramp_reach`` (238.7 mV at slow).
   * - The ramp start at fast over 16 samples spans 130.6 to 142.4 mV (sigma 3.4 mV), two samples
       over 140 mV: the OTA pair's offset and the V0 copy add to it (R11).
     - binding
     - OTA pair 20/0.5 um in four fingers (was 10/0.3 um), V0 copy re-centred: 124.7 to
       134.0 mV, sigma 2.54 mV; the nominal 130.3 mV is 3.8 sigma under 140 mV.
     - Row ``ramp_start_mismatch`` (``restart``, fast, 16 samples) and ``ramp_start`` at every
       corner.
   * - The code error lies between l - 0.5 and l + 0.5 for a comparator lag of l counts. The latch
       kicked the high-impedance OUTP harder than the diode side, a systematic -0.35 mV offset
       (lag bench, typical, the first cut's comparator), and a slow ramp hid the 4.2 ns delay as
       offset, so l was not measured where it acts (R12).
     - binding
     - A small PMOS input stage with two equal diode loads now takes the latch's kick as common
       mode (offset 0.03 mV), and a 100 kohm shunt across the preamp outputs brings the delay from
       5.4 to 1.3 ns. The lag bench measures l at the corner's conversion slope by bisecting the
       ramp's phase against the strobes, the offset on a slow ramp, and the delay as the
       difference.
     - Row ``comparator_lag`` (the lag routine of ``benches/lag.py`` in the ``model`` bench, every
       corner, at most 0.3 count): 0.078, 0.078 and 0.047 count at typical, slow and fast
       (clean-clone CI run).
       The routine's tests are in ``tests/test_lag.py``.
   * - The core starts with the start-up device's gate tied, on slow supply ramps, while the README
       said the start-up device was the only way in.
     - moderate
     - Traced with one ``startup`` run under the fault patch (typical, 100 us ramp): while VDD is
       under about 0.4 V the 192 um K device leaks through its cascode and the EN switch faster
       than the weak keeper holds the mirror gate; at VDD = 0.24 V the gate is 70 mV below VDD, and
       the core runs by 0.48 V. The design is kept, since this path only helps the start, and the
       README now names it; from power-down the clamp holds the gate at VDD and the start-up
       device is the only way in.
     - ``doc/design_notes.md`` (cgm_bias, note 7) and both ``startup_gate_tied`` faults, which still
       fail ``bias_current`` and ``wakeup_bias``.
   * - The trim code was found and judged with VIN at 0.30 V only, though one code serves 0.15 to
       0.40 V and the pair's operating point moves with the input.
     - moderate
     - In the same trim run the chosen code is measured with VIN at 0.15 and 0.40 V too, from a
       sweep that must repeat the first sweep's balance point (the same mismatch draw).
     - Row ``offset_trimmed_range`` (``trim``, typical, 16 samples): -0.32 to +0.25 mV over the 16 samples, sigma 0.18 mV
       (``signoff sim`` trim, typical, 16 samples).
   * - The OTA's second stage is in triode at the ramp start, so the loop gain is 34 dB there
       against 48 dB at the top, and the first counts of the ramp bend by about 1.2 mV.
     - report
     - Kept. The ``restart`` bench prints the ramp's residual from its straight line (counts 20 to
       250) at counts 0, 2, 5, 20, 128 and 250; the figures at every corner are in
       ``doc/design_notes.md`` for the model to carry.
     - ``restart`` bench, every corner (``residual_*_mv``).
   * - The loop bench repeated ramp_int's devices around ramp_ota, and the trim bench copied the
       ramp's bias loads, so either copy could drift from ramp_int; the trim bench's copy already
       had.
     - checks
     - ramp_int is split into ``ramp_int`` and ``ramp_int_open``, which the loop bench uses; the
       trim and lag benches load the bias with a ramp_int held in reset, from the same file.
     - ``loop`` (``signoff run signoff/ramp_ota.toml``, every corner) and ``tests/test_trim.py``
       (the deck holds the real ramp_int).
   * - Drawn ramp_ota: the INN and INP port lines left 0.084 um2 of Metal3 against the 0.144 um2
       minimum, and the first wiring order ran D1 beside D2 (18.3 fF) and INN beside INP (6.6 fF).
     - binding
     - Port lines lengthened; a quiet net now runs beside each of INN, INP, D1 and D2 (0.88, 0.26
       and 0.45 fF).
     - ``signoff run signoff/ramp_ota.toml``: DRC clean, LVS matched, ``loop_pm`` on the
       extracted netlist at every corner; fault ``abba_gate`` fails LVS.
   * - The kit's latch-up check grows ties by 20 um and flags only active that misses them, so an
       N+ strip from 14 to 24 um passes, and one case per rule on each side cannot tell a script
       that measures the nearest gap, or drops a wide-metal branch, from a right one (R13).
     - checks
     - Own rule script with a case on each side of every threshold in every branch and exact
       violation counts.
     - ``tests/test_rule_check.py`` and ``make rules`` on the drawn ramp_ota in CI.

Fourth round
------------

The built specification was reviewed for CI time and against a pixel column at VIN (R14, R15 and
R18). The comparator was drawn in the same round. Figures name their runs; the start and end CI
figures come from clean clones on one machine.

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The function deck covered 18.3 us of circuit time in one ngspice process and set CI's wall
       time (17.2 minutes of an 18.8-minute CI on this machine), and ``make check`` ran the
       configurations one after the other (R14).
     - budget
     - The function row's cases run as two whole-macro processes in one command bench,
       ``benches/function.py``: 0.40 V then 0.15 V back to back, and 0.16 V alone. ``make check``
       runs the drawn cells' configurations beside ssadc8's.
     - ``function_tt`` (typical, 0.16 LSB), and the CI time in ``doc/design_notes.md`` (CI time): the
       function bench took 421 s against 1,031 s.
   * - CPU for CI could not absorb the extracted comparator and three new configurations (R15).
     - budget
     - Whole-macro decks (conversion, function, the model's conversion and ramp runs) take reltol
       1e-3, which halves them and moves the conversion figures by under a tenth of their margins
       at typical and fast. The block benches keep 1e-4, because the slow-ramp offset is wrong at
       1e-3 (1.13 mV against -0.03 mV at typical). The unclocked benches (restart, wakeup,
       startup, the range bench's ramp) take step limits. The trim search sweeps all codes in one
       nested DC sweep, finds the untrimmed flip on a coarse ramp first and starts its check runs
       from the prediction, all at the same 0.05 mV fine step.
     - The CI ratio in ``doc/design_notes.md`` (CI time): 5,128 against 6,927 CPU-seconds, 0.740,
       wall 12.7 against 18.8 minutes; the same code measured 0.751 and 0.832 in two other runs,
       because the machine's speed moves by about a tenth between runs.
   * - VIN through 20 kohm and 2 pF rose 0.14 to 0.97 mV above the source while the ramp ran, and
       ``crossing.py`` judged the code against the pin, which moved with the error (R18).
     - binding margin
     - Traced with one conversion: the displacement current of the VIN device's gate charge,
       whose source follows RAMP before the crossing and, with the device in triode, after it.
       The pair went from 40/1 um to 20/0.5 um (W/L kept), which cuts the shift at the crossing
       from 0.49 to 0.17 mV in the preamp bench. The conversion and function benches feed VIN
       through 20 kohm and 2 pF and judge the code against the source level. The lag routine and
       the model's ramp run see the same column, so the model's delay carries the input current.
     - ``conversion`` and ``function_tt`` with the column, judged against the source level
       (-0.20, +0.10 and +0.58 LSB at typical, slow and fast; pin 0.13 to 0.20 mV above the
       source at the crossing); ``tests/test_crossing.py`` (a pin 0.6 mV above or below its
       source).
   * - The comparator was simulated as schematics with wire estimates.
     - binding
     - ``layout/cmp_preamp.py``, ``layout/trim_idac.py`` and ``layout/cmp_latch.py`` draw the
       three cells with their matching, each with its own configuration and row, and every ssadc8
       bench simulates them extracted. The first latch layout decided in 10.08 ns at slow (17 fF
       on each X node); the core was redrawn by hand (4.5 fF).
     - ``preamp_tau``, ``dac_steps`` and ``latch_decision`` at every corner; fault
       ``trim_idac_unit_swap`` fails ``dac_steps`` and LVS.

Fifth round
-----------

The SLOPE pins and the power-down figure with the logic were reviewed from two cases worked at the
slow corner (R16 and R17) and from the first runs of the array and the search. Figures name their
runs in ``doc/design_notes.md`` (Slope pins).

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A search at 27 C on a 1.2 V floor leaves the supply out of its guard band: the ramp at
       count 250 is 1.2 to 1.5 % lower at 1.08 V, so a slow part reads about 2.4 mV lower at
       0 C and 1.08 V, where one code step is 6 mV, and a third of such parts lose 0.40 V (R16).
     - binding
     - The search runs at 27 C and 1.08 V, the supply with the lowest slope, with a 10 mV guard
       for V0's fall to 0 C (8.9 to 9.1 mV on nominal parts). The trimmed code is then held at
       0 C and 1.08 V (reach) and at 85 C and 1.32 V (start and code count) on its own ramp runs.
     - ``slope_reach`` and ``slope_start`` at every corner, ``slope_reach_mismatch`` over 16
       searched samples at slow.
   * - One code cannot hold 190 codes over the operating range: at slow the range needs at least
       1.239 mV a count cold at 1.08 V, and 190 codes allow at most 1.316 mV a count hot at
       1.32 V, a window of 2.7 to 4.2 % that a 4 % step misses (R17).
     - binding
     - The target is 185 codes, and the array is linear with 47 fixed units and 63 switched, so
       the step is 1/(47 + code) of the value: 0.95 % where the slow corner's code lands (51),
       1.7 % at fast (11).
     - ``slope_codes`` at every corner and ``slope_codes_mismatch`` over 16 searched samples at
       slow; ``slope_linearity`` and ``slope_monotonic`` on the array alone, fault
       ``slope_unit_missing``.
   * - The plan hangs the array on cgm_bias's PMOS mirror gate. A unit there needs W/L of 1/185,
       and at the minimum width its ratio to the wide mirror moved 15 % between corners.
     - binding
     - The units run from their own diode of the same 0.3/4 um finger, fed from the core through
       a long NMOS pair of its own (the go mirror's feed put 3.3 % sigma on the slope). Code 58
       gives the replaced mirror's current within 1 % at every corner.
     - Every row at the design code, ``ramp_reach_mismatch`` (16 samples at slow).
   * - The ramp sink's mirror ratio rises as its current falls (0.2453 at 1.4 uA, 0.2542 at
       0.5 uA at tt), so the slope runs above the unit count at low codes and a prediction from
       code 58 lands up to three codes high; one fast sample of 16 kept only 183 codes.
     - binding margin
     - The check run steps along the line through the two slopes it has measured, up or down,
       and a third run confirms the code. The model carries ratios measured at both ends.
     - ``slope_codes``; ``tests/test_slope.py`` (steps up and down, a short step down returns
       to the checked code); the model bench's ``slope_ratio_low`` and ``slope_ratio_high``.
   * - The comparator's lag in counts grows as the slope falls, and only the design slope was
       held.
     - binding margin
     - The lag routine runs again at the slope of code 0, and the model's lag there is printed
       beside it.
     - ``comparator_lag_low`` at every corner.
   * - pd_current counted the analog part only, and the logic's leakage came from a Liberty view
       at -40 C while the row is at 85 C.
     - binding
     - make synthesises ``rtl/ssadc8_ctrl.sv`` into the kit's standard cells, and the
       power-down bench runs the gate netlist on the kit's own cell SPICE, held in reset with
       its clock gated, on its own ammeter.
     - ``pd_current`` (whole macro on transistors at fast, 85 C); a missing or empty gate
       netlist fails the bench.

Sixth round
-----------

The test floor's trims were reviewed from the cases R19 to R27 of the review of the test-floor plan
and of the drawn comparator, worked on landed figures. Figures name their runs in
``doc/design_notes.md`` (Trim from the pins, Test mode, Slope from codes and the comparator cells'
sections).

.. list-table::
   :header-rows: 1
   :widths: 22 9 35 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A code found at 27 C drifts out at the temperature ends: one step is I_unit / gm of the
       pair, the bias is flat and 1/gm of the pair rises 11.8 % from 27 to 85 C, so a 2.8 sigma
       part read -0.93 mV hot and +0.77 mV cold (R19).
     - margin of every trimmed part
     - The code found at 27 C is held at 0 C, 1.08 V and at 85 C, 1.32 V on every trimmed sample,
       and the offset to be trimmed is cut (the latch's share).
     - ``comparator_lag_trimmed`` (16 samples, both ends, VIN 0.15 and 0.40 V).
   * - The trim search drove the preamp's ramp input from an ideal source and read the latch,
       handles that the part does not have (R20).
     - binding row
     - A TEST pin holds the ramp in reset, puts both comparator inputs on VIN through cmp_inmux and
       brings the latch decision out on VALID. The trim bench searches the TRIM pins through the
       same switch on the decisions alone, and the whole macro is searched once from its pins.
     - ``offset_trimmed`` and ``offset_trimmed_range`` with the code from the pin search;
       ``test_mode`` (whole macro at typical, code equal to the trim bench's).
   * - The SLOPE search read RAMP, not the codes a tester reads, and half a code at each end was
       more than the slope_reach margin at fast (R21).
     - margin
     - The search works from the codes of two known levels quantised as the comparator quantises
       them, with a guard for half a code at each end, the conversion noise and V0's fall to 0 C,
       and one whole-macro conversion at the fast corner's code confirms the code read from CODE.
     - ``slope_reach``, ``slope_codes`` and their mismatch rows; the slope bench's CODE check.
   * - A search on the sign alone leaves up to a whole step on the late side (R22).
     - binding margin of trimmed parts
     - The search is a lower bound over the signed settings and ends on the first that reads
       early.
     - ``comparator_lag_trimmed``; ``tests/test_trim.py`` (a part 0.01 mV late of a code ends on
       the next), ``tests/test_pin_search.py`` and ``tb/trim_search_tb.sv``.
   * - A 1/T trim reference over-corrects the pair by about 10 % (R23).
     - binding margin of trimmed parts
     - The DAC's unit current comes from a replica of the preamp pair with a small flat voltage
       across its gates.
     - ``trim_step_drift`` at every corner.
   * - Six TRIM pins cannot give a 0.3 mV step and five sigma of range (R24).
     - yield
     - The step stays near 0.45 mV with 31 steps a side, the early-side rule centres the lag, and
       the DAC's own non-linearity is held to 0.25 step.
     - ``dac_steps`` (trim_idac, at most 0.25 step); ``comparator_lag_trimmed``.
   * - The trimmed offset moved with the input level or the supply (R25).
     - binding margin
     - The cause is the preamp's gain, which falls 6.4 % at VIN 0.15 V and so scales up the
       latch's share; the tail's current moves the step and the latch share alike. The latch's
       share was cut (cross-coupled load in its input stage), and every trimmed part is held at
       VIN 0.15 and 0.40 V at both ends. A part whose offset is mostly the latch's still moves
       up to 0.57 mV at the corners against the plan's 0.2 mV (design notes, Trim over
       temperature and input level).
     - ``comparator_lag_trimmed`` at VIN 0.15 and 0.40 V.
   * - The test-floor plan's CPU did not close (R26).
     - CI time
     - One decision per search step in simulation, each sample's search in one transient, offsets
       by a search of the ramp input in d_cosim, and held lags as the delay's bounds from one
       nominal routine a temperature end plus each sample's offset.
     - The CPU ratio against the previous commit, measured on one machine (design notes, CI time).
   * - The whole-macro decks' tolerance moved the comparator's decision, and the model disagreed
       with the macro by one code at typical (R27).
     - model agreement at its limit
     - The whole-macro decks run at the tolerance that the lag routine uses, shown case by case.
     - ``model_agreement``; the conversion cases in the design notes.
   * - A decision three clocks after a code step read the old code: the trim DAC took about
       150 ns to settle, and the search stopped a code or two on the late side.
     - binding margin of trimmed parts
     - The DAC steers every unit between its output and ground behind a cascode a bit, so its
       reference carries the same load at every code, and it settles within one clock. Both
       testers read the strobe 2.5 clocks after a step.
     - ``dac_settle`` (trim_idac); ``offset_trimmed`` at or below zero on the nominal part.
   * - With the flow's routed logic the macro drew 2.005 uA in power-down at fast.
     - binding
     - Clock tree of buf_1, and IB_TRIM clamped to VDD in power-down: 1.727 uA.
     - ``pd_current`` on the routed netlist, four pin settings.
