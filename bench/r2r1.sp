sievetrimref r2r1: the core's resistor ratio K = R2/R1, one mismatch sample a run (review R14)
* bgr_core alone with its mirror off (PG at VDDA), so the only currents are the bench's: 1 uA into VB
* flows through R1 into the eight Q2 units, 1 uA into VREF_CORE through R2 into Q3 (VA is left to Q1;
* the drain replicas carry nothing, as the mirror's drains float). R1 and R2 are read from the drops to
* the labelled inner nets E2 and E3, which hold on the extracted core too:
*   k_r2r1   (v(VREF_CORE) - v(E3)) / (v(VB) - v(E2))     r1_kohm, r2_kohm  the two values
* Run with samples for the ratio's mismatch sigma (R1 and R2 units at the kit's width W 2.85 um).
VDDA vdda 0 {vdd}
xcore vdda 0 vdda va vb vrefc bgr_core
IVB vdda vb 1u
IVR vdda vrefc 1u
.control
op
let r1 = (v(vb) - v(xcore.e2))/1u
let r2 = (v(vrefc) - v(xcore.e3))/1u
let k_r2r1 = r2/r1
let r1_kohm = r1/1e3
let r2_kohm = r2/1e3
echo "k_r2r1 = $&k_r2r1"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
.endc
.end
