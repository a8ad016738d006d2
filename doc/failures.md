# Design failures

Each failure met while building sievetrimref, with its cause and its fix, a few lines each. Figures are
from the block or whole-circuit runs named beside them (`signoff sim signoff/sievetrimref.toml BENCH
--corner C`, or a scratch deck where it says so); none is a sign-off figure.

## Interface

**PG sits 1.05-1.28 V below VDDA, not 0.6-0.75 V.** The first plan took a typical PMOS threshold; the
kit's pfet_01v8 at L = 8-16 um has |Vtp| near 1.05 V, so the PG-family unit (W4/L16, 0.31 uA) needs a
gate drive of 1.15 V at tt, 1.27 V at ss_cold, 1.05 V at ff_hot: PG is 0.35 V at ss_cold, 0.59 V at tt,
0.82 V at ff_hot (core_ideal bench). Fix: the HOLD switch was sized for that level (an NMOS half
carries it), the OTA's output stage swings to 0.3 V, and M3 keeps its headroom without a cascode.

**The PG unit moved from W4/L8 to W4/L16; the copies did not at first.** The core's mirror needed L16
for matching (below), while the OTA's and the DAC's PG copies stayed at L8 and carried twice their
current: iq read 20 uA at tt in the first whole-circuit run (startup bench). Fix: every PG copy is the
W4/L16 unit; iq 13.9 uA.

## bgr_core and startup

**Mirror mismatch.** Eight W4/L8 units a branch gave 0.70% M1:M2 sigma and 4.8 mV of VREF_CORE sigma
(30 seeds, ideal clamp, scratch), which alone breaks the 4.0 mV budget. Cause: VT mismatch at
gm/Id near 12. Fix: W4/L16 units (0.39%, 2.9 mV).

**Drain replicas tracked R2 poorly.** The replica resistors that put M1 and M2's drains at VREF_CORE's
level were W0.35 res_high_po: the kit's narrow-width term moved them about 2.5% against R2 over
corners, and I3/I1 moved 0.13%/V at ff_hot. Fix: W0.69 units (0.024%/V).

**Start-up relaxation at high supply and cold (review R15).** At ss, 1.98 V, -40 C (res and cap
high) with the supply up in 1 us, the single W1/L8 injector pulled 17-22 uA out of PG; the core went
to 3.5 times its current, VB - VA saturated the OTA, and the OTA's slew-limited recovery carried the
core current below the sense threshold (about a fifth of nominal), so the injector fired again every
2.5 us and never stopped: READY rose with VREF 4.9% low (0.944 V), t_ready 155 us, release kick 41.6
mV, 1.2 uA out of PG after READY (`signoff sim ... startup --corner ss_cold --at vdd=1.98 --at
tramp=1e-6`, before the fix). Cause: injection far stronger than the core's own current, not the sense.
Fix: two W0.42/L16 devices in series (2.5-3.7 uA, about the core's own current), so PG falls at about
0.2 V/us and the core cannot overshoot far before the sense lets go; a W0.42/L8 single device (about
10 uA) still fired three more times before settling (scratch decks). After: t_ready 120.7 us, VREF
1.2247 V, kick 1.2 mV, 0.002 nA after READY at the same case (same command).

**False hand-over on a slow ramp.** On the 200 us ramp the injector let go at VDDA 0.94 V with 43 nA in
the core: the sense comparator's reference side (a diode and large gates, about 0.8 pF) lagged. Fix:
MA and MB at W2/L0.5.

**Start-up sense over budget.** 0.509 uA at ff_hot against 0.5 uA. Fix: a narrower PG copy (W1.2/L16)
and a larger degeneration (2 x 145 kOhm); 0.473 uA.

**Phase margin lost to the larger mirror (review R27).** The mirror went from eight W4/L16 units a
branch to 16 strings of two (same W/L and PG level, 4x the gate area: I2/I1 and I3/I1 sigma 0.33% to
0.18%, 40 seeds, `signoff sim signoff/bgr_core.toml mirror --corner tt --samples 40 --schematic`).
Its gates put 22 pF more on PG: with Chold's six 27.3 um units, C_PG 40.9 / 43.3 / 39.4 pF and phase
margin 38.5 / 41.3 / 36.1 deg at tt / ss_cold / ff_hot, against 18.9 / 20.4 / 17.7 pF and 58.2 / 60.7 /
55.4 deg before (limit 45; `signoff sim signoff/sievetrimref.toml loop --corner tt,ss_cold,ff_hot -j 2
--schematic` at 0fd9089 and e636de3). Cause: C_PG loads the OTA's second stage; the loop's -180 deg
point fell from 1.6 to 0.8 MHz at tt. Attempt: Chold down to one 10 um MIM unit (0.2 pF), the smallest
tried that keeps the kick and settle rows: C_PG 32.1 / 33.4 / 31.5 pF, 42.8 / 46.2 / 39.6 deg, still
short. Chold is a weak lever now: with the drawn OTA at ff_hot, six, three and one 27.3 um units and the
10 um unit gave 33.0, 34.6, 35.8 and 36.3 deg and a code-63 kick of 2.8, 3.4, 3.9 and 4.2 mV (kick and
loop benches; a scratch copy of the configuration without bgr_core's layout key, as its layout was not
redrawn yet). On the redrawn, extracted core: 38.5 / 42.1 / 35.4 deg, C_PG 33.0 / 34.2 / 32.4 pF (same
loop command without --schematic, d213257). Open: the margin is to be won back in the OTA.

**Kit trap.** pfet_01v8 narrower than 0.55 um at L = 8-20 um stops ngspice with "Fatal: Pclm" at ss,
-40 C, and no pfet bin is longer than 20.2 um. Fix: wider devices, L at most 16.

## ota and trim_dac

**Gain.** A plain two-stage OTA gave 79.9-81.8 dB (pair and second-stage output conductance). Fix: a
cascode on the second stage's NMOS, 91-94 dB (ota_ol bench).

**Slow comparator.** EQ shorting the first-stage output to its diode node left each trial a few mV
from the second stage's trip point, which moves with corner: 2.6-5.0 us to resolve half an LSB against
W = 3 us (comparator bench). Fix: EQ ties the first-stage output to OUT, diode-connecting the second
stage, so each trial starts at its own trip point: 0.86-1.16 us.

**Memory through the well.** With the input pair's body at its source (TAIL), a railed trial left
charge on the tail through the well's capacitance: 1.6-3.9 us to resolve. Fix: body at VDDA; the
lost tail headroom came back with the pair at L = 1 um (same area) and wider bias units.

**Bias coupling.** One bias node for the tail and the second-stage load let OUT's swing couple
through the load's gate-drain capacitance into the tail: a wrong-way swing and ringing, 2.5 us at
ss_cold. Fix: a separate bias node (PB2) for the second-stage load.

**Slow DAC bias.** A two-step divider fed 19 nA into 76 gates and took 170-210 us to settle after
power-up. Fix: one L = 4 diode fed by the whole 0.31 uA PG copy; 4 us.

**Trim step moves with the supply.** Line regulation read 7.9-9.1 mV/V at codes 0 and 63 (linereg
bench, tt, -40 and 85 C) against 0.77 at mid code. Cause: the trim's input-referred step is the DAC
unit current over gm1, and over 1.98 to 1.62 V the tail unit (pfet W16/L2, VDS moving 1:1 with the
supply) fell 3.1%, the NMOS mirror feeding the tail's bias fell 2%, while the DAC's reference rose
0.9%. Attempts (figures at tt, -40 C, codes 0 / 63 unless named): tail and its diode at W64/L8, worse
(11.8 mV/V at code 0: the tail's VDS sits nearer its knee); the NMOS bias mirror at L16, 6.4; that plus
a tail cascode, 5.4 (the tail's diode still fell 0.9% through the NMOS mirror); the pair's body at
TAIL, 5.8 / 6.9 (gm1's slope factor had followed VDDA - TAIL with the body at VDDA); cascodes biased
from the second stage's cascode node, 0.30 / 0.42, dropped because that node is fed from the second
stage's own bias and left a zero-current state; cascodes on the NMOS mirror (gate from a PG unit of
its own) and on the tail and its diode, body at TAIL: line regulation 1.3 mV/V at most at tt and 3.3 at
ff_hot, but the comparator took 5.4 us at tt (the EQ step on TRIMP reached TRIMN through the
drain-to-well junctions sitting on TAIL); the same with the body back at VDDA: 3.4 / 3.9, 6.4 at ff_hot,
85 C. Fix: both cascodes, and the pair's body on a node (NW) that an lvt follower of INN holds
0.16-0.21 V above TAIL, with a fifth tail unit to keep the LSB at ff_hot under 0.25 mV: I_unit/I_tail
moves 0.07% over the sweep, and the end codes read 2.35 mV/V at most (ff_hot, 85 C, code 0, where
the rest is the core's M1 at 97 mV above Vdsat with VREF_CORE at 1.29 V).

**READY lied on a 1 ms ramp at -40 C (review R16).** With the supply still ramping (2 mV/us) at READY,
OUT = PG must follow VDDA, and the first stage had to feed the Miller capacitor Cc dVDDA/dt: VREF sat
0.51% from its final value while READY was high (`signoff sim ... startup --corner tt --at
tramp=1e-3 --at temp=-40`: vref_err_pct 0.509). Three attempts (scratch decks on that run's netlist):
(1) a replica of Cc, from VDDA straight into the mirror's diode node TRIMN, cancelled the current
(0.02%) but, left in during CMP, fed the ramp into the comparison (code 28 instead of 32), and
switched out in CMP it loaded TRIMN and cost 13 degrees of phase margin (50.4 at ff_hot); (2) the
replica into a separate unbiased diode MX, mirrored out of TRIMP by MY, kept the phase margin (62.9)
but MX's zero-current tail decays as 1/t and left 1.6 LSB of offset after the ramp; (3) MX and MY
biased by a narrow PG copy (about 80 nA), with an equal diode and sink on TRIMN to keep the stage
balanced: 0.006% VREF error, phase margin 62.4 degrees at ff_hot, offset 0.65 LSB once flat (the
code absorbs the branch's static offset, 30 instead of 32). Kept: (3), with both replica plates and Cc
switched out in CMP (MSR, MSC).

**Kick on a ramping supply read as PG's own move.** The release kick referenced to PG before the hold
(review R19) read 50.8 mV on a 1 ms ramp, which was the supply's rise over the 28 us hold (PG follows
VDDA through Chold). Fix: the kick and the droop are read on the mirror's drive v(VDDA) - v(PG), the
same as PG's move on a flat supply.

**The search truncated (review R27).** The SAR keeps a trial bit while the offset at the trial code
is positive, so it ends on the last code with a positive offset: on the landed design the residual
after trim lay from -0.16 to +1.06 LSB, mean +0.46, and 4 of 200 samples ended just over one LSB
(`make record-spread N=200`, doc/records/spread_landed.md). Fix: trim_dac's centring unit, the 8 x 8
array's 64th place, sinks one unit from TRIMN in CMP only (a switch on CMP; in run mode the switch is
open and the unit off), half a code step, so the comparison keeps a bit while the offset is above
-LSB/2: its move is
0.486-0.493 LSB at the three corners (comparator bench, row search_centring), the run-mode code is
unchanged, and calmc's residuals on seeds 1 to 30 lie from -0.79 to +0.45 LSB, mean -0.10 LSB, all 30
within one LSB (`signoff sim signoff/sievetrimref.toml calmc --corner tt --samples 30 -j 3`). A first cut dumped the
unit's current to VDDA in run mode through a second switch on CMPB: the two switches' overlap at the
release fed TRIMN from VDDA, and the release kick at ff_hot rose from 4.50 to 4.87 mV (code 0) and from
3.93 to 4.29 mV (code 63) against the 5 mV budget (kick bench). Fix: no dump; the unit's drain falls to
VSSA in run mode, where the open switch's leak moves the offset by 0.13 uV at ff_hot (scratch op of the
trim_dac deck): 4.75 mV at code 0, 3.92 at code 63, the other corners as before. What is left: UH's wire
joins TRIMN in CMP, so the comparator's worst resolve rose from 2.44 to 2.60 us at ff_hot (W = 3 us),
and the kick at ff_hot, code 0, is 0.25 mV above the landed design's.

**Phase margin lost to the load on PG (review R28).** C_PG, the second stage's load behind the HOLD
switch, grew from 18-21 pF (Chold at 8.9 pF) to 32-35 pF (the core's mirror at four times its gate
area, Chold 0.2 pF), and with Cc at 6 pF and RZ at 61 kOhm the loop's margin fell to 38.5 / 42.1 /
35.4 deg at tt / ss_cold / ff_hot and 31.2 deg at ss with low passives (`signoff sim
signoff/sievetrimref.toml loop --corner tt,ss_cold,ff_hot`, `signoff sim bench/crossings.toml loop`,
extracted cells with the core of d213257); it had been 51.0-56.5, 48.0 at the crossings. The output
pole gm5/C_PG had come down to the crossover. Attempts (scratch copies of those runs' netlists with
the OTA edited; worst of tt, ss_cold, ff_hot and the crossings): twice the second-stage current (14 M6
units, M5 W34), 49 deg, and RZ moved with it 45-48 (more gm5 stops paying once the load mirror's pole
at TRIMN and the core's own poles set the phase); Cc 12 pF with RZ 100 kOhm, no extra current, 71.8
deg on the drawn cell, but the start-up then missed settled_at_hold_fast_ramp by far (28.7 mV at
ss_cold against 1) and settled_at_hold_high_supply (2.0 mV): the OTA starts unbiased (its bias is a
PG copy and PG sits at VDDA until the core starts), TRIMP sits near 0 V while the injector pulls PG
down through Cc, and the first stage must then slew TRIMP to M5's VGS, 0.5 V at ss_cold, through Cc
with the few hundred nA that a core held near the injector's threshold asks of it: about 20 us with
6 pF, 45 with 12, past the 60-cycle first settle (scratch traces of the startup run). 10.5 pF: 2.0 mV;
9 pF: 0.64. Two more M6 units with 9 pF (+0.6 uA) bought 3-4 degrees but put the slow-ramp kick at
5.0 mV. Fix: Cc 9 pF (six units; CR likewise) and RZ 100 kOhm (0.35 x 100; 85 and 130 kOhm gave
less), no extra current: 63.2 / 67.4 / 59.8 deg at tt / ss_cold / ff_hot, 57.4-68.7 at the
crossings (57.4 at ss with low passives, 58.5 at ff, 1.62 V, 85 C), gain margin 13.2-18.1 dB (was
16-37), crossover 116-174 kHz; comparator_resolve 2.63 us at ff_hot, 2.71 at worst over the crossings (was 2.46
and 2.69: RZ and the larger bottom plate hang on TRIMP in CMP). The design target of 60 deg is missed at ff_hot by 0.2 and at four
crossings by up to 2.6; more Cc needs a longer first settle (logic), more gm5 a smaller slow-ramp kick.

**Release kick on a slow ramp at 85 C (review R32).** With the supply up in 1 ms, VDDA rises 55 mV
over the 28 us hold. PG follows it (Chold, the mirror's gates), but Cc's floating plate (CCF) keeps
its level from the hold's start, and so does CR's (CRF): both are 55 mV stale at the release. Cc's
share reaches TRIMP through RZ at once (NZ jumps 49 mV: about 0.8 uA with RZ at 61 kOhm), and the
Miller loop turns it into a fall of OUT and PG; CR's equal share goes into the ramp mirror's diode MX
and comes back out of TRIMP through MY only with X's time constant, CR nVT/I(MBX), about 3 us. So PG
moves by some 20 mV, peaking 0.3-0.8 us after the release; the row's 100 ns window catches its
start: 7.75 mV at ff_hot, 85 C, 3.76 at -40 C, where the OTA moves OUT more slowly, against 4.1 on
the 200 us ramp, whose kick is OUT's own charge and is over within 0.2 us (scratch probes of
`signoff sim signoff/sievetrimref.toml startup --corner ff_hot --at tramp=1e-3`, e636de3). Neither
MBX's bias nor the droop over the hold (-0.39 mV) nor OUT's level at EQ (as on a flat supply) is the
cause. Attempts (scratch copies, C_PG 32-37 pF): MBX and MBX2 at four times their bias, window 4.5
to 4.7 mV, peak 22 to 19 mV (matching RZ Cc needs about 0.7 uA of MY bias on TRIMP); a 12 pF
capacitor from CCF to VDDA to make the floating plate follow the supply, 8.6 mV (worse). Fix, in
the OTA: RZ at 100 kOhm returns Cc's stale charge at about 0.5 uA (with Cc at 12 pF the window read
4.4 mV at 100 kOhm, 5.1 at 80); the core's larger C_PG had alone brought it to 6.05 mV. Now 4.53 mV
at ff_hot, 85 C, 1 ms, and 0.36-3.22 mV in the other eleven cases of corner, ramp and temperature
(row slow_ramp_release_kick, `signoff sim signoff/sievetrimref.toml startup --corner
tt,ss_cold,ff_hot`); the whole move there still peaks at 18.1 mV, 0.8 us after the release, and the
loop has it back within 5 us (VREF's error with READY high 0.012%). What is left is the stale charge
itself: a cure needs both of Cc's plates driven during the hold (CCF at a PG-level replica, NZ at a
TRIMP-level one, which must not load TRIMP in CMP), or a shorter hold; neither is in this change.

**Antenna ratio on the switch gates (review R26).** `make antenna` found five violations on the
drawn OTA: EQ (metal2 406, metal3 1902), CMPB (418, 2037), CMP (950) against 400; each port net
reached one small gate (MEQ, MSC, MSR) and no diffusion. Fix: a kit diode diode_pw2nd_05v5 (0.45 um
square, to VSSA) on each, in the schematic (DSR, DSC, DEQ) and the layout; `make antenna` clean. The
first placement, under the spine with each column stretched down to its diode, ran EQ's column 10 um
beside NB's: 1 fF, through which EQ's edges moved the bias at each trial; comparator_resolve went
from 2.45 to 2.92 us at ff_hot (`signoff sim ... comparator --corner ff_hot`; 2.45 with that one
capacitor removed from the run's netlist). Fix: the diodes left of the spine, each joined in metal 1
to its column at the column's own track, so no column grows; 2.64 us.
The diodes' area and perimeter are in um^2 and um, as the extracted netlist writes them and the
combined models read them under scale 1u; the xschem symbol's default (area=1e12, perim=4e6) would
model a diode of a square metre (a scratch deck: 160 uF).

**Line regulation run voided again by Rf's overflow.** With the changed OTA, linereg at ff_hot, -40 C,
code 0 stopped on "Error: 4.85e+163, 2 out of range for ^" in res_xhigh_po's body (the trap of the
whole-circuit entry below) while source stepping found the sweep's 1.70 V point; the value after it
was right (0.188 mV/V). Every operating point of these decks already needs gmin stepping (the runs
of e636de3 too), so a small change reshuffles where it fails: removing the antenna diodes, or RZ at
61 kOhm, also cleared it. Attempts: more Newton iterations (itl1, itl2 500), three more runs failed;
a first guess of 0.75 V for PG, two. Fix: bench/linereg.sp guesses PG at 0.7 V besides the output
branch; all 18 runs of `signoff sim signoff/sievetrimref.toml linereg --corner tt,ss_cold,ff_hot`
end clean.

## cal_switches and out_filter

**Leaky HOLD switch.** An lvt PMOS half leaked 1.2 uA into PG at ff_hot when off with OTA_OUT at VDDA
(no off margin with gate and source equal). Fix: regular devices sized for PG's real level.

**Leaky off PMOS.** pfet_01v8 at L = 0.15 um leaks 57 nA/um off at ff_hot; the cell read 23 nA outside
CMP. Fix: L = 0.35 um on every PMOS that is off in run mode; 0.13 nA (switches bench).

**Filter pole at ff_hot.** Four 53 x 53 um MIM units gave 531 Hz at ff_hot (res and cap low) against
the 500 Hz budget (scratch deck, ngspice's Rf). Attempted fix: 58 x 58 um units, 27 pF: 451 Hz as
ngspice has it, but 523 Hz once the card's temperature coefficient, which ngspice drops, puts Rf at
85 C (noise bench's fp_hz, CI run of 7602888). Still over the budget, which is a design target, not a
row. Open: a larger Cf or Rf costs settling time of VREF_CORE into Cf during calibration. The noise and
PSRR benches now correct for the pole's true place (review R23): PSRR at 1 MHz reads 1.1-1.3 dB lower
than ngspice's own figure at ff_hot, and the integrated noise there 19.8 uVrms against 16.2 (against
the stretch row's 30).

**Rf's coefficient could not be applied in the devices.** Redefining the kit's sheet resistance
sw_sky130_fd_pr__res_xhigh_po_rs from a deck (a later .param, or alterparam and reset) does not reach the
kit's subcircuit: a lone res_xhigh_po kept its value (scratch deck). Fix: the decks correct the
filtered part of their result by the pole's move instead (bench/psrr.sp, bench/noise.sp).

## Layout

**The antenna check read clean when it was not (review R26).** The first cut of tools/antenna.py ran
Magic's `antennacheck` after `extract do antenna` and `extract all` and read the OTA as landed as
clean, where the review had found five violations: antennacheck marks its violations as feedback
entries and prints them only in its debug mode (the same batch with `antennacheck debug` printed all
five, with or without the cell flattened; scratch runs on build/layout/ota.gds at 2d9941b). Fix: the
script turns debug on, reads every line between "Running antenna checks." and "antennacheck
finished.", and fails on a line it cannot read; tests/test_antenna.py builds the OTA with its EQ diode
left out (tests/faults/ota_eq_antenna_diode_dropped.patch) and requires the check to fail there.

**Release kick doubled on the extracted OTA.** With the drawn ota, the kick at ff_hot with code 0 was
6.78 mV against 3.68 on the schematic (kick bench; with the ota alone back on its schematic, 3.51).
Removing every extracted capacitor of the OTA gave 3.72 mV, removing those on OUT alone 3.46 (scratch
copies of the run's netlist): OUT's node capacitance, about 80 fF to the supplies, TRIMP and PB2,
shares charge with C_PG when OUT comes from the comparator's trip point to PG at the release. Attempt
1: the MIM top plate (metal 4) on CCF, the plate that floats in CMP (its capacitance to the substrate
fell from 59 to 17 fF): no change (6.72 mV). Attempt 2: OUT's spine column moved beside VSSA only,
away from TRIMP (OUT to TRIMP 15.8 to 5.9 fF): 6.39 mV with code 0, 5.58 mV at ff_hot in the startup
bench. Attempt 3 (fix): the charge OUT brings is fixed by its capacitance and its swing (OUT sits at the EQ
level, 0.436 V, and PG at 0.805 V just before the release at ff_hot, code 0: scratch probe of the kick
bench), so the kick falls as C_PG grows. Chold went from one 38.7 um MIM (3.0 pF) to six 27.3 um units
(8.9 pF; C_PG 12.7 to 18.1 pF at ff_hot): 4.50 mV at ff_hot with code 0 (five units: 5.11), 4.10 mV in the
startup bench at ff_hot; the cost is phase margin, 57.8 to 51.0 deg at ff_hot and 64.5 to 56.5 at
ss_cold (loop bench; the row asks 45). All from `signoff sim signoff/sievetrimref.toml kick|loop|startup
--corner ...` in a scratch work tree of bd7a39e with the schematic changed. Since e2308cd the larger
mirror's gates hold PG instead (C_PG 32.4 pF at ff_hot with a 0.2 pF Chold): 4.04 mV at ff_hot with code
63, 3.78 mV in the startup bench (extracted cells at d213257; the phase margin entry under bgr_core and
startup).

**Drift before the hold at ss_cold with a 1 us ramp.** On the extracted cells the mirror's drive moved
1.43 mV over the 5 us before HOLD rose (limit 1 mV; 0 mV at tt and ff_hot): the core current rises by
2.5% between 48 and 63 us while the ramp mirror's node X still creeps (scratch trace of the run's
netlist). A stronger injector (one W0.42 device of L 8 or 16 um) changed it to 1.13-1.29 mV only.
Attempt 3 (fix): the larger Chold of the kick's attempt 3 above slows PG's last creep as well: 0.82 mV at
ss_cold with the 1 us ramp (startup bench in the same scratch work tree). With the larger mirror and the
0.2 pF Chold (C_PG 34.2 pF at ss_cold): 0.60 mV (startup bench, extracted cells at d213257).

## Whole circuit

**Release kick.** At the release, OUT came from a comparator rail to PG and Cc's floating plate met
it: PG moved 6.9 mV at tt, 42.7 mV with the code forced to 63 and 14 mV at a mid-search reset (startup,
kick and rst_mid benches). Fix: one cycle of EQ before the release (state EQREL in rtl/sar_ctrl.sv),
so OUT sits at its trip point, near PG, and Cc's plate near its run-mode level; then HOLD, CMP and EQ
fall on one edge: 0.7 mV at tt, 0.9-1.1 mV at codes 0 and 63.

**Calibration during the supply's ramp.** On the startup bench's 200 us ramp the power-on reset rises
at 1.55 V and the supply goes on rising for up to 43 us (ff_hot). With a 20-cycle first settle the
hold and the search ran during the ramp: the loop's input error was 3 mV while the supply rose, the
held state drifted (VB - VA 2.7 mV at the release) and the release moved PG by 9.2 mV at tt. Fix: a
first settle of 50 cycles, which waits out the ramp and 5 us of PG's settling at every corner.

**VREF left VREF_CORE too early.** With 25 cycles of second settle, VREF_CORE had not finished
following the trim's step (tau about 6.4 us through R2 into Cf) when the bypass opened: VREF sat up to
0.36 mV from VREF_CORE, 16 of 30 calmc samples above 0.1 mV. Fix: 40 cycles of second settle.

**False operating point.** A DC sweep that started cold at 1.62 V, -40 C, code 0 landed on a solution
with VREF_CORE at -1.37 V and VREF at 3.16 V, across res_xhigh_po (the tool notes' trap): line
regulation read 5242 mV/V. Fix in the benches: linereg sweeps down from 1.98 V in 40 mV steps, each
point starting from the last, and every DC and AC bench stops with an error when VREF and VREF_CORE
differ by more than 1 mV at DC.

**An overflow in Rf's body voided a line regulation run.** In the CI run of cea6fac, linereg at ff_hot,
-40 C stopped with "Error: 7.66715e+154, 2 out of range for ^" in res_xhigh_po's body expression:
gmin stepping tried an iterate with volts across Rf. Fix: the deck gives the output branch a first
guess at its own level (.nodeset on VREF_CORE, the filter's inner nodes and VREF), released once the
operating point is found; all 21 runs then end clean (signoff sim, every corner). The tempco bench's
sweep meets the same error in some mismatch samples and goes on converging; bench/tempco.py lets that
one error pass in the sweep only when the sweep then completes.

**Bench bugs.** In ngspice's control language `>` inside `let` is a redirection, not a comparison (a
deck wrote files named after numbers and read wrong codes); the decks use `gt`, `lt`, `le`. `$&name` reads
a vector, not a .param: the decks pass parameters with .csparam. Hand-over read at the injector's first
fall through 10 nA caught a spike at time zero at ff_hot (0.13 of nominal); at its last fall it caught the
switching edges' spikes; it is now the last fall before HOLD rises.

## Model

**The OTA block's DC sweeps gmin-step at every point.** A DC sweep of the extracted OTA and DAC
(temperature, code or input) fell back to dynamic gmin stepping at every point, about 1 s a point;
closing the OTA's output on its input with a servo source made it worse (about 800 Newton steps a
point, 133 s for 64 codes). Fix (bench/model.py): OUT held at PG by a 0 V source, the offset found
where OUT's current is zero by secant steps of op runs, `.options itl1=300`; 23 s for the 27 C to
85 C offsets at tt (helper's scratch runs).

**nutmeg vectors do not cross op runs.** Each `op` opens a new plot, so a `let` vector of the last
plot is gone after the next op (the first mirror deck's gm/Id read an empty vector). Fix: values that
cross op runs are nutmeg variables (`set x = "$&v"`), six significant digits.

**The model's filter pole could not see a bypass left on.** Its block run of out_filter swept AC to
100 kHz only, so a filter whose bypass conducts in run mode (pole near 1 MHz: the planted fault
tests/faults/filter_bypass_gates_swapped.patch) would have left no -3 dB point, and the bench would
have stopped instead of printing the moved pole. Fix: the sweep runs to 100 MHz; under that patch the
model now prints 670 kHz at tt against 344 Hz without it (scratch `signoff sim signoff/sievetrimref.toml
model --corner tt` in a work tree of ace2d46 with the patch applied).

**The mirror's term was written down.** mismatch_terms took the mirror as eight W4/L16 units a
branch from a constant (MIRROR_UNITS), which would have gone stale, without a failing run, when the
mirror grows. Fix: model.mirror_geometry reads the branches' strings of units from build/bgr_core.spice
(a string of S units in series averages S draws), the bench prints mirror_m*_units and
sigma_vt_branch_mv, and an unreadable mirror fails the run (tests/test_model.py).

## Logic

**Unknown outputs while RST_N is low from time zero (review R20).** The outputs were gated by the
synchronised reset rst_int_n alone, which changes only on a falling RST_N or a CLK edge: with RST_N
low by declaration and CLK and CMP_OUT unknown, Icarus showed all 11 output bits x at 10 ns and
after (bench/logic/reset_test.sv on the RTL before the fix, the logic helper's scratch run). Fix:
every output is gated by RST_N's level as well (run_n = RST_N & rst_int_n in rtl/sar_ctrl.sv); 0
unknown bits (row logic_reset).

**The mid-search reset fell before the search.** bench/rst_mid.sp pulled RST_N low at 66.3 us, set
for the 50-cycle first settle; with 60 cycles that time lies in COMPARE, with TRIM still at its reset
value, so the row reset_mid_search_code (TRIM back at 32) was met at tt without any trial code to
clear (an Icarus model of the deck's CLK and RST_N, the logic helper's scratch run). Fix: RST_N falls
at 76.8 us, 0.3 us into the third bit's trial, and the run's end follows t_low; the deck's comment
derives the time from the clock's edges. Met at every corner (CI run of 10329db).

