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
        |  +------------->| reset switch, I_ramp sink  |--+ |
        |  ib_ramp        +----------------------------+  | |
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
100 kohm shunt across the preamp outputs keeps the comparator's delay near 1.3 ns.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | high to run; low is power-down and resets the logic. Must be low while VDD comes up |
| CLK | in | 50 MHz conversion clock, gated by EN at the pin |
| START | in | sampled on the rising edge of CLK; ignored during a conversion |
| VIN | in | analog input, 0.15 to 0.40 V |
| TRIM[5:0] | in | static comparator trim: TRIM5 selects the side, TRIM4 to TRIM0 the size |
| CODE[7:0] | out | last conversion result, held until the next one ends |
| VALID | out | high from the end of a conversion until the next START is taken |

## Conversion

START is taken on the first rising edge after the EN synchroniser releases (two to three cycles
after EN), so a START 2 us after EN always converts. The ramp is held in reset for 10 cycles, then
released on a rising edge (count 0) and strobed 256 times. The latch strobes on the falling edges,
so strobe j is taken half a count before count edge j. The code is the count of the last strobe
that saw RAMP below VIN, 0 when the first strobe was already high, and 255 when no strobe was. With
a crossing at the fractional count c and a comparator lag of l counts, the code is
ceil(c + l - 0.5), so the error against c lies between l - 0.5 and l + 0.5 LSB. For example, a
crossing at count 174.3 with no lag gives code 174. The slope is
about 1.61 mV per count at typical, so the gain against 1 mV per count is about +61 %. The slope
spreads over corners and is meant to be corrected digitally.

## Results

All figures are from the schematics (junction areas and estimated wire loads, no layout yet), each
from one run of `make check` (that is, `signoff run signoff/ssadc8.toml`) in a clean clone, with the
bench named in the first column; the run's verdict was SIGNOFF OPEN, with 14 of 19 rows met and the
other 5 in `signoff/pending`. One bench at one corner is `signoff sim signoff/ssadc8.toml BENCH
--corner CORNER`. Corners: typical is tt, 1.2 V, 27 C; slow is ss with wcs passives, 1.08 V, 0 C;
fast is ff with bcs passives, 1.32 V, 85 C.

| row (bench) | limit | typical | slow | fast |
|---|---|---|---|---|
| conversion (conversion), code error at 0.39 V | at most 1 LSB | 0.28 (code 174) | 0.23 (code 232) | 0.07 (code 119) |
| function_tt (function), worst of 0.16, 0.40, 0.15 V | at most 1 LSB | 0.54 (codes 31, 180, 25) | | |
| wakeup_bias (wakeup), bias error 2 us after EN | at most 1 % | 1.1e-7 | 2.8e-7 | 1.2e-7 |
| wakeup_ramp (wakeup), ramp start error 2 us after EN | at most 0.5 mV | 1.9e-5 | 1.3e-4 | 5.2e-6 |
| startup (startup), worst of 10 ns, 1 us, 100 us ramps | at most 1 % | 3.6e-7 | 2.5e-7 | 2.3e-7 |
| pd_current (pdcurrent), EN low, CLK at 50 MHz | at most 2 uA | | | 0.17 |
| active_power (conversion) | at most 400 uW | 135 | 101 | 181 |
| offset_trimmed (trim), 16 samples | within 1.5 mV | -0.27 to +0.25 | | |
| offset_untrimmed (trim), sigma of 16 samples | reported | 1.61 (mean -0.56) | | |
| loop_pm (loop), ramp and reset configurations | at least 60 deg | 84.9 | 101.4 | 80.6 |
| gain_error (conversion), slope against 1 mV per count | reported | +61 % | +26 % | +116 % |
| ramp_span (conversion), RAMP at count 250 | at least 405 mV | 512 | 412 | 673 |
| ramp_start (conversion), RAMP after reset release | at most 140 mV | 110.8 | 99.2 | 134.9 |
| ramp_restart (restart), start after a full ramp | at most 0.5 mV | 0.025 | 0.12 | 0.032 |
| bias_current (wakeup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 |
| startup_current (startup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 |

The logic rows (logic bench, reset test, flow slack and routing) have no figure yet; they stand
in `signoff/pending`.

The model rows came later and are not in that `make check` run. Their figures are from one
`signoff sim signoff/ssadc8.toml model --corner CORNER` run each (and `model_range` for the range
rows). The model's parameters come from block runs at the same corner, its DNL and INL are taken
against the end-point line over the full transfer, and the noise is an estimate from .noise.
`doc/design_notes.md` has the model's terms and the rest of its figures.

| row (bench) | limit | typical | slow | fast |
|---|---|---|---|---|
| model_agreement (model), model code against the transistors' at 0.39 V | at most 1 LSB | 0 (code 167) | 0 (code 217) | 0 (code 116) |
| dnl (model), worst over codes 1 to 254 | stretch, at most 0.5 LSB | 0.37 (code 1) | 0.34 (code 1) | 0.34 (code 1) |
| inl (model), worst against the end-point line | reported | 0.46 (code 5) | 0.58 (code 7) | 0.38 (code 4) |
| noise (model), input-referred, estimate from .noise | stretch, at most 0.5 mV rms | 0.37 | 0.33 | 0.43 |
| model_range_low (model_range), model code at 0.15 V | at least 1 | 26 | 41 | 10 |
| model_range_high (model_range), model code at 0.40 V | at most 254 | 173 | 224 | 121 |

## Use

The project needs the sign-off tool `signoff` on the PATH, besides ngspice 45 with d_cosim,
Icarus Verilog 13, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` judges every row of
the specification from the project's benches; only a last line of SIGNOFF PASS is signed off.

Run one conversion at the typical corner and print its code (`code_1`) and error:

    bash .ci/setup && make conversion

Run the tests and the whole sign-off, as CI does:

    bash .ci/setup && make check

`make bench BENCH=function CORNER=slow` runs any other bench at one corner. The open items, each
with its reason, stand in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file; `trim_idac.spice` is typed out by `trim_idac.py` |
| rtl/ | `ssadc8_ctrl` and its d_cosim wrapper |
| benches/ | ngspice decks, `crossing.py` (code error and ramp figures), `trim.py` (trim search), `lag.py` (comparator lag at the conversion slope), `model.py` (the model's block runs, its DNL, INL and noise, and the conversion it is held to), `wrdata.py` (reader of ngspice's wrdata tables), and `crossings.toml` (the four range crossings for `make crossings`) |
| model/ | `ssadc8_model.py`, the behavioural model of a conversion |
| layout/ | `ramp_ota.py` (the drawn OTA), `ramp_ota_png.py` (its picture) and `rule_check.py` (LU.b and wide-metal spacing) |
| signoff/ | the configurations of ssadc8 and of the drawn ramp_ota, the locked limits and the pending list |
| tests/ | tests of the Python that computes figures, their cases, and the planted faults |
| doc/ | design review table, design notes and the layout picture |
