Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (issue 4), entered here where they held for the plan. Each
names what the project now does about it and the row of signoff/sievetrimref.toml that shows it. The
design review of the first plan (findings R1 to R13) is docs/review.md.

Case 1: start-up at the corners was tested only on a slow ramp
-------------------------------------------------------------

The startup bench ramps the supply over 200 us, so the core has tens of microseconds to start before
the first settle ends; a fast ramp leaves it a few. Nothing bounded the ramp's speed, and t_ready
compares VREF with its own run's final value, so a code found on a core not yet running would not
show. The startup bench now also runs with the supply up in 1 us, at every corner (rows
``t_ready_fast_ramp`` and ``settled_at_hold_fast_ramp``), and at both ramps it prints the drift of the
mirror's drive, v(VDDA) - v(PG), over the 5 us before HOLD rises (rows ``settled_at_hold`` and
``settled_at_hold_fast_ramp``, at most 1 mV). The first settle count was set from these runs: the slow
ramp, not the fast one, was the harder case, as the power-on reset rises at 1.55 V while the supply
goes on rising for up to 43 us; the first settle is 50 cycles.

Case 2: CMP_OUT had no defined level while the sense inverter was off
---------------------------------------------------------------------

The sense inverter is powered only in CMP, and its output drives a logic gate powered from VDDA; an
inverter cut off at both rails leaves that input floating for the rest of operation, which no bench
with a d_cosim bridge as the receiver would show. cal_switches now clamps CMP_OUT to VSSA with an NMOS
(MSC) whenever CMP is 0, and the switches bench prints CMP_OUT's level in run mode with OTA_OUT swept
over the whole supply, at every corner (row ``cmp_out_clamped``, at most 10 mV), and the cell's supply
current outside CMP (row ``sense_inverter_off``, at most 1 nA). The planted fault
tests/faults/sense_inverter_always_on.patch, an inverter left powered outside CMP, fails the latter.
