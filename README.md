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
every bench; the other three leaves stay schematic. doc/design_review.rst lists the design reviews'
findings and the run that shows each, doc/failures.md the design failures met on the way, and
doc/records/ the recorded sweeps (the crossings of the operating range, review R6).

## Results

The specification's rows, copied from spec/table.md that signoff wrote in the CI run of commit 7602888 (`bash .ci/run` in a fresh clone, 2026-12-25); the design review's own rows of that run are in docs/review.md, and what is not met or not built yet is in signoff/pending. The verdict of that run was SIGNOFF OPEN: every binding row on transistors met at every corner it names, the rows of the model, the logic's bench and the flow open (not built yet). 'On the schematic': no block is drawn yet, so the rows that name the extracted core are judged on the schematic until it is.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated Vref mismatch spread at 27 C, typical (3 sigma at most 1.0% of the mean; schematic, logic in the loop) | at most 0.0033333 | 0.0021668 | sigma/mean | tt, sigma/mean of 30 samples | 0.0021668 | 0.0021668 | met on the schematic |
| Box-method tempco, -40 to 85 C, code found at 27 C held (extracted core) | at most 60 | 25.82 | ppm/C | ff_hot | 22.47 | 25.82 | met on the schematic |
| Line regulation, 1.62 to 1.98 V, at -40 and 85 C (schematic) | at most 4 | 0.3346 | mV/V | ss_cold temp=85 | 0.050629 | 0.3346 | met on the schematic |
| PSRR at 1 MHz at the filtered output (extracted core) | at least 35 | 59.769 | dB | ff_hot | 59.769 | 69.234 | met on the schematic |
| Phase margin of the trimmed OTA loop (extracted core) | at least 45 | 63.514 | deg | ff_hot | 63.514 | 70.142 | met on the schematic |
| Supply at 1.62 V to ready high with Vref within 0.5% of final (whole circuit, schematic) | at most 150 | 113.97 | us | ff_hot | 111.62 | 113.97 | met on the schematic |
| Analog supply current after calibration at 1.8 V, 27 C, typical (schematic) | at most 60 | 14.881 | uA | tt | 14.881 | 14.881 | met on the schematic |
| Model against transistors on calibrated Vref from -40 to 85 C (largest difference) | at most 1.5 |  | mV |  |  |  | not measured |
| SAR logic: failures of its self-checking bench | at most 0 |  | failures |  |  |  | not measured |
| SAR logic: unknown outputs after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| SAR logic through the stock OpenROAD flow: violations after detailed routing | at most 0 |  | violations |  |  |  | not measured |
| SAR logic: worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR logic: worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Calibrated Vref mismatch spread at 27 C, typical: stretch, 3 sigma at most 0.5% of the mean | at most 0.0016667 | 0.0021668 | sigma/mean | tt, sigma/mean of 30 samples | 0.0021668 | 0.0021668 | missed on the schematic (stretch) |
| Integrated output noise, 1 kHz to 1 MHz (.noise estimate): stretch | at most 30 | 16.238 | uVrms | ff_hot | 9.3453 | 16.238 | met on the schematic (stretch) |
| OTA offset before trim, mean and 3 sigma (reported) | no limit | -1.351 | mV | tt, 3sigma of 30 samples | -1.351 | 1.5968 | measured on the schematic (stretch) |
| OTA offset after trim, from the same samples, mean and 3 sigma (reported) | no limit | -0.076972 | mV | tt, 3sigma of 30 samples | -0.076972 | 0.19604 | measured on the schematic (stretch) |
| Calibrated Vref at each corner: process-corner spread (reported, not bound) | no limit | 1.2273 | V | tt | 1.2245 | 1.2273 | measured on the schematic (stretch) |
| Mismatch yield that the model predicts against the 1.0% spread (reported) | no limit |  | % |  |  |  | not measured (stretch) |

## Set-up

    make              # leaf netlists (xschem), the SAR's cosim library (Verilator), the drawn cells'
                      # GDS (Magic), the whole circuit at tt
    make test         # signoff on every configuration in signoff/, each bench's time, the pending list
    make record-r6    # recorded, outside CI: 30 mismatch samples trimmed at 27 C and swept -40..85 C
    make crossings    # recorded, outside CI: each block's short bench at the range's crossings
    make layout-png   # the drawn cells' pictures, from the built GDS (KLayout's Python module)

The project needs these tools on the machine: ngspice 45, xschem, Verilator, Magic, the sky130A kit
under PDK_ROOT, KLayout's Python module (for the pictures only), and `signoff`, the project's sign-off
command (`signoff help`). signoff's last line is its verdict, and only SIGNOFF PASS is signed off:
SIGNOFF OPEN means every failure left stands on the pending list, signoff/pending, which `make test`
prints and which holds every figure not met yet and every part of the specification not built yet.
`make test` fails on SIGNOFF FAIL or ERROR. .ci/run installs what is missing and calls `make` and
`make test`. The configurations: signoff/sievetrimref.toml (kind models: the specification's rows and
the reviews' rows on the whole circuit) and signoff/bgr_core.toml, ota.toml, trim_dac.toml (kind
analog: DRC, LVS, extraction and one row of each drawn cell alone).

The library of the cosim model is loaded by path: keep the clone's path lower-case (ngspice lowers the
case of a netlist).
