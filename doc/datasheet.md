# ssadc8 datasheet

ssadc8 is an 8-bit single-slope column ADC, built as a hard macro for an SG13G2 image-sensor
readout. It converts 0.15 to 0.40 V in 267 cycles of a 50 MHz clock (5.34 us), runs on 1.08 to
1.32 V from 0 to 85 C, draws about 188 uW of analog power while converting and 1.73 uA in
power-down at 85 C (most of it the logic's leakage), and is ready to convert 2 us after EN rises. It uses only sg13_lv MOS,
rsil and rppd resistors and cap_cmim from the IHP SG13G2 PDK.

## Design

A constant-gm beta multiplier (weak-inversion NMOS 1:8 with R_B of rsil) biases every block. Its
start-up device pulls the PMOS mirror gate down until a sense node sees the core conduct, so the
bias wakes in a defined way from power-down and from any supply ramp, and then draws nothing. The
ramp starts from V0, a copy of the core current in ten units of R_B, so V0 is PTAT and does not
follow the rsil sheet resistance. A two-stage Miller OTA with a triode-MOS nulling resistor
integrates a mirrored copy of the bias current on a 4 pF cap_cmim. Its input pair is drawn as a
common-centroid row with dummies. The ramp current comes from a linear array of PMOS units on the
SLOPE pins, I = (47 + code) units, which is set once at test so that every part uses about 190
codes across the input range (Setting the slope). The array runs from its own diode, fed from the
core through a pair of its own.

The comparator is a PMOS-input preamp with an NMOS mirror load, a 6-bit sign-magnitude trim DAC on
that load, and a StrongARM latch behind a small PMOS stage with a cross-coupled load. That stage
takes the latch's kick as common mode and lifts the gain ahead of the latch, and a 100 kohm shunt
across the preamp outputs keeps the comparator's delay at 5.2 to 5.4 ns with the pixel column at
VIN. The trim DAC steers its units between the output and ground, and its unit current comes from a
replica of the preamp pair, so one step holds over temperature. A test-mode switch (cmp_inmux) puts
RAMP or VIN on the preamp's ramp input. The preamp pair is a two-row common centroid with dummies,
its mirror load an ABBA row, the trim DAC's 31 units one array with each bit spread about its
centre, and the latch a mirror image about its clock line. The OTA and the three comparator cells are
drawn, and every figure below simulates their extracted layouts. The latch strobes on the falling clock edge, half a count before
each count edge, so the code error lies between l - 0.5 and l + 0.5 LSB for a comparator lag of l
counts. The counter and sequencer (`rtl/ssadc8_ctrl.sv`) run on the gated clock and hold their
outputs until the next conversion ends, and EN low clears them.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | high to run; low is power-down and resets the logic. Must be low while VDD comes up |
| CLK | in | 50 MHz conversion clock, gated by EN at the pin |
| START | in | sampled on the rising edge of CLK; ignored during a conversion and in test mode |
| TEST | in | static test mode pin, tie low in normal use. High with EN high holds the ramp in reset, puts both comparator inputs on VIN and the latch decision on VALID (Test mode) |
| VIN | in | analog input, 0.15 to 0.40 V; draws 7 to 10 nA while the ramp runs, so its source resistance must stay under about 65 kohm |
| TRIM[5:0] | in | static comparator trim: TRIM5 selects the side, TRIM4 to TRIM0 the size |
| SLOPE[5:0] | in | static ramp-slope trim: the ramp current is (47 + code)/105 of the design current, 0.448 at code 0 to 1.048 at code 63; code 58 (111010) is the design slope. Set once at test (Setting the slope) |
| CODE[7:0] | out | last conversion result, held until the next one ends; EN low clears it to 0 |
| VALID | out | high from the end of a conversion until the next START is taken. In test mode, the latch decision of the strobe before each rising edge |

## Timing of a conversion

| event | clock cycles | time at 50 MHz |
|---|---|---|
| EN rises; bias and ramp start level settle | | within 2 us (wake-up rows) |
| EN synchroniser releases the logic | 2 to 3 after EN | 40 to 60 ns |
| START taken on a rising edge, ramp held in reset | 10 | 200 ns |
| ramp released on a rising edge (count 0), strobed on the next 256 falling edges | 256 | 5.12 us |
| CODE and VALID set on the edge after the last strobe | 1 | 20 ns |
| whole conversion, START to VALID | 267 | 5.34 us |

The code is the count of the last strobe that saw RAMP below VIN: 0 when the first strobe was
already high, and 255 when none was. START while a conversion runs is ignored. EN low in the middle
of a conversion aborts it without VALID, and the next conversion after EN rises again is right
(the logic bench checks both).

## Test mode

A part's comparator offset cannot be seen through CODE, where it adds to the ramp's start level,
so the offset trim is set in test mode. TEST high with EN high switches the preamp's ramp input
from RAMP to VIN, so both comparator inputs sit on one node, and the logic holds the ramp in reset
and puts each latch decision out on VALID. VALID high means that the comparator reads early: with
both inputs equal it decides that the ramp is above VIN. A larger TRIM setting makes it read
earlier. The input select is a pair of transmission gates in front of the preamp, about 1.3 kohm at
slow in the ramp path. In normal operation it moves the comparator's lag by less than the lag
routine's resolution of 0.016 count (the lag is 0.266 count at every corner with it).

TEST is asynchronous to CLK. The input select follows it at once, and the logic takes it through
its own two-stage synchroniser, like EN:

| event | rising CLK edges | what happens |
|---|---|---|
| TEST rises, EN high | 2 to 3 after TEST | test mode starts. A conversion in progress is abandoned without VALID, RST goes high, CODE keeps the last result |
| each edge in test mode | | VALID takes the decision of the strobe on the falling edge before it. START is ignored |
| TEST falls | 2 to 3 after TEST | test mode ends, VALID goes low, RST stays high, CODE keeps the last result |
| START after test mode | from the next edge | taken as usual, and the ramp is already at its start level |
| EN falls in test mode | at once | the logic resets (RST high, VALID and CODE low), and the macro draws its power-down current whatever TEST is |
| EN rises with TEST high | 2 to 3 after EN | test mode starts, and the decisions hold once the bias has woken, 2 us after EN |

The power-down bench holds TEST high for half its run, and the row pd_current takes the larger
of the two halves.

## Trimming the comparator

The TRIM pins hold a signed setting from -31 (TRIM5 high, magnitude 31) to +31 (TRIM5 low), and
each step moves the comparator's threshold by about 0.45 mV at the input (trim step in the model's
terms below). A test floor finds the lowest setting that reads early, at 27 C:

1. Power the part with EN high, TEST high and START low, force VIN to 0.30 V, and wait 2 us for the
   bias to wake.
2. Search the settings -31 to +31 as a lower bound: keep a range from low = -31 to high = 32,
   set TRIM to the middle, (low + high) / 2 rounded down, and take one decision. An early decision
   sets high to the middle, a late one sets low to the middle plus one. Six decisions bring low and
   high together, and low is the setting. A part that never reads early ends at 32 and lies
   outside the trim range.
3. Change TRIM just after a rising edge of CLK, let three more rising edges pass, and take the
   decision as the majority of VALID on the next 16 (early when at least 9 read high). The first
   VALID read comes from the strobe two and a half cycles after the change, and the trim DAC
   settles within one cycle of a step.
4. Write the setting into TRIM and take TEST low.

The search always ends on the early side: a part between two settings takes the first one that
reads early. The comparator's delay of about 0.27 count then centres its lag. The majority of 16 is
there because the comparator's own noise is comparable with a step. The model bench's .noise
estimate gives the comparator 0.16 mV rms at typical (0.31 mV for the whole conversion with the
ramp's noise, which test mode leaves out), and it leaves out the StrongARM's own noise, so we size
the majority for 0.31 mV. Sixteen strobes narrow the band in which a decision can go either way to
about a third of that. ngspice's devices are silent in a transient and the noise is inside the
macro, so no bench can put it in at the pins. The benches take a single strobe a decision, and the
majority rests on the .noise estimate.

The test_mode bench runs this search on the whole macro on transistors at typical: TEST high,
VIN at 0.30 V through 1 kohm, and a tester model (`benches/trim_search.sv`) beside the logic in
d_cosim, which drives the TRIM pins and reads VALID on its pin on the ninth rising edge after each
change. For the nominal part it finds code 0 (`signoff sim signoff/ssadc8.toml test_mode --corner
typical`): setting 0 reads early and -16, -8, -4, -2 and -1 read late. The trim bench's search on
the comparator alone finds the same code, so the row test_mode, the difference in steps, reads 0.

## Characteristics

Corners: typical is tt, 1.2 V, 27 C; slow is ss MOS with wcs passives, 1.08 V, 0 C; fast is ff MOS
with bcs passives, 1.32 V, 85 C. Every figure comes from one clean-clone run of
`.ci/run` at 73c6adc (40.1 minutes alone on 8 cores; the curves are `make plots` of the same run),
whose `make check` runs `signoff run signoff/ssadc8.toml` beside the configurations of the four
drawn cells. ramp_ota, cmp_preamp,
trim_idac and cmp_latch are their extracted layouts in every bench; cgm_bias, slope_idac, ramp_int's
own devices and the core's gates are schematics with junction areas and estimated wire loads between blocks. VIN is fed through a
pixel column, 20 kohm and 2 pF, and the code error is taken against the source level. The model
figures come from the `model` bench of the same run, whose parameters are block runs at that
corner. The source column says which.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| conversion: code error at 0.39 V, START 2 us after EN | at most 1 LSB | +0.64 (code 167) | +0.27 (code 219) | +0.60 (code 116) | extracted |
| function_tt: worst of 0.16, 0.40 and 0.15 V, 0.15 V right after 0.40 V | at most 1 LSB | 0.21 (codes 32, 172, 26) | | | extracted |
| wakeup_bias: bias error 2 us after EN | at most 1 % | 1.3e-7 | 2.3e-6 | 2.4e-7 | schematic bias, extracted loads |
| wakeup_ramp: ramp start error 2 us after EN | at most 0.5 mV | 5.9e-5 | 3.5e-4 | 2.2e-5 | schematic bias, extracted loads |
| startup: bias error after 10 ns, 1 us and 100 us supply ramps, worst | at most 1 % | 2.9e-7 | 2.1e-6 | 1.1e-6 | schematic bias, extracted loads |
| pd_current: EN low, CLK running, routed logic in reset on the kit's cells, worst of four pin settings | at most 2 uA | | | 1.727 uA (analog 0.233, logic 1.494) | extracted, routed logic on transistors |
| active_power: analog, over a conversion | at most 400 uW | 187.8 uW | 140.7 uW | 251.3 uW | extracted |
| offset_trimmed: 16 mismatch samples, VIN 0.30 V | within 1.5 mV | -0.46 to +0.01 mV | | | extracted |
| offset_trimmed_range: the same code at 0.15, 0.30, 0.40 V | within 1.5 mV | -0.475 to +0.075 mV | | | extracted |
| offset_untrimmed: sigma of 16 samples | reported | 1.39 mV | | | extracted |
| comparator_lag_trimmed: 16 trimmed samples at 0 C, 1.08 V and 85 C, 1.32 V, VIN 0.15 and 0.40 V | within 0.5 count | -0.37 to +0.715, four samples outside (open) | | | extracted |
| trim_step_drift: trim step at 0 and 85 C against 27 C | at most 2 % | 0.57 % | 0.55 % | 0.58 % | extracted |
| loop_pm: integrator loop, worst of ramp and reset | at least 60 deg | 79.2 deg | 97.9 deg | 74.0 deg | extracted |
| model_agreement: model code against transistor code | at most 1 LSB | 0 (167, 167) | 0 (219, 219) | 0 (116, 116) | model and extracted |
| dnl: worst over the full transfer | at most 0.5 LSB | 0.37 | 0.36 | 0.33 | model |
| inl: worst, end-point line | reported | 0.46 | 0.60 | 0.38 | model |
| noise: input-referred | at most 0.5 mV rms | 0.31 | 0.28 | 0.36 | estimate from .noise, extracted |
| gain_error: slope against 1 mV a count, SLOPE 58 | reported | +71 % | +35 % | +127 % | extracted |
| comparator_lag: at the corner's conversion slope, pixel column at VIN | within 0.3 count | 0.266 | 0.266 | 0.266 | extracted |
| comparator_lag_low: the same at SLOPE 0's slope, 0.06 count resolution | within 0.3 count | 0.19 | 0.19 | 0.19 | extracted |
| slope_linearity: slope array, worst of 64 codes from the end-point line | at most 0.5 step | 0.0069 | 0.0072 | 0.0096 | schematic array, bias and sink |
| slope_monotonic: smallest step of the array | at least 0.5 step | 0.998 | 0.999 | 0.991 | schematic array, bias and sink |
| slope_reach: RAMP at count 250 at 0 C and 1.08 V, searched code | at least 405 mV | 414.4 mV (code 31) | 414.4 mV (code 52) | 412.5 mV (code 12) | schematic bias and array, extracted OTA |
| slope_start: RAMP after release at 85 C and 1.32 V, searched code | at most 140 mV | 127.5 mV | 125.1 mV | 130.0 mV | schematic bias and array, extracted OTA |
| slope_codes: codes in 0.15 to 0.40 V, worse of the two ends | at least 185 | 191 | 192 | 190 | schematic bias and array, extracted OTA |
| slope_reach_mismatch and slope_codes_mismatch: 16 searched samples | at least 405 mV, 185 | | 410.4 to 415.9 mV, 189 to 196 | | schematic bias and array, extracted OTA |
| ramp_span and ramp_reach: RAMP at count 250, SLOPE 58 | at least 405 mV | 533.0 mV | 432.3 mV | 695.0 mV | extracted |
| ramp_start: RAMP after reset release | at most 140 mV | 106.8 mV | 95.5 mV | 129.9 mV | extracted |
| ramp_restart: start after a full-scale ramp | at most 0.5 mV | 0.080 mV | 0.027 mV | 0.095 mV | extracted |
| ramp_reach_mismatch: 16 samples, SLOPE 58 | at least 405 mV | | 411.6 to 451.0 mV | | extracted |
| ramp_start_mismatch: 16 samples | at most 140 mV | | | 125.1 to 133.8 mV | extracted |
| bias_current and startup_current: settled IB_OTA | 3 to 7 uA | 5.00 uA | 4.20 uA | 6.07 uA | schematic bias |
| model_range: model codes at 0.15 and 0.40 V, SLOPE 58 | 1 to 254 | 26, 172 | 41, 226 | 9, 120 | model |
| logic_bench: failures over 1120 cases | none | 0 | | | RTL in Icarus |
| logic_reset: unknown outputs after reset | none | 0 | | | RTL in Icarus |
| flow_slack: worst setup and hold, slow and fast Liberty, 5 % derate | at least 0 ns | 0.08 ns (hold) | | | OpenROAD flow |
| flow_routing: detailed-route violations | none | 0 | | | OpenROAD flow |

The drawn cells' own rows, each on the cell alone, extracted, with its next stage as its load:

| cell and row | limit | typical | slow | fast |
|---|---|---|---|---|
| cmp_preamp, output time constant for a 0.5 mV step, latch input stage and trim DAC as load | at most 5 ns | 2.44 ns | 2.54 ns | 2.41 ns |
| trim_idac, worst step of the 63 codes against the mean step, into the preamp's load | at most 0.25 step | 0.004 | 0.003 | 0.108 |
| trim_idac, settling within 0.1 step after a code step | at most 40 ns | 14.0 ns | 19.5 ns | 15.0 ns |
| cmp_latch, decision after the strobe for 0.2 mV at the comparator input, behind the preamp | at most 5 ns | 1.18 ns | 4.35 ns | 0.64 ns |
| ramp_ota, integrator loop phase margin | at least 60 deg | 79.2 deg | 97.9 deg | 74.0 deg |

The model's terms at each corner, from the same run:

| term | typical | slow | fast |
|---|---|---|---|
| V0, RAMP at the release edge | 106.85 mV | 95.37 mV | 130.06 mV |
| s, slope (SLOPE 58) | 1.7100 mV a count | 1.3526 mV a count | 2.2662 mV a count |
| t_d, integrator lag | 0.77 count | 0.89 count | 0.70 count |
| r(0), residual at the release | +1.32 mV | +1.21 mV | +1.59 mV |
| comparator offset, trim code 0 | -0.01 mV | +0.01 mV | +0.01 mV |
| comparator delay, pixel column at VIN | 5.43 ns | 5.16 ns | 5.22 ns |
| trim step at the input | 0.446 mV | 0.440 mV | 0.455 mV |
| noise: comparator, ramp buffer, reset, ramp current | 0.16, 0.17, 0.03, 0.20 mV | 0.15, 0.15, 0.03, 0.18 mV | 0.18, 0.20, 0.04, 0.24 mV |
| DNL and INL inside 0.15 to 0.40 V | 0.003, 0.40 LSB | 0.003, 0.47 LSB | 0.002, 0.37 LSB |
| slope at SLOPE 0 and 63 over SLOPE 58, measured | 0.4622, 1.0446 | 0.4656, 1.0441 | 0.4655, 1.0443 |

The specification's binding rows are conversion, wake-up, power-down current, active power,
offset after trim, loop phase margin and model agreement; DNL and noise are its stretch rows. The
other rows are the project's own, where the binding ones cannot see a fault. The crossings of the
supply, temperature and process ranges are run outside CI by `make crossings` (figures in
`doc/design_notes.md`).

The noise is an estimate from .noise of the comparator and the ramp integrator, because ngspice
has no periodic noise analysis and its devices are silent in a transient. It leaves out the
StrongARM's own noise, and it takes the OTA's noise with the integrator held in reset.

The power-down figure holds the whole macro on transistors: the power-down bench runs the logic
as the OpenROAD flow routes it (196 cells) on the kit's standard-cell SPICE, held in reset with its
clock gated, on its own supply ammeter, at four static pin settings (SLOPE 58, SLOPE 0, SLOPE 21
with TRIM +31 at VIN 0.40 V and START high, SLOPE 63 with TRIM -31), each with TEST low and high.
The settings lie within 0.01 uA of each other, and the logic's leakage, 1.49 uA at fast, is most
of the row. In every other bench the logic runs in d_cosim,
which draws no supply current, so active_power is the analog part.

## Input source

VIN drives only the gates of the preamp's pair. While the ramp runs, the pair's tail follows RAMP,
and the gate charge of the VIN device moves with it, so the pin draws a current of about 90 to
97 fF times the ramp's rate: 8.3 nA at typical, 6.6 nA at slow and 10.0 nA at fast at the crossing
for 0.39 V (the pin's shift behind 20 kohm in the conversion bench, 0.166, 0.131 and 0.200 mV).
A source resistance R therefore delays the decision by R times that capacitance, which adds to the
comparator's lag. The code stays within 1 LSB of the signal at every input fraction while the lag
is under 0.5 count, which holds for R up to about 68 kohm at typical, 69 kohm at slow and
73 kohm at fast (the model bench's lag of 0.266 count with 20 kohm, less 0.097, 0.097 and 0.088
count for that 20 kohm, then 0.0049, 0.0048 and 0.0044 count a kohm). When the ramp resets at its end the pin
dips by about 7 mV and recovers with the column's own time constant (40 ns for 20 kohm and 2 pF)
inside the 10 reset cycles; the function bench converts 0.15 V right after 0.40 V through such a
column.

## Setting the slope

The ramp's slope follows R, C and temperature: at code 58 it is 1.36 mV a count at slow and 2.25 at
fast, so a fast part would cover 0.15 to 0.40 V with only 111 codes. The SLOPE pins are therefore
set once per part at test, at 27 C and 1.08 V, the supply with the lowest slope, after TRIM. The
tester reads only CODE, so the search works from the codes of two known inputs.

A SLOPE code passes when the two codes it gives, n1 at 0.15 V and n2 at 0.40 V, prove that RAMP at
count 250 clears 415.5 mV: 405 mV (the top of the range with the comparator's margin) and 10.5 mV
for the reach that a part loses from 27 to 0 C (6.2 to 8.6 mV on nominal parts, up to 10.1 mV on a
mismatched fast part). A code n means that the ramp crossed its input between n - 0.5 and n + 0.5
counts, plus the comparator's lag, so the lowest reach that the codes allow is

    R = 0.40 V + 0.25 V / (n2 - n1 + 1) x (250 - n2 - 0.8)

which takes the top crossing half a code late, the slope a code flatter and the lag at -0.3 count,
the comparator_lag rows' bound. The procedure takes one conversion's noise as 0.41 mV rms, above
the .noise estimate at every corner (0.36 mV at fast), which moves R by about 0.45 mV rms, so a
code passes when R less 1.34 mV (three sigma) clears 415.5 mV.

1. At 27 C and 1.08 V with EN high and TRIM set, search the SLOPE code as a lower bound over 0 to
   63: try the middle of the codes left, and keep the lower half when it passes, the upper half
   when it fails. Six tries settle the code.
2. At each code tried, convert 0.15 V and 0.40 V once each and read n1 and n2 from CODE. A code
   whose n2 is 255 fails.
3. Set the code that the search ends on. If no code passes, set 63.

For example, at typical code 31 reads 36 and 233, so R = 0.40 + 0.25 / 198 x 16.2 = 420.45 mV, and
419.11 mV clears 415.5 mV; code 30 fails, so 31 is set. At 0 C its ramp reaches 414.4 mV at
count 250. The search costs twelve conversions. The slope bench quantises the
crossings of a ramp run at each code as the comparator does, with the lag routine's lag at 27 C
and 1.08 V (0.23 to 0.27 count), and the slope_read row converts 0.40 V on the whole macro at the fast
corner's code to show that CODE gives the code that the search used. With the code set, the part
holds the reach at 0 C and 1.08 V, and the start and the code count at 85 C and 1.32 V (rows
slope_reach, slope_start and slope_codes, with the mismatch rows over 16 searched parts at slow):

![codes across the input range before and after the slope search](slope_codes.png)

| corner | code set | RAMP at count 250, 0 C, 1.08 V | start, 85 C, 1.32 V | codes in 0.15 to 0.40 V, worse end | codes at SLOPE 58 |
|---|---|---|---|---|---|
| typical | 31 | 414.4 mV | 127.5 mV | 191 | 146 |
| slow | 52 | 414.4 mV | 125.1 mV | 192 | 185 |
| fast | 12 | 412.5 mV | 130.0 mV | 190 | 110 |
| slow, 16 parts | 46 to 58 | 410.4 to 415.9 mV | | 189 to 196 | |

(the slope bench of the run in Characteristics, at each corner and over 16 samples at slow; the
column at SLOPE 58 is the model bench's.)

## Transfer

![transfer, DNL and INL of the model at typical](transfer.png)

The model's transfer at typical at SLOPE 58 (`make plots` from the `model` bench's run). The slope
there is 1.71 mV a count at typical, 1.35 at slow and 2.27 at fast; the SLOPE pins bring it to
about 1.25 mV a count at test (Setting the slope), and the chip corrects the rest of the gain
digitally. The
worst DNL (-0.37 LSB at code 1) and INL sit below the input range, where strobe 1 sees the
integrator's start bend about 0.7 mV above the ramp's line. Inside 0.15 to 0.40 V the DNL stays
within 0.005 LSB.

## Wake-up

![bias branch currents and RAMP after EN](wakeup.png)

IB_OTA and the ramp sink's reference after EN rises at typical (`wakeup` bench). The branches
overshoot on the EN edge and settle within about 1 us, and RAMP settles at its start level (106.8 mV) well
before 2 us.

## Integrator loop

![loop gain and phase of the ramp integrator](loop.png)

Loop gain and phase of the integrator around the extracted ramp_ota at typical, in its three
configurations (`loop` bench): ramp near its start, ramp near its top, and reset. The worst phase
margin is 79.2 deg at typical and 74.0 deg at fast.

## Offset and trim

![comparator offset before and after trim over 16 samples](trim_offsets.png)

Comparator offset at typical over 16 mismatch samples (`trim` bench): before trim, with the code
that the search of the TRIM pins found at 0.30 V, and the worst of 0.15, 0.30 and 0.40 V with that
one code. One trim step is about 0.45 mV at the input at typical, and the range is 31 steps either
way. The untrimmed offset spans -1.39 to +3.61 mV (sigma 1.39 mV). The latch's own mismatch,
referred to the input through the preamp's gain, is about 1.5 mV rms of it (design notes, a dev
run on the current latch).

## Layouts

Each drawn cell passes the kit's DRC with no error, LVS matched, and the project's own LU.b and
wide-metal script.

![ramp_ota layout](ramp_ota_layout.png)

ramp_ota (`layout/ramp_ota.py`), 49.4 by 63.4 um. The input pair is one diffusion row, dummy
A A B B B B A A dummy, and the mirror load is drawn the same way.

![cmp_preamp layout](cmp_preamp_layout.png)

cmp_preamp (`layout/cmp_preamp.py`), 33.3 by 42.3 um. The input pair sits in its own n-well on
TAIL as two rows, dummy A B dummy over dummy B A dummy, the mirror load is an ABBA row with its
dummies on OUTN, and the two halves of the output shunt stand side by side.

![trim_idac layout](trim_idac_layout.png)

trim_idac (`layout/trim_idac.py`), 86.7 by 104.6 um. The 31 magnitude units, each bit
point-symmetric about the centre unit, lie in one array between two rows of bias-diode units,
inside a ring of dummy units. The cascodes and switches sit in rows below the array, and the gm
reference in a row under the switches and two rows over the array.

![cmp_latch layout](cmp_latch_layout.png)

cmp_latch (`layout/cmp_latch.py`), 21.5 by 48.5 um. The cell is a mirror image about its clock
line, with the StrongARM's cross-coupled core drawn by hand so that each X node carries about
4.5 fF of wiring.

## Open items

`signoff/pending` holds four items, and the run above ended SIGNOFF OPEN for ssadc8 and SIGNOFF
PASS for the four drawn cells:

| item | state |
|---|---|
| comparator_lag_trimmed | unmet: 0.715 count at worst against 0.5 (sample 6, 85 C, 1.32 V, VIN 0.15 V), four of 16 trimmed samples outside. A part whose offset is mostly the latch's moves with temperature and input level |
| cgm_bias | not drawn yet, so every bench simulates its schematic |
| slope_idac | not drawn yet |
| ramp_cap | not drawn yet (ramp_int's capacitor, reset switch, sink and clamps) |

The model and the noise figure rest on the limits that the model bench states (no periodic noise
analysis, the StrongARM's own noise left out). The power-down figure runs the logic as the
OpenROAD flow routes it, on the kit's standard-cell transistors: 1.494 uA of the 1.727 uA at fast.
