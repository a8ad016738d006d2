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

Vref = VEB3 + (R2/R1)(VT ln 8 + VOFF); the search removes VOFF. After RST_N rises: 50 cycles of settle,
hold, compare, six bits of search (EQ, then three cycles of wait each), one cycle of EQ, the release
(HOLD, CMP and EQ fall on one edge), 40 cycles of settle, then the bypass opens and READY rises: 122
cycles of the 1 MHz clock. The leaves are xschem schematics in cells/, the upper levels hand-written
SPICE in spice/, the logic in rtl/; docs/review.md lists the design review's findings and the run
that shows each, docs/failures.md the design failures met on the way, doc/design_review.rst the cases
of the second review.

## Results

RESULTS_TABLE

## Set-up

    make          # leaf netlists (xschem), the SAR's cosim library (Verilator), the whole circuit at tt
    make test     # signoff on every configuration in signoff/, each bench's time, the pending list

The project needs these tools on the machine: ngspice 45, xschem, Verilator, the sky130A kit under
PDK_ROOT, and `signoff`, the project's sign-off command (`signoff help`). signoff's last line is its
verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means every failure left stands on the
pending list, signoff/pending, which `make test` prints and which holds every figure not met yet and
every part of the specification not built yet. `make test` fails on SIGNOFF FAIL or ERROR.
.ci/run installs what is missing and calls `make` and `make test`.

The library of the cosim model is loaded by path: keep the clone's path lower-case (ngspice lowers the
case of a netlist).
