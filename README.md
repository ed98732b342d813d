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
about 1.70 mV per count at typical, so the gain against 1 mV per count is about +70 %. The slope
spreads over corners and is meant to be corrected digitally.

## Results

The figures below are from one clean-clone run of `.ci/run` (`make check`, which runs
`signoff run signoff/ssadc8.toml` and `signoff run signoff/ramp_ota.toml`), 26.5 minutes on 8 cores.
In every ssadc8 bench ramp_ota is its extracted layout and the other blocks are schematics
(junction areas and estimated wire loads). The ssadc8 verdict was SIGNOFF OPEN, with 19 of its
24 rows met and the other 5 (the model and logic rows) in `signoff/pending`; ramp_ota was
SIGNOFF PASS. One bench at one corner is `signoff sim signoff/ssadc8.toml BENCH --corner CORNER`.
Corners: typical is tt, 1.2 V, 27 C; slow is ss with wcs passives, 1.08 V, 0 C; fast is ff with
bcs passives, 1.32 V, 85 C. The margin is the distance of the worst figure from its limit.

| row (bench) | limit | typical | slow | fast | margin |
|---|---|---|---|---|---|
| conversion (conversion), code error at 0.39 V | at most 1 LSB | -0.23 (code 167) | +0.08 (code 217) | -0.46 (code 116) | 0.54 LSB |
| function_tt (function), worst of 0.16, 0.40, 0.15 V | at most 1 LSB | 0.21 (codes 32, 173, 26) | | | 0.79 LSB |
| wakeup_bias (wakeup), bias error 2 us after EN | at most 1 % | 9.8e-8 | 4.2e-7 | 1.2e-7 | 1 % |
| wakeup_ramp (wakeup), ramp start error 2 us after EN | at most 0.5 mV | 2.1e-5 | 1.4e-4 | 5.9e-6 | 0.5 mV |
| startup (startup), worst of 10 ns, 1 us, 100 us ramps | at most 1 % | 4.0e-7 | 5.4e-7 | 2.6e-7 | 1 % |
| pd_current (pdcurrent), EN low, CLK at 50 MHz | at most 2 uA | | | 0.174 | 1.83 uA |
| active_power (conversion) | at most 400 uW | 141.0 | 105.4 | 189.6 | 259 uW |
| offset_trimmed (trim), 16 samples, VIN 0.30 V | within 1.5 mV | -0.27 to +0.23 | | | 1.23 mV |
| offset_trimmed_range (trim), 16 samples, VIN 0.15, 0.30, 0.40 V | within 1.5 mV | -0.32 to +0.25 | | | 1.18 mV |
| offset_untrimmed (trim), sigma of 16 samples | reported | 1.75 | | | |
| loop_pm (loop), extracted ramp_ota, worst of ramp and reset; the same in both configurations | at least 60 deg | 78.7 | 97.1 | 73.4 | 13.4 deg |
| comparator_lag (lag), lag at the conversion slope | within 0.3 count | 0.078 | 0.078 | 0.047 | 0.22 count |
| gain_error (conversion), slope against 1 mV per count | reported | +70 % | +36 % | +125 % | |
| ramp_span (conversion), RAMP at count 250 | at least 405 mV | 530.8 | 435.1 | 690.0 | 30.1 mV |
| ramp_start (conversion), RAMP after reset release | at most 140 mV | 106.6 | 95.3 | 129.7 | 10.3 mV |
| ramp_restart (restart), start after a full ramp | at most 0.5 mV | 0.080 | 0.006 | 0.094 | 0.41 mV |
| ramp_reach (restart), RAMP at count 250 | at least 405 mV | 530.9 | 435.2 | 690.1 | 30.2 mV |
| ramp_reach_mismatch (restart), 16 samples | at least 405 mV | | 419.5 to 452.6 | | 14.5 mV |
| ramp_start_mismatch (restart), 16 samples | at most 140 mV | | | 124.7 to 134.0 | 6.0 mV |
| bias_current (wakeup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 | 0.93 uA |
| startup_current (startup), settled IB_OTA | 3 to 7 uA | 5.00 | 4.20 | 6.07 | 0.93 uA |

The drawn ramp_ota passes the kit's DRC with no error and LVS with 14 devices and 7 ports matched,
and is 49.4 by 63.4 um (3136 um2). The model rows (model_agreement, DNL, INL, noise) have no figure
yet; they stand in `signoff/pending`. The crossings of the supply, temperature and process ranges are run outside CI
by `make crossings`, and their figures are in `doc/design_notes.md`.

The logic's rows come from the stock OpenROAD flow (`flow/run_flow.py`), timed with the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate. The figures below are from one
run of `signoff sim signoff/ssadc8.toml flow`, which took 2.5 minutes on two cores. The other rows
were not rerun with it.

| row (bench) | limit | figure |
|---|---|---|
| flow_slack (flow), worst setup and hold slack of both corners | at least 0 ns | 0.07 (hold, fast); setup 3.70 |
| flow_routing (flow), detailed-route violations | at most 0 | 0 |
| area_um2 (flow), standard cells without fillers | reported | 3041 um2 |
| leakage_fast_nw (flow), at the fast corner | reported | 99.3 nW |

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

`make bench BENCH=function CORNER=slow` runs any other bench at one corner, and `make flow` runs
the logic through the OpenROAD flow into `build/flow`. The open items, each with its reason, stand
in `signoff/pending`, which `make check` prints at the end.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a file; `trim_idac.spice` is typed out by `trim_idac.py` |
| rtl/ | `ssadc8_ctrl` and its d_cosim wrapper |
| flow/ | the OpenROAD flow's configuration and constraints for `ssadc8_ctrl`, and `run_flow.py`, which runs it and reads its reports |
| benches/ | ngspice decks, `crossing.py` (code error and ramp figures), `trim.py` (trim search), `lag.py` (comparator lag at the conversion slope), `wrdata.py` (reader of ngspice's wrdata tables), and `crossings.toml` (the four range crossings for `make crossings`) |
| layout/ | `ramp_ota.py` (the drawn OTA), `ramp_ota_png.py` (its picture) and `rule_check.py` (LU.b and wide-metal spacing) |
| signoff/ | the configurations of ssadc8 and of the drawn ramp_ota, the locked limits and the pending list |
| tests/ | tests of the Python that computes figures, their cases, and the planted faults |
| doc/ | design review table, design notes and the layout picture |
