# sievetrimref

A self-calibrating 1.2 V bandgap reference, hard IP on SKY130 for a 2.4 GHz low-power radio. A 6-bit
successive-approximation search finds the error amplifier's offset at every power-up and trims it out
through a current DAC, so the calibrated reference spread stays within 1.0% at 3 sigma with no
production trim. One supply, VDDA 1.62 to 1.98 V, -40 to 85 C; VREF drives a 2 pF gate load.

```
            +---------------- bgr_core ----------------+       +------ out_filter ------+
 VDDA ------+ M1         M2          M3   (gates = PG) |       |                        |
            | VA         VB          VREF_CORE --------+------>+-- Rf 16 MOhm ------+---+--> VREF
            | Q1 1x      R1, Q2 8x   R2, Q3 1x         |       |-- bypass (BYP) ----+   |    2 pF
            +---+----------+---------------------^-----+       |             Cf 27 pF   |
                VA         VB                    PG            +------------------------+
                |          |                     |
            +---v----------v--- cal_switches ----+----+   startup: pulls PG down until a PG copy
            | INP = VB (run) or VA (CMP); INN = VA    |   carries about half the core current
            | OTA OUT --[HOLD opens]-- PG; Chold      |
            | sense inverter, on only in CMP; CMP_OUT |
            | clamped to VSSA outside CMP             |
            +---+------+----------^---------------+---+
               INP    INN        OUT           CMP_OUT
            +---v------v----------+---+           |      +-------- sar_ctrl (SystemVerilog) --------+
            | ota: two-stage Miller,  |<-TRIMP/N-+----> | CLK, RST_N, CMP_OUT                      |
            | lvt PMOS pair, own bias |  trim_dac  <-----| HOLD, CMP, EQ, BYP, TRIM[5:0], READY      |
            | Cc out in CMP; EQ ties  |  (6 bits)        | (in ngspice through d_cosim, Verilator)  |
            | stage 1 to OUT          |                  +------------------------------------------+
            +-------------------------+
```

Vref = VEB3 + (R2/R1)(VT ln 8 + VOFF); the search removes VOFF. After RST_N rises: 60 cycles of settle,
hold, compare, six bits of search (EQ, then three cycles of wait each), one cycle of EQ, the release
(HOLD, CMP and EQ fall on one edge), 40 cycles of settle, then the bypass opens and READY rises on the
131st rising edge of the 1 MHz clock. The leaves are xschem schematics in cells/, the upper levels hand-written
SPICE in spice/, the logic in rtl/. bgr_core, ota and trim_dac are drawn as short Magic Tcl scripts in
layout/ (pictures beside them: layout/NAME.png, made by layout/png.py), extracted and simulated in
every bench; the other three leaves stay schematic. The SAR has a self-checking SystemVerilog bench and
a reset test in Icarus (bench/logic/, bench/logic.py) and goes through the stock OpenROAD flow (flow/).
model/ holds the error-and-noise model (doc/model.md), which bench/model.py feeds from block
simulations and holds against the transistors. doc/datasheet.md is the datasheet, with its curves in
doc/plots/; doc/design_review.rst lists the design reviews' findings and the run that shows each,
doc/failures.md the design failures met on the way, and doc/records/ the recorded sweeps (the
crossings of the operating range, review R6, and the calibrated spread on 200 mismatch samples before
and after this design's mirror and centring). `make antenna` is the project's own antenna
check of the drawn cells (Magic's antennacheck; signoff's layout checks leave antennas out).

## Results

The specification's rows, copied by tools/readme_table.py from spec/table.md that signoff wrote in the
CI run of commit 1d188ac (`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-26, 1348 s). The
verdict of that run was SIGNOFF PASS for every configuration: signoff/sievetrimref.toml (45 of 45 spec
items, 3 of 3 planted faults caught) and each drawn cell's. Every bench ran on the extracted bgr_core,
ota and trim_dac; signoff words a row 'on the schematic' while any cell of the run is still schematic
(startup, cal_switches and out_filter are). The ready row's worst, 123.97 us, is from a 200 us supply
ramp; a 1 us ramp takes longer (datasheet, section 4). The
spread rows' 30 samples give a 95% chi-square interval of 0.000902-0.001522 sigma/mean, below both
bounds. doc/datasheet.md gives every row at every corner, the design reviews' own rows beside them, and
the curves. signoff/pending was empty at that run; it now lists one figure of that run that no row
judges (datasheet, section 8).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated Vref mismatch spread at 27 C, typical (3 sigma at most 1.0% of the mean; schematic, logic in the loop) | at most 0.0033333 | 0.0011321 | sigma/mean | tt, sigma/mean of 30 samples | 0.0011321 | 0.0011321 | met on the schematic |
| Box-method tempco, -40 to 85 C, code found at 27 C held (extracted core) | at most 60 | 22.97 | ppm/C | ff_hot | 20.2 | 22.97 | met on the schematic |
| Line regulation, 1.62 to 1.98 V, at -40 and 85 C (schematic) | at most 4 | 0.279 | mV/V | ss_cold temp=85 | 0.0034742 | 0.279 | met on the schematic |
| PSRR at 1 MHz at the filtered output (extracted core) | at least 35 | 72.039 | dB | ff_hot | 72.039 | 80.404 | met on the schematic |
| Phase margin of the trimmed OTA loop (extracted core) | at least 45 | 59.826 | deg | ff_hot | 59.826 | 67.385 | met on the schematic |
| Supply at 1.62 V to ready high with Vref within 0.5% of final (whole circuit, schematic) | at most 150 | 123.97 | us | ff_hot | 121.62 | 123.97 | met on the schematic |
| Analog supply current after calibration at 1.8 V, 27 C, typical (schematic) | at most 60 | 15.364 | uA | tt | 15.364 | 15.364 | met on the schematic |
| Model against transistors on calibrated Vref from -40 to 85 C (largest difference) | at most 1.5 | 0.04402 | mV | ss_cold | 0.03705 | 0.04402 | met on the schematic |
| SAR logic: failures of its self-checking bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
| SAR logic: unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| SAR logic through the stock OpenROAD flow: violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| SAR logic: worst setup slack at the slow and fast corners, 5% derate | at least 0 | 5.4277 | ns | tt | 5.4277 | 5.4277 | met |
| SAR logic: worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.105 | ns | tt | 0.105 | 0.105 | met |
| Calibrated Vref mismatch spread at 27 C, typical: stretch, 3 sigma at most 0.5% of the mean | at most 0.0016667 | 0.0011321 | sigma/mean | tt, sigma/mean of 30 samples | 0.0011321 | 0.0011321 | met on the schematic (stretch) |
| Integrated output noise, 1 kHz to 1 MHz (.noise estimate): stretch | at most 30 | 19.435 | uVrms | ff_hot | 8.9076 | 19.435 | met on the schematic (stretch) |
| OTA offset before trim, mean and 3 sigma (reported) | no limit | -1.3907 | mV | tt, 3sigma of 30 samples | -1.3907 | 1.4327 | measured on the schematic (stretch) |
| OTA offset after trim, from the same samples, mean and 3 sigma (reported) | no limit | -0.17159 | mV | tt, 3sigma of 30 samples | -0.17159 | 0.13446 | measured on the schematic (stretch) |
| Calibrated Vref at each corner: process-corner spread (reported, not bound) | no limit | 1.2268 | V | tt | 1.2231 | 1.2268 | measured on the schematic (stretch) |
| Mismatch yield that the model predicts against the 1.0% spread (reported) | no limit | 100 | % | tt | 100 | 100 | measured on the schematic (stretch) |

## Set-up

    make              # leaf netlists (xschem), the SAR's cosim library (Verilator), the drawn cells'
                      # GDS (Magic), the whole circuit at tt
    make test         # signoff on every configuration in signoff/, each bench's time, the pending list
    make antenna      # Magic's antennacheck on every drawn cell's GDS (make test runs it)
    make record-r6    # recorded, outside CI: 30 mismatch samples trimmed at 27 C and swept -40..85 C
    make record-spread  # recorded, outside CI: calmc on seeds 1 to N (N=200), sigma/mean with its 95%
                      # interval, and the model's terms against the samples' blocks (OUT=, J=)
    make crossings    # recorded, outside CI: each block's short bench at the range's crossings
    make layout-png   # the drawn cells' pictures, from the built GDS (KLayout's Python module)
    make model-test   # the model's own arithmetic (pytest, no simulation; make test runs it first)
    make logic        # the SAR's self-checking bench and reset test in Icarus (bench logic)
    make flow         # the SAR through the stock OpenROAD flow on sky130hd (bench flow)
    make datasheet    # the datasheet's curves, doc/plots/*.png (doc/plots.py; RUN= a signoff run's
                      # folder for the calibrated spread)

The project needs these tools on the machine: ngspice 45, xschem, Verilator, Icarus Verilog, Magic,
KLayout (its Python module for the pictures), Yosys and OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, the sky130A kit under PDK_ROOT, Python 3.11 with numpy, scipy, pytest and matplotlib (.ci/run
installs the last four with pip, and Icarus with apt, where they are missing), and `signoff`, the
project's sign-off command (`signoff help`). signoff's last line is its verdict, and only SIGNOFF PASS is signed off:
SIGNOFF OPEN means every failure left stands on the pending list, signoff/pending, which `make test`
prints and which holds every figure not met yet and every part of the specification not built yet.
`make test` fails on SIGNOFF FAIL or ERROR. .ci/run installs what is missing and calls `make` and
`make test`. The configurations: signoff/sievetrimref.toml (kind models: the specification's rows and
the reviews' rows on the whole circuit) and signoff/bgr_core.toml, ota.toml, trim_dac.toml (kind
analog: DRC, LVS, extraction and one row of each drawn cell alone).

The library of the cosim model is loaded by path: keep the clone's path lower-case (ngspice lowers the
case of a netlist).
