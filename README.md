# ssadc8

ssadc8 is an 8-bit single-slope column ADC, built as a hard macro for an SG13G2 image-sensor
readout. It holds the ramp generator, one column's comparator with offset trim, and the column's
counter and control. It converts 0.15 to 0.40 V in 267 cycles of a 50 MHz clock (5.34 us), runs on
1.08 to 1.32 V from 0 to 85 C, and uses only sg13_lv MOS, rsil and rppd resistors and cap_cmim from
the IHP SG13G2 PDK. The analog blocks are hand-written SPICE and the counter is SystemVerilog, run in
ngspice through d_cosim.

```
           EN        CLK                 START         TRIM[5:0]
            |         |                    |               |
      +-----v----+  +-v---------+   +------v-------+       |
 VDD--| cgm_bias |  | NAND2 gate|   | ssadc8_ctrl  |       |
      | beta-mult|  | then bufs |-->| counter, FSM |-----> CODE[7:0], VALID
      | start-up |  +-----+-----+   +--^-------+---+       |
      +-+--+--+--+        | clk_lat    | cmp   | rst       |
        |  |  |  ib_ota   |            |       v           |
        |  |  +---------->+---------------------------+    |
        |  |  vstart      | ramp_int: ramp_ota, C_int, | ramp
        |  +--slope_idac->| reset switch, I_ramp sink  |--+ |
        |  ib_slope  ^    +----------------------------+  | |
        |        SLOPE[5:0]                               | |
        |                                                 v v
        |  ib_cmp, ib_trim   +-------------------------------------+
        +------------------->| cmp_preamp + trim_idac + cmp_latch  |--> cmp
                      VIN -->| (PMOS pair, mirror load)            |
                             +-------------------------------------+
```

The bias is a weak-inversion beta multiplier (NMOS 1:8, R_B of rsil) whose current is
n U_T ln 8 / R_B. Its start-up device pulls the PMOS mirror gate down until a sense node sees the
core conduct, and then draws nothing, so the bias wakes in a defined way from any supply ramp and
from power-down. On a wake from power-down the start-up device is the only way in, because a weak
keeper holds the mirror gate at VDD until it acts. On a slow supply ramp the core can also start
earlier from the leakage of its wide K device, while VDD is still under the threshold voltage and
the keeper is too weak to hold the gate. The ramp start V0 is a copy of the core current into ten units of the R_B resistor,
so V0 is PTAT and independent of the rsil sheet resistance. The ramp is an integrator on a two-stage
Miller OTA with a 4 pF cap_cmim, reset for ten cycles before each ramp. The comparator is a PMOS
pair with an NMOS mirror load, a 6-bit sign-magnitude trim DAC on the load, and a StrongARM latch
clocked by the gated clock. A small PMOS stage with two equal diode loads sits between the preamp
and the StrongARM, so the latch's kick is common mode and leaves no systematic offset, and a
100 kohm shunt across the preamp outputs keeps the comparator's delay between 5.2 and 5.4 ns with
its layout extracted and VIN behind the pixel column (model bench, datasheet). The pair is kept narrow (20/0.5 um), because its gate charge follows the ramp through the
tail and that current flows through the source resistance at VIN.

The ramp current comes from a linear array of PMOS units on the static SLOPE pins, (47 + code)
units, which run from their own diode on a feed of their own from the core. Code 58 is the design
slope. Because the slope follows R, C and temperature (1.36 mV a count at slow, 2.25 at fast), each
part's code is set once at test, at 27 C and 1.08 V, to the lowest slope whose count 250 clears
415.5 mV on the bound that the codes of 0.15 and 0.40 V allow; every part then keeps at least 185 codes across 0.15 to 0.40 V from 0 C at 1.08 V to 85 C
at 1.32 V. `doc/datasheet.md` (Setting the slope) gives the procedure.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | high to run; low is power-down and resets the logic. Must be low while VDD comes up |
| TEST | in | static; high with EN high is test mode: the ramp held in reset, both comparator inputs on VIN, START ignored and VALID the latch decision of each cycle. Low for conversions |
| CLK | in | 50 MHz conversion clock, gated by EN at the pin |
| START | in | sampled on the rising edge of CLK; ignored during a conversion |
| VIN | in | analog input, 0.15 to 0.40 V; draws 7 to 10 nA while the ramp runs, so its source resistance must stay under about 65 kohm |
| TRIM[5:0] | in | static comparator trim: TRIM5 selects the side, TRIM4 to TRIM0 the size |
| SLOPE[5:0] | in | static ramp-slope trim: (47 + code)/105 of the design ramp current; code 58 (111010) is the design slope |
| CODE[7:0] | out | last conversion result, held until the next one ends; EN low clears it to 0 |
| VALID | out | high from the end of a conversion until the next START is taken; in test mode the latch decision |

## Conversion

START is taken on the first rising edge after the EN synchroniser releases (two to three cycles
after EN), so a START 2 us after EN always converts. The ramp is held in reset for 10 cycles, then
released on a rising edge (count 0) and strobed 256 times. The latch strobes on the falling edges,
so strobe j is taken half a count before count edge j. The code is the count of the last strobe
that saw RAMP below VIN, 0 when the first strobe was already high, and 255 when no strobe was. With
a crossing at the fractional count c and a comparator lag of l counts, the code is
ceil(c + l - 0.5), so the error against c lies between l - 0.5 and l + 0.5 LSB. For example, a
crossing at count 174.3 with no lag gives code 174. At SLOPE 58 the slope is about 1.71 mV per
count at typical, so the gain against 1 mV per count is about +71 %. The SLOPE pins, set once at
test, bring every part to about 1.25 mV per count, and the remaining gain error is meant to be
corrected digitally.

## Results

The figures below are from one clean-clone run of `.ci/run` (`make check`, which runs
`signoff run signoff/ssadc8.toml` beside the configurations of the four drawn cells) at 73c6adc,
40.1 minutes alone on 8 cores. The four cell configurations ended SIGNOFF PASS, and ssadc8 ended
SIGNOFF OPEN: comparator_lag_trimmed is its only unmet row, and it stands in `signoff/pending`.
The curves in `doc/` are `make plots` of the same run. In every ssadc8 transistor bench ramp_ota, cmp_preamp, trim_idac and cmp_latch
are their extracted layouts, and cgm_bias, slope_idac, ramp_int's own devices and the core's gates
are schematics (junction areas, and estimated wire loads between blocks). VIN is fed through a pixel
column (20 kohm and 2 pF) in the conversion and function benches, and their code error is taken
against the source level. The model rows come from the `model` bench, whose parameters are block
runs at the same corner, and the logic rows from Icarus and the OpenROAD flow. One bench at one
corner is `signoff sim signoff/ssadc8.toml BENCH --corner CORNER`. Corners: typical is tt, 1.2 V,
27 C; slow is ss with wcs passives, 1.08 V, 0 C; fast is ff with bcs passives, 1.32 V, 85 C. The
margin is the distance of the worst figure from its limit. `doc/datasheet.md` has the same figures
with the model's terms and the curves.

| row (bench) | limit | typical | slow | fast | margin |
|---|---|---|---|---|---|
| conversion (conversion), code error at 0.39 V | at most 1 LSB | +0.64 (code 167) | +0.27 (code 219) | +0.60 (code 116) | 0.36 LSB |
| function_tt (function), worst of 0.16, 0.40, 0.15 V | at most 1 LSB | 0.21 (codes 32, 172, 26) | | | 0.79 LSB |
| wakeup_bias (wakeup), bias error 2 us after EN | at most 1 % | 1.3e-7 | 2.3e-6 | 2.4e-7 | 1 % |
| wakeup_ramp (wakeup), ramp start error 2 us after EN | at most 0.5 mV | 5.9e-5 | 3.5e-4 | 2.2e-5 | 0.5 mV |
| startup (startup), worst of 10 ns, 1 us, 100 us ramps | at most 1 % | 2.9e-7 | 2.1e-6 | 1.1e-6 | 1 % |
| pd_current (pdcurrent), EN low, CLK at 50 MHz, routed logic on transistors, worst of four pin settings with TEST low and high | at most 2 uA | | | 1.727 (analog 0.233, logic 1.494) | 0.27 uA |
| active_power (conversion), typical only | at most 400 uW | 187.8 | | | 212 uW |
| offset_trimmed (trim), 16 samples, VIN 0.30 V, code from the pin search | within 1.5 mV | -0.46 to +0.01 | | | 1.04 mV |
| offset_trimmed_range (trim), 16 samples, VIN 0.15, 0.30, 0.40 V | within 1.5 mV | -0.475 to +0.075 | | | 1.03 mV |
| offset_untrimmed (trim), sigma of 16 samples | reported | 1.39 | | | |
| comparator_lag_trimmed (trim), 16 samples held at 0 C, 1.08 V and 85 C, 1.32 V, VIN 0.15 and 0.40 V | within 0.5 count | -0.37 to +0.715, four samples outside (pending) | | | unmet |
| held_delay_cold, _hot and their _low rows (held_delay), delay at 0 C and 85 C | 0.22 to 0.34 count | 0.25 to 0.3125 both ends | | | 0.03 count |
| test_mode (test_mode), pin search against the cell-level search | equal | 0 (code 0 both) | | | |
| trim_step_drift (step_drift), step at 0 and 85 C against 27 C | at most 2 % | 0.57 | 0.55 | 0.58 | 1.42 % |
| loop_pm (loop), extracted ramp_ota, worst of ramp and reset, in both configurations | at least 60 deg | 79.2 | 97.9 | 74.0 | 14.0 deg |
| model_agreement (model), model code against transistors | at most 1 LSB | 0 | 0 | 0 | 1 LSB |
| dnl (model), full transfer | at most 0.5 LSB | 0.37 | 0.36 | 0.33 | 0.13 LSB |
| inl (model), end-point line | reported | 0.46 | 0.60 | 0.38 | |
| noise (model), estimate from .noise | at most 0.5 mV rms | 0.31 | 0.28 | 0.36 | 0.14 mV |
| comparator_lag (model, lag routine, pixel column at VIN) | within 0.3 count | 0.266 | 0.266 | 0.266 | 0.034 count |
| comparator_lag_low (model), the same at SLOPE 0's slope, 0.06 count resolution | within 0.3 count | 0.19 | 0.19 | 0.19 | 0.11 count |
| gain_error (conversion), slope against 1 mV per count, SLOPE 58 | reported | +71 % | +35 % | +127 % | |
| ramp_span (conversion), RAMP at count 250, SLOPE 58 | at least 405 mV | 533.0 | 432.3 | 695.0 | 27.3 mV |
| ramp_start (conversion), RAMP after reset release | at most 140 mV | 106.8 | 95.5 | 129.9 | 10.1 mV |
| ramp_restart (restart), start after a full ramp | at most 0.5 mV | 0.080 | 0.027 | 0.095 | 0.41 mV |
| ramp_reach (restart), RAMP at count 250, SLOPE 58 | at least 405 mV | 533.1 | 432.4 | 695.1 | 27.4 mV |
| ramp_reach_mismatch (restart), 16 samples, SLOPE 58 | at least 405 mV | | 411.6 to 451.0 | | 6.6 mV |
| ramp_start_mismatch (restart), 16 samples | at most 140 mV | | | 125.1 to 133.8 | 6.2 mV |
| bias_current (wakeup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 | 0.93 uA |
| startup_current (startup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 | 0.93 uA |
| model_range_low and _high (model_range), codes at 0.15 and 0.40 V, SLOPE 58 | 1 to 254 | 26, 172 | 41, 226 | 9, 120 | 8 codes |
| slope_linearity (slope_array), worst of 64 codes from the end-point line | at most 0.5 step | 0.0069 | 0.0072 | 0.0096 | 0.49 step |
| slope_monotonic (slope_array), smallest step | at least 0.5 step | 0.998 | 0.999 | 0.991 | 0.49 step |
| slope_reach (slope), RAMP at count 250, 0 C and 1.08 V, code searched from codes | at least 405 mV | 414.4 (code 31) | 414.4 (code 52) | 412.5 (code 12) | 7.5 mV |
| slope_start (slope), RAMP after release, 85 C and 1.32 V | at most 140 mV | 127.5 | 125.1 | 130.0 | 10.0 mV |
| slope_codes (slope), codes in 0.15 to 0.40 V, worse end | at least 185 | 191 | 192 | 190 | 5 codes |
| slope_lag_held (slope), lag routine at 27 C and 1.08 V against the held lag | at most 0.15 count | 0.094 | 0.094 | 0.063 | 0.056 count |
| slope_read (slope_read), CODE of a whole-macro conversion against the searched code | equal | | | 0 (234 both) | |
| slope_reach_mismatch (slope), 16 searched samples | at least 405 mV | | 410.4 to 415.9 | | 5.4 mV |
| slope_codes_mismatch (slope), 16 searched samples | at least 185 | | 189 to 196 | | 4 codes |
| logic_bench (logic), failures over 1120 cases | none | 0 | | | |
| logic_reset (logic), unknown outputs | none | 0 | | | |
| flow_slack (flow), worst setup and hold, slow and fast Liberty | at least 0 ns | 0.08 (hold) | | | 0.08 ns |
| flow_routing (flow), detailed-route violations | none | 0 | | | |

Each drawn cell has one row of its own, judged on the cell alone, extracted, with its next stage as
its load:

| cell (row) | limit | typical | slow | fast | margin | size |
|---|---|---|---|---|---|---|
| cmp_preamp (preamp_tau), output time constant | at most 5 ns | 2.44 | 2.54 | 2.41 | 2.5 ns | 33.3 by 42.3 um |
| trim_idac (dac_steps), worst step against the mean step | at most 0.25 step | 0.004 | 0.003 | 0.108 | 0.14 step | 86.7 by 104.6 um |
| trim_idac (dac_settle), settling after a code step | at most 40 ns | 14.0 | 19.5 | 15.0 | 20.5 ns | |
| cmp_latch (latch_decision), decision after the strobe for 0.2 mV | at most 5 ns | 1.18 | 4.35 | 0.64 | 0.65 ns | 21.5 by 48.5 um |
| ramp_ota (loop_pm), loop phase margin | at least 60 deg | 79.2 | 97.9 | 74.0 | 14.0 deg | 49.4 by 63.4 um |

Every drawn cell passes the kit's DRC with no error, LVS matched, and the project's own LU.b and
wide-metal script (`make rules`). The logic is 196 cells (3271 um2) after the OpenROAD
flow, and the power-down bench runs that routed netlist on the kit's cell SPICE. All eight planted faults are
caught: six in ssadc8 (one of them a unit left out of the slope array, caught by slope_linearity),
one in ramp_ota's layout (LVS) and one in the trim DAC's array (a bit-4 unit on bit 3's drain,
caught by dac_steps and by LVS). The crossings of the supply, temperature and process ranges are run outside CI by
`make crossings`, and their figures are in `doc/design_notes.md`.

## Use

The project needs the sign-off tool `signoff` on the PATH, besides ngspice 45 with d_cosim,
Icarus Verilog 13, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`. The logic's flow needs
OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout on the PATH. `signoff`
judges every row of the specification from the project's benches; only a last line of SIGNOFF PASS
is signed off.

Run one conversion at the typical corner and print its code (`code_1`) and error:

    bash .ci/setup && make conversion

Run the tests and the whole sign-off, as CI does:

    bash .ci/setup && make check

`make check` runs the configurations of the four drawn cells beside ssadc8's. `make layout` builds
every drawn cell's GDS into `build/`, `make rules` runs the project's own rule script on them, and
`make picture` redraws their pictures in `doc/`. `make bench BENCH=function CORNER=slow` runs any other bench at one corner, `make logic` runs the
logic's Icarus bench into `build/logic`, and `make flow` runs the logic through the OpenROAD flow
into `build/flow`. After `make check`, `make plots` draws the datasheet's curves from its run
folder (`RUN=build/signoff/ssadc8`). `make gates` runs the logic through the OpenROAD flow into
`build/flow` and writes its routed netlist as SPICE on the kit's standard cells in `build/` (the
power-down bench runs it on transistors; `make signoff` builds it first). `make crossings` runs each block's shortest bench at the four
crossings of the supply, temperature and process ranges, outside CI. The open items, each with its
reason, stand in `signoff/pending`, which `make check` prints at the end. The datasheet is
`doc/datasheet.md`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file; `trim_idac.spice` and `slope_idac.spice` are typed out by `trim_idac.py` and `slope_idac.py` |
| rtl/ | `ssadc8_ctrl` and its d_cosim wrapper |
| tb/ | the self-checking Icarus testbenches of `ssadc8_ctrl`, fed by the model's strobe decisions, and of the testers' searches |
| model/ | the behavioural model, `ssadc8_model.py` |
| flow/ | the OpenROAD flow's configuration and constraints for `ssadc8_ctrl`, and `run_flow.py`, which runs it and reads its reports; `routed_json.tcl` and `gate_spice.py`, which write the flow's routed `ssadc8_ctrl` as SPICE on the kit's standard cells for the power-down bench |
| benches/ | ngspice decks, `crossing.py` (code error against the source level, pin shift and ramp figures), `function.py` (the function row's two whole-macro runs), `macro_run.py` (whole-macro decks run by the command benches), `harness.py` (what the comparator and ramp benches share: running ngspice, the bias block, pin sources, clocked decisions), `trim.py` (the TRIM search from the pins and the trimmed offsets, held at both temperature ends), `held_delay.py` (the comparator's delay at those ends), `trim_search.sv`, `lower_bound.sv` and `pin_search.py` (the tester's lower-bound search of a pin code, in d_cosim and in Python), `test_mode.py` (the search through the macro's pins), `lag.py` (comparator lag at the conversion slope, the routine that the model bench runs), `model.py` (the model's block runs and its conversion), `logic.py` (the logic bench), `slope.py` (the SLOPE search at each corner, as a test floor runs it), `slope_array.sp` with `slope_steps.py` (the slope array alone over its 64 codes), `step_tau.py`, `dac_steps.py`, `dac_settle.py` and `decision.py` (the drawn comparator cells' own figures), `step_drift.py` (the trim step over temperature), `wrdata.py` (reader of ngspice's wrdata tables), and `crossings.toml` (the four range crossings for `make crossings`) |
| layout/ | `ramp_ota.py`, `cmp_preamp.py`, `trim_idac.py` and `cmp_latch.py` (one drawn cell each), `draw.py` (the drawing primitives of the comparator cells), `ramp_ota_png.py` (a cell's picture) and `rule_check.py` (LU.b and wide-metal spacing) |
| signoff/ | the configurations of ssadc8 and of each drawn cell, the locked limits and the pending list |
| tests/ | tests of the Python that computes figures, their cases, and the planted faults |
| doc/ | datasheet, design review table, design notes and the datasheet's plots |
| plots/ | the scripts that draw the datasheet's plots from a signoff run |
