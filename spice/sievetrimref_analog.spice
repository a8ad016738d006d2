* sievetrimref_analog: the six leaves of sievetrimref wired, written as SPICE, not netlisted (the block diagram is in README.md).
* Ports: supply, the filtered output, and the logic's controls (all at 0/VDDA) and its comparator input.
*   HOLD   1 opens the OTA_OUT-PG switch (Chold keeps PG)      CMP, CMPB  compare mode and its complement
*   EQ     1 ties the OTA's first-stage output to OUT          BYP        1 bypasses the filter resistor
*   D0-D5  trim code (D5 the MSB)                               CMP_OUT    sense inverter output to the SAR
* Wire loads are estimates (C_W*, marked) until a block is drawn; a drawn block's layout brings its own.
* The VPROBE_* sources are 0 V ammeters of the upper level (no device): the supply split per block, the
* start-up injector's current out of PG, and the OTA's output current (the loop bench's break).
.subckt sievetrimref_analog VDDA VSSA VREF HOLD CMP CMPB EQ BYP D0 D1 D2 D3 D4 D5 CMP_OUT

xcore  vdda_core VSSA PG VA VB VREF_CORE                  bgr_core
xsu    vdda_su   VSSA pg_su                               startup
xota   vdda_ota  VSSA PG INP INN ota_o TRIMP TRIMN CMP CMPB EQ ota
xdac   vdda_dac  VSSA PG D0 D1 D2 D3 D4 D5 TRIMP TRIMN CMP      trim_dac
xsw    vdda_sw   VSSA VA VB OTA_OUT PG INP INN HOLD CMP CMP_OUT cal_switches
xflt   VDDA      VSSA VREF_CORE VREF BYP                  out_filter

* ammeters: supply current per block, and the injector's current out of PG
VPROBE_CORE vdda vdda_core 0
VPROBE_SU   vdda vdda_su   0
VPROBE_OTA  vdda vdda_ota  0
VPROBE_DAC  vdda vdda_dac  0
VPROBE_SW   vdda vdda_sw   0
VPROBE_INJ  PG   pg_su     0
* the OTA's output current, and the loop bench's break (Tian's method at the OTA's OUT pin, so that the
* HOLD switch and C_PG lie inside the loop: review R5); + side at the OTA
VPROBE_OUT  ota_o OTA_OUT  0

* estimated wire loads (marked): about 0.1 fF/um of metal 1-2 over the routes a floorplan of the core
* beside the OTA suggests; PG and VREF_CORE run furthest (to the DAC and the filter)
C_WPG      PG        VSSA 60f
C_WVA      VA        VSSA 20f
C_WVB      VB        VSSA 20f
C_WVREFC   VREF_CORE VSSA 40f
C_WOUT     OTA_OUT   VSSA 20f
C_WINP     INP       VSSA 10f
C_WINN     INN       VSSA 10f
C_WTRIMP   TRIMP     VSSA 15f
C_WTRIMN   TRIMN     VSSA 15f
.ends sievetrimref_analog
