Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went in. Figures come from the schematic unless an entry says otherwise.

zh_switch_s and zh_switch_l
---------------------------

**Ammeter in the wrong loop.** The first on-resistance sweep read gigaohms for
every gate. The current returned through the sensing source and never through
the swept one. The bench now reads the current of the source in series with the
gate.

zh_bias
-------

**Core NMOS in moderate inversion.** With a 2u/4u unit the core dropped only
85 mV across the resistor for K = 4 and needed about 170 kohm of rppd. A 4u/2u
unit puts the core in weak inversion, with 55 mV across 113 kohm.

**Bleed as strong as the reference.** A single 0.15u/20u PMOS bleed drew 190 to
455 nA against a 0.5 uA reference, because the narrow device is much stronger
than its W/L suggests. Four 0.15u/60u devices in series draw 13 to 37 nA, which
is still 15 times below the sensor current at the worst corner.

**Injector leaking when fast and hot.** With its source at VSS and 5 mV on its
gate, the first injector leaked 3 nA at fast, 70 C (0.6% of the reference,
against the 1% release limit). Its source now sits on the core's NMOS gate, so
the running core reverse-biases it and the leak falls to about 20 pA.

**Slow supply ramp stopped.** The 1 ms VDD ramp, added beside the 10 us one,
stopped with 'timestep too small' at 461 us at slow, 0 C, 1.32 V when its step
limit was 5 us (a two-hundredth of the ramp). With a 1 us limit every supply
and temperature end of the three corners runs to its end.

**Supply value lost in the control block.** `{vdd}` is not evaluated inside
`.control`, so the 90% measure of the first bias_startup deck failed. The deck
passes the supply in with `.csparam`.

**Negative settle time.** At fast, 70 C the current is within 5% before VDD
reaches 90%, and the raw figure came out negative, which a maximum cannot judge.
The deck reports such a case as 0.

zh_ota
------

**Output-stage current high.** The output stage drew 8.6 uA instead of 6 uA,
because the short-channel output conductance of the NMOS loads is poor
(intrinsic gain 25 to 40) and their drains sit well above the diode's. The loads
were narrowed to 4.6u and the tail to 3.6u.

**PMOS cascode starved at fast.** VDD minus the first-stage output equals the
driver's V_SG, only 0.34 V at fast, and the cascode fell to 0.09 V and lost its
gain. The driver was narrowed to 6u/0.5u and the cascode bias diode retuned to
0.5u/5u. The tops now sit 0.19 to 0.20 V below VDD and every cascode keeps at
least 0.18 V.

**Cascode bias drifting with corner.** A 0.5u/2u mirror copied 0.42 to 0.61 uA
across corners (narrow-width effect). A 1u/5u device holds 0.63 uA within 1%.

**Nulling resistor too large.** At 20 kohm, with the first 12u driver, the loop
gain flattened near gm1 Rz = 1 above the crossover and little gain margin was
left. With the final driver it is 17.6 kohm.

**Loop benches at the wrong operating point.** The SC CMFB and the integrator
summing nodes have no DC path. Holds of 1 Tohm were no stronger than gmin and
left the outputs at a rail, and a 1 Gohm hold on the CMFB node let about 50 pA of
leakage move the output common mode by 57 mV at fast. The benches now impose the
CMFB charge law through 100 Mohm and hold the summing nodes through 1 Gohm, and
start Newton from .nodeset values, because at slow the operating point had fallen
back to a transient one that ended in a wrong state.

Drawn zh_ota and the redrawn schematics
---------------------------------------

**Drawn Miller capacitors too small.** The kit's Magic capacitor generator
caps w and l at 30 um and only prints a warning, so the 44.7 um Miller
capacitors came out at 30 um. They can't be split either, because the kit's
netgen setup compares area and perimeter. The layout script raises the
generator's limits to 50 um.

**Drawn resistors not seen by LVS.** Magic leaves EXTBlock (111/0) out of the
GDS, so the rppd nulling resistors were not extracted as devices. Growing
EXTBlock over the poly that touches the resistor marker covered only the two
heads. layout/extblock.py now draws it over the heads and the resistor marker
(128/0), grown by 0.18 um.

**Implant and via spacing at the gate contact.** With the gate contact on top
only, the generator leaves the implant 0.22 um from the gate end without a
contact (pSD.i, pSD.j need 0.30 um), and on 0.13 um devices it puts the gate
via pad 0.105 um from the source and drain strips (M2.b). The script moves the
ring and the gate contact out (set_y_to_guard 0.32, gate_to_polycont 0.35).

**Wire coupling cost phase margin.** With the routing tracks in alphabetical
order, XP ran beside XN (80 fF) and OUTP beside OUTN (58 fF), and the OTA1
phase margin at typical fell from 80.3 to 74.7 degrees. The tracks now put a
quiet net between the two halves of each differential pair, and the resistors
sit next to the spines: 76.5 degrees differential and 66.1 degrees common mode
(ota1 bench, extracted, typical).

**Old GDS after a failed layout run.** Magic exits 0 when its Tcl script
fails, which left the previous GDS in place. The script deletes the GDS first
and the make rule checks that a new one exists.

**Wire loads refused by LVS.** signoff's LVS rejects the cparasitic wire-load
estimates of the schematic as ideal elements that can't be drawn. They were
removed from zh_ota.sch when the layout landed, since every bench now
simulates the extracted netlist.

**Port order changed by a redraw.** xschem writes the ``*.PININFO`` line in the
order in which the pin symbols appear in the file, so the first redraw of
zh_bias moved VDD and VSS to the front. The pin symbols are kept in port order
at the top of each file, and each redraw was checked by comparing the sorted
netlist lines with the previous netlist.

**Planted fault lost by a redraw.** The start-up fault patch was written against
the old zh_bias.sch text and no longer applied after the redraw. It was
rewritten against the new drawing (the injector gate tied to a VDD label) and
still fails bias_startup_release (69.5% at typical).

**Device order changed by a redraw.** xschem writes the devices in the order in
which they appear in the file, so the first redraw of zh_clockgen listed the
early-phase drivers before the phase drivers. The order has no electrical
effect, but it hid the real comparison in a diff. The blocks were put back in
the old order, so the netlists of the redrawn zh_clockgen, zh_switch_s and
zh_switch_l match the old ones line for line, and a netgen comparison of old
against new matches uniquely.

zh_comparator, zh_clockgen and zh_dac_logic
-------------------------------------------

**Comparator memory.** An SR latch of NAND gates on the StrongARM nodes loaded
one side with the held state and pulled each decision towards the previous one,
so every -1 mV decision after a +1 mV one came out wrong. A NOR latch driven
from the buffered outputs DP and DN removed the effect.

**Clock outputs shorted in the netlist.** Inner nets p1 and p1e had the names of
the ports P1 and P1E, and ngspice ignores case, so each output buffer had its
input tied to its output and the supply current reached 540 uA. The inner nets
are now ph1 and ph1e.

**No operating point at slow, 0 C.** The clock generator's first Newton step
gave NaN in the PSP devices, and gmin and source stepping never recovered. The
clockgen and dac_logic decks set `.option noopiter`. The modulator decks ramp
VDD from 0 V and do not need it.

**Comparisons read as redirects.** `<` and `>` in `let` lines of the control
block were taken as file redirects, and the first dac_logic checks scored
nothing. They use `lt` and `gt`, and each measure in a loop is cleared first so
that a failed one voids the run instead of keeping an old value.

**STROBE too close to P1.** STROBE first rose only 0.11 ns after P1 fell at
fast. A dlygate4sd3_1 in place of buf_2 gives 0.39 ns.

**Release sweep: crossing count not an integer.** The sweep of the RSTN
release in the dac_logic bench counts RST's half-supply crossings as the mean
of the step-to-step changes times the number of steps. At some points this
came out a hair below 1, so three correct points at typical counted as bad.
The count is now rounded.

**Release sweep: constants of the first run lost.** Each transient opens a new
plot, and the vectors measured in the reference run are not visible from it.
The expressions that used them failed and left the error count at zero. The
loop defines its constants again and carries the edge times, counts and supply
in shell variables.

**FRC loaded too early.** Loaded on the falling CLK edge, FRC changed about
1.5 ns before P1 fell and switched S2N over to S2P at the end of phi1 after
reset release. FRC is loaded on the falling edge of P1 instead, which samples
RST in the same phi1.

**Keeper fight in reset.** The precharge PMOS of the first synchroniser stage
took its source from VDD. With RSTN and CLK low it pulled the master node up
while the keeper's NMOS pulled it down, drawing 7.4, 10.7 and 13.3 uA at slow,
typical and fast for as long as reset lasted. The modulator's supply figure
starts after reset, so it never showed this. The PMOS now takes its source from
RSTN, so in reset it has nothing to pass and the keeper holds the node low. The
dac_reset bench reads 0.0023, 0.00022 and 0.051 uA at typical, slow and fast
(schematic), and the planted patch that puts VDD back reads 13.3 uA at fast.

**Reset current read at the wrong CLK level.** A first version of the
reset-current deck read the supply before any analysis, so ngspice rejected
the `alter` that stops CLK high, and both runs measured CLK low. The deck now
reads the supply after the first run and counts a level only when CLK stayed
at it, RST was high, the meter saw current and the two halves of the window
agreed.

Integrators, modulator and their benches
----------------------------------------

**Noise bench at a dead operating point.** The first noise deck held only the
CMFB node and found an operating point with both OTA1 outputs at 0 V, which
still gave a plausible noise figure. The deck now imposes the CMFB charge law
like the loop benches, starts from .nodeset values and prints the output common
mode of its operating point (0.600 V at typical).

**Reference run lost its measures.** The sampling deck's settled reference run
could not see vectors of the first run, which live in another plot. The deck
takes the half supply from `.csparam` and reads the first run's results by plot
name.

**Offset bench too slow for 80 mismatch runs.** With the real clock generator
and DAC logic one cds_offset run took 4.5 minutes, which is 6 hours of CPU over
the 80 mismatch runs. The deck now drives the phases and selects from bench
sources with the clock generator's typical timing and 0.3 ns edges, and counts
over one pattern period from cycle 6, which takes about 25 s a run. The entry
'Offset bench with ideal phases' below follows the bench back to the real
clock generator.

**Whole-modulator run stopped at slow.** The first sign-off run stopped the
slow corner at 575 us with 'timestep too small' at VREFP (Gear integration,
reltol = 1e-4), so its figures were void, while typical and fast gave a mean of
exactly 0.5. Every such stop came within 7 ns of a clock edge that switches a DAC
gate to VREFP. With reltol = 1e-3 the same stop came at 180 us, which made it
quick to reproduce, and on that case 100 pF of decoupling at the reference pins
(as on the board) removed it. A 1e12 ohm shunt on every node brought it back
at 45 us, and more Newton iterations (itl4 = 50) did not help. Trapezoidal
integration at reltol = 1e-3 ran 2.6 times faster but stopped at typical at
215 us and moved the mean at fast to 0.484, which is a charge error and not the
circuit. The bench keeps Gear integration at reltol = 1e-4 and has the
decoupling. With it, the slow run in CI still stopped, now at 797 us, and three
more runs of the whole slow deck stopped as well: with gmin = 1e-10 at 352 us,
with a 10 ns step limit at 372 us, and with abstol = 1e-10 and vntol = 1e-5 at
161 us. Each of these stops came within about a nanosecond of a rising CLK
edge. Slower CLK edges (5 ns instead of the specified 2 ns) only moved the stop,
to 918 us in the bench's own settings and to 596 us with the looser abstol. The
bench keeps the specified 2 ns edges, and the next entry follows the stop
further. The deck also checks that the transient reached its end, because a
stopped run had left the later bitstream samples unmeasured and each had been
counted as -1.

**Whole-modulator run over its CPU budget.** With Gear integration and
reltol = 1e-4 the 256-cycle run cost about 7.7 s of CPU a cycle at slow, about
38 minutes a corner against the 10 minutes planned. A 60 us profile run at slow took 7,741 accepted time points (about 770 a
cycle) at about 10 ms each, so the cost is device evaluation: about 500 PSP
devices, of which the standard-cell logic and clock generator are about two
fifths. Widening the truncation tolerance (trtol = 20) saved only 18%, and the faster
trapezoidal settings above are not accurate enough. This is still open. The
bench has minutes = 60.

**Whole-modulator stop traced to a numerical failure.** Every stop ends the
same way. The steps grow normally (doubling each step, up to 0.5 to 1 ns) while
a node of zh_clockgen moves, then Newton fails from the last accepted point at
every step down to 5e-20 s, where time itself can no longer advance. From an
accepted state a step that short changes no charge, so no circuit event
explains it. The node that ngspice names (vrefp, vrefn, vcm or clk) is just the
first node of the deck without its own source, so the failure is global. The
last steps of three saved stops (typical at 510.2 us with reltol = 1e-3, slow
at 78.6 us and 189.9 us with cshunt) all fall on an inverter of the clock
generator switching on the ramp of its delay capacitor. The clock generator
alone with its clockgen bench loads stops the same way at slow with
reltol = 1e-3 (76.17 us, 33 s of CPU), 0.6 ns into a rising CLK edge. The
changes below were run on that short case or on whole modulator runs, and each
only moved the stop or left it in place.

============================================== ==================================================
change                                         result
============================================== ==================================================
cshunt 1e-17, 1e-16, 1e-15 (whole run)         slow stops at 78.6, 189.9 and 189.9 us, typical at 156.7 us
cshunt 1e-15 (clock generator)                 stops at 818 us
abstol = 1e-10, reltol = 1e-3 (whole run)      fast completes, slow stops at 512.2 us, typical at 730.9 us
KLU, pivrel = 0.1 (whole run, reltol = 1e-3)   typical stops at 248.5 and 199.7 us, slow at 418.4 and 336.4 us
maxord = 1, trtol = 1 (slow, cshunt 1e-15)     stops at 246.6 us and 31.7 us
itl4 = 100, bypass = 0, newtrunc (clock gen.)  the same stop at 76.17 us
trapezoidal, reltol = 1e-4 (clock generator)   stops at 357.4 us and 1076 us
MIM delay capacitors as NMOS gates             clock generator stops at 351.5 us, whole run at 156.7 us (slow) and 129.4 us (typical)
============================================== ==================================================

Some changes let the short case reach 1.2 ms (abstol = 1e-10, the comparator
load or the switch loads removed, ideal capacitors in place of the MIM delay
capacitors), but each was a single run, and the same abstol failed on the
whole modulator. We conclude that the stop comes from the simulator and the
compiled models, as the kit notes say of MOS runs on this kit, and not from a
circuit event. The rows of the whole run stay open with a reason that starts
with 'tool:'. The kit's models are not edited, and the bench keeps Gear
integration at reltol = 1e-4. With zh_ota extracted, that bench stops at
283.7 us at slow and at 31.7 us at fast.

**The stop is a NaN in the solution.** With `set ngdebug` in the control
block, ngspice names the cause of each failed Newton step. The clock
generator case at slow (reltol = 1e-3, VDD ramped from 0 V over 1 us so that
the operating point needs no gmin stepping) stopped at 554.7 us, and every
failed step there reported 'non-convergence, node clk is nan': the whole
solution vector is NaN, which is why the named node is always the first one.
The device load of ngspice's OSDI interface, which the kit's compiled PSP
models use, reads its terminal voltages from the last Newton iterate, and
after a failed step the transient loop cuts the step without putting back the
accepted solution (we read both in a stored copy of the ngspice source, which
may differ in detail from the ngspice-45 build here). Once one iterate holds
NaN, every shorter step starts from NaN, so the step falls to 5e-20 s and the
run stops. Built-in SPICE devices predict their voltages from their own state
after a cut step and would recover. What makes the first iterate NaN inside
the compiled model is not known. This is the evidence behind the 'tool:'
reason of the whole-run rows.

**Tolerances for CPU.** reltol = 1e-3 took 3.5 s a cycle at typical against
5.9 s at 1e-4 (with other simulations running beside them), and 300 accepted
points a cycle against 640. It stops as often, so no whole run at that setting
reached its end at all three corners. In one cycle at reltol = 1e-3 about 110
points fall in the 20 ns after each CLK edge and about 36 in each settled half,
at the 40 ns step limit.

**Keepers of the new flip-flops too strong at slow.** The first flip-flops of
our own in zh_dac_logic held their latches with 0.15u/0.5u keepers. At slow,
1.08 V, 0 C the PMOS pass gate pulled the second synchroniser stage's master
only to 0.43 V against the keeper's NMOS, RST never fell, the dac_logic bench
counted 15 pattern errors and the fights drew 11 uA. Keepers of 0.15u/2u let the
0.3u pass gates write at every corner.

**Looser charge tolerances stop inside 16 cycles.** ngspice judges the
truncation error of a charge against reltol times the larger of the charge and
chgtol, so the default 1e-14 C lets femtofarad logic nodes force fine steps.
chgtol = 1e-13 removed 42% of the accepted points and about 35% of the
iterations of the 16-cycle run, and kept y1 and y2 within 0.005 mV of the
default run up to the first near-tie (0.056 mV over all 16 decisions, same
bits). chgtol = 1e-12, 3e-13 and 2e-13, and trtol = 20 on top of 1e-13, each
stopped a 16-cycle run with 'timestep too small' at one corner or more. The
whole typical run of CI with chgtol = 1e-13 then stopped at 965.3 us, and so
did copies with abstol = 1e-10 (896.9 us), with a 30 ns step limit (1006.3 us)
and with abstol = 1e-10 alone (568.8 us). The copy with the default chgtol and
the new logic completed (mean 0.500), so the bench keeps the default chgtol.

**CPU time moves with the load of the machine.** The same 16-cycle slow deck,
with identical iteration counts, took 249 s, 290 s and 355 s of CPU at
different times of one afternoon, and one PSP evaluation cost 4.3 to 6.3 us.
Settings are compared by iterations and device evaluations, or by running both
decks side by side.

**Offset bench with ideal phases.** The cds_offset bench drives the phases and
DAC selects from bench sources with typical timing and 0.3 ns edges. A copy of
its deck with zh_clockgen, a zh_comparator deciding on a 20 mV pattern, and
zh_dac_logic in their place read -0.354 mV at slow and -0.557 mV at fast on
mismatch sample 1, against +0.015 and -0.013 mV from the bench with sources.
That is far over 10% of the figure, so the bench must take the real clock
generator. One such run cost 160 s, about 3.5 hours of CPU for the 80 samples.

The bench now takes zh_clockgen, zh_dac_logic, zh_comparator and zh_bias, with
CLK at 2 ns edges, and holds each CMC to its charge law until 1 us before the
clock starts. It counts one DAC pattern from cycle 2 (windows from cycles 2 to
10 agree within 0.003 mV), and a slow run costs about 61 s alone. Without the
CMFB hold, fast sample 1 read -0.136 mV in the same window and settled near
+0.005 mV only after about 18 cycles, so the unsettled CMFB of the copy is the
likely cause of most of its -0.354 and -0.557 mV. With the hold, sample 1 reads
-0.013 mV at slow and +0.010 mV at fast. A known input of +1 mV reads 1.015 mV.

**Offset bench operating point and pattern.** With the supply up, the offset
deck's operating point failed at slow (gmin and source stepping both failed),
so the deck ramps VDD from 0 V in 1 us and keeps CLK low until 20 us, because
the bias needs about 15 us at slow. On a 20 mV decision pattern, mismatch
sample 28 at typical decided -1 where +1 was intended, and the deck's pattern
check voided the run; the pattern is now 100 mV.

**Offset bench stops.** With the real clock generator some mismatch runs stop
with 'timestep too small' within about a nanosecond of a CLK or RSTN edge, as
the whole modulator does. abstol = 1e-10 let the three typical samples that
had stopped at the default run through, and it moves the figure by 0.05 uV, but
the next 40-sample runs still stopped 2 times at typical and 9 times at slow. A
40 ns step limit and cshunt = 1e-17 left the stops in place. With the class-AB
zh_ota and the new zh_dac_logic the 40-sample runs stopped 2 times at typical
and 12 times at slow, and the samples that ran gave at most 0.047 and 0.045 mV.
Rerunning a stopped transient with another step limit inside the deck would not
help, because the sign-off voids any run whose log holds an ngspice error. The
row is open with a 'tool:' reason.

**int1 overshoot after phi2.** In the int1_headroom bench at slow the high
output rises about 0.11 V above its phi2 level some 20 ns after P1E closes,
leaving 0.164 V of margin (schematic). The open-loop gap between P2 and P1E
moves y1p only 18 mV, and the Ci1 gate's charge gives the same 18 mV, so
neither is the cause. When P1E closes, charge sharing between the light OUTP
node and Cs1 slams the input pair, the first stage drives XP up faster than the
6 uA class-A output sink can pull OUTP down, and the rising XP pushes OUTP up
through Cc. Doubling the sinks gave 0.208 V (a tenth of Rz gave 0.160 V), but
about 40 uA for OTA1. In the same transient the floating Ci1 plate reaches
1.115 V at slow, above VDD. The fix is a class-AB pull-down: each output
sink's gate is coupled to the first-stage output by a 1 pF MIM and held at IB
by a 50 kohm rhigh bar (55 ns). With zh_ota extracted the margin at slow is
0.205 V (0.209 V in the run before the track order was final), at unchanged
supply current. About 70 mV of overshoot remains, because the 10 kohm source
drives the Cs1 step charge into the output until the sink carries 20 to 40 uA.

**Class-AB hold too slow for the sampling bench.** The first hold was four
120 kohm rhigh bars, 0.5 us with the coupling capacitor. It raised the slow
margin from 0.161 V to 0.225 V (schematic), but sampling_settling read 247 to
282 ppm against 61 (extracted). Charge leaks through the hold while XP slews,
so the sink gate is still off its bias at the sample, and the first stage's
finite gain refers that current error to the input. With ideal holds at slow
the error was 18 ppm without class AB, 23 ppm at 100 kohm, 60.5 ppm at
150 kohm and 399 ppm at 475 kohm. One 50 kohm bar gives 16.6 ppm at slow
(extracted) and costs little headroom (0.214 V at 30 kohm, 0.223 V at
100 kohm). Note that rhigh is about 1.33 times its nominal value at slow.

**rhigh extracted as rppd.** Magic writes no nSD (7/0) over rhigh, so
KLayout's LVS took the hold bars for rppd. layout/extblock.py adds nSD over the
rhigh bodies.

**Sink-gate tracks.** The first drawing put 68 fF between GLP and GLN and
17 fF from GLP to P2, and the OUTP side lost about 30 mV of margin at slow.
GLP now lies between VSS and XP and GLN beside OUTN and IB. Placing the new
devices in the existing rows widened the cell by about 40 um and lengthened the
CMFB tracks (cmfb_offset 21.0 mV at slow), so the coupling capacitors and holds
have a row of their own on top.

**int1_headroom operating point.** With the supply up, Newton failed at slow
even on the schematic, and every circuit change moved which side failed. The
deck now takes its operating point at 0 V supply, ramps VDD over 2 us and
holds each CMC to its charge law until the clocks start at 20 us. A run costs
about 50 s instead of 20 s.

**CMFB law after extraction.** With the extracted zh_ota the CMFB charge-law
residue moved from -1.1 mV to -10.0 mV at typical, past the 5 mV that the cmfb
row allows. Removing every coupling capacitor on CMC from the extracted netlist
left it at -10.6 mV, and keeping only the couplings of one net at a time showed
that two nets carry it: SBN, the bottom plate of one CMFB switched capacitor,
ran beside the P2B track (2.3 fF), so each P2B edge put charge on it while its
switch to CMC was opening. The other half, SBP, had 0.17 fF to P2B, so the two
halves no longer cancelled. The clock tracks now come first in the track order,
next to VSS, and the CMFB nets last. The residue is -0.67, -1.04 and -0.25 mV
at typical, slow and fast, and the OTA1 phase margins at typical moved by
less than 0.2 degrees.
The class-AB sinks added two nets, and with the clocks still first in the
order and the sink gates beside VSS the residue is -0.66, -1.03 and -0.11 mV.
The cmfb deck's operating point at slow had fallen back to a transient one
(with either drawing). Like int1_headroom, it now takes the operating point at
0 V supply, ramps the supplies and holds CMC to the law until the clocks start,
and reads -0.67, -0.96 and -0.16 mV with no fallback.

**ota1 bench under mismatch.** In a 40-sample run at slow every sample failed
its operating point, and the transient fallback left the 1 F common-mode hold
uncharged, with CMC near 0 V and both outputs at VDD, so the bench gave no
figures. The same happens at the ss, 1.32 V, 0 C crossing. On mismatch sample 1
with `set ngdebug`, gmin stepping fails on NaN at the gate node of zh_bias, and
nodesets for the bias and op-amp nodes taken from the nominal operating point
did not change that. Without the 1 F filter of the CMFB hold the transient
fallback still ended with CMC at -0.03 V, because the 1 F capacitor of the CM
loop probe holds CMC at its starting value.

The cause was in the bench. In the phi1 copy the y1 plates of Cs2 sat between
the open phi2 gate and the capacitor with no DC path, so only leakage set their
voltage. Stepping gshunt down from 1e-10 moved them from 0.007 V to 0.47 V, and
Newton failed below 3e-13. zh_int2 connects these plates to VCM in phi1, and
the bench now does the same through a zh_switch_s gate. The parked Ci1 plates
are held through 1 Gohm to the output that they join in phi2. With both
changes, 2 of 40 samples at slow still failed in gmin stepping. Gmin steps of
3 instead of 10 (`option gminfactor=3`) let every sample converge at slow, at
the ss, 1.32 V, 0 C crossing and at typical, and the nominal phase margins
moved by at most 0.04 degrees. The options gminsteps, srcsteps, noopiter, itl1
and nodedamping did not help on their own. The deck now stops when CMC is more
than 20 mV off its charge law. A true operating point leaves at most 4 mV (at
fast), and the transient fallback about 0.7 V.

**Bitstream samples past the run.** A failed measure in the sampling loop of
the modulator deck left its value undefined, and the decision then read as -1.
The deck now stops without figures when the counted window, which follows the
last falling edge of the synchronised reset, would end after the transient.

**Headroom case lost with the smaller y2.** The int1_headroom deck steers its
two decisions with a fixed offset in front of the comparator, placed between
the ideal y2 at the first decision and at the second. When Ci2 went from 1 to
2 pF, y2 halved and the second decision at both sides flipped. y1 took a
second step toward 0.55 V, and the row still passed with 0.313 V at typical
instead of 0.330 V, on a case the bench was not meant to measure. The offsets
are now -0.125 V and +0.075 V, and the deck reads BS after the second decision
and stops the run when it is not the zero-step decision. With the former
offsets that check stops both sides. With the new ones the row reads 0.330,
0.204 and 0.335 V at typical, slow and fast, as before (extracted zh_ota).

**The stop is a chance event, and restarting gets past it.** In a review of the
design (outside these benches), the kit's PSP
source compiled with openvaf-r gives the ota1 figures at slow of the shipped
binary to five digits. With it the clock generator case at slow ran to 1.2 ms,
but the whole modulator at slow still stopped (363.8 us at +0.2 V, 172.3 us at
+0.35 V), so the stop is not the binary either. After the first NaN iterate the
OSDI load keeps reusing it, as the entry above describes, and the first NaN
comes by chance, about once in a few hundred microseconds of simulated time, at
any corner. Typical and fast completed only because their fixed paths missed
it. The node voltages carry the state of this circuit completely. A typical
run restarted in mid phi2 from .ic on its 235 plain nodes (without uic, so the
operating point with those nodes clamped sets the inner nodes of the compiled
devices) gave y1 and y2 of the uninterrupted run within 0.5 uV at the
following decisions. tools/restart.py now runs the modulator and offset decks
in chunks of 32 cycles that end in mid phi2 and reruns a stopped chunk from the
same state with the next step limit of a fixed list. The first list had four
limits, 40 to 31 ns (50 to 38 ns for the offset deck). At slow two of the first
four chunk attempts stopped, and with one attempt in three stopping by chance
four limits would leave each of the 30 whole-run chunks and 160 offset chunks
of a sign-off run about a 1% chance of running out. With eight limits, down to
19 ns, the sign-off run of 6a04c37 gave every whole run and every offset
sample its figures: the modulator took no restart at typical and fast and 8 at
slow (conversion 0.500, rail margin 0.233 V, no DAC overlap, model agreement
0), and 4 of the 80 offset samples took one restart each. Six of the slow
restarts were one chunk that stopped at the same rising CLK edge (824.688 us)
with every limit from 40 to 25 ns and ran through at 22 ns. At an edge the
steps are set by the breakpoint more than by the limit, so a stop there can
repeat, and the list now goes on to 10 ns (eleven limits, 50 to 10 ns for the
offset deck). The sign-off run of 6189634 with that list gave the same
restarts and figures, the same chunk again running through at 22 ns.

**Restart reports voided the runs.** The runner first reported each restart
with ngspice's own message ('Timestep too small' and the node), and signoff
voids a run whose output holds an ngspice error. The modulator bench at slow
(3 restarts) and both slow input-range runs (4 restarts each) printed all
their figures and were still reported as giving no value. The report now says
where the chunk stopped and with which step limit, and the chunk's log keeps
ngspice's message. A test checks that the report holds no such message.

**Chunks of one run read two circuits.** The first runner passed the deck's
own .include lines to each chunk, so ngspice read spice/zh_int2.spice again at
every chunk. A change to that file while the accuracy runs were going would
have given their later chunks another circuit than the uninterrupted run, and
those runs were stopped and started again. The runner now reads the deck's own
includes once, when the run starts.

zh_sinc3 and its flow
---------------------

**Core over-full.** The first floorplan (200 um die, 160 um core) reached 110%
utilisation, and global placement stopped (GPL-0301). The default ABC script
had mapped the six 23-bit adders for speed, giving 24,800 um2 after synthesis.
ABC_AREA = 1 brings this to 19,300 um2, and a 240 um die with a 200 um core
places it at about half density.

**Hold repair stopped at its buffer limit.** After the clock tree, repair
inserted 308 buffers and stopped with RSZ-0060, leaving about -0.25 ns on every
register. The 0.5 ns clock uncertainty applied to hold as well as setup. It now
applies to setup only. Hold keeps the 5% derate and the 0.1 ns repair margin,
and the routed design needs 86 hold buffers.

**Reference summed across words.** In the first testbench, `longint sum = 0;`
inside an always block was set to zero only once, at time zero, because the
variable is static, so the reference kept adding up across words. The
declaration and the assignment are now separate.

**Testbench waiting forever.** When a broken decimator never asserted valid,
the testbench waited for its words without end. The wait now ends after a fixed
number of cycles, and missing words count as failures.

Model and its benches
---------------------

**First gain slip too weak.** Tying the NMOS cascode gates of zh_ota to VDD
lowered the OTA1 swing gain only to 66.9 dB at typical and 64.4 dB at slow, so
ota1_gain_swing still passed. The output node keeps the high drain resistance
of the long 2u/2u sink. The planted slip now ties the PMOS cascode gates to
VSS. Without them the input pair and the folding sources load the node, and
the gain falls to about 57 dB at every corner.

**Recovered operating point taken for a failure.** At fast the noise deck logs
"Warning: singular matrix" at the zh_ota node zn while gmin stepping fails, and
source stepping then completes. The first model bench treated the warning as a
failed deck. It now fails only on error lines, 'timestep too small', an
aborted analysis, a non-zero exit or a missing figure.

Power-down and the drawn comparator
-----------------------------------

**Injector on after entering power-down.** With only the bleed gates of zh_bias
on PD, a rising PD pushed the bleed's channel charge into SENSE (0.5 to 1.3 V),
and the start-up injector conducted from PGATE into NGATE against the
power-down switches. At slow this drew 7.1 uA for 20 to 40 us after PD rose,
and SENSE took about 140 us to leak away (hand decks on zh_bias alone). A
minimum-size NMOS on SENSE, gated by PD, now holds it low.

**Comparator latched on collapsed inputs.** The plan let the comparator rest
latched in power-down, with STROBE high. At fast, 70 C, both integrator outputs
fall to about 20 mV once the op-amps lose their bias, the input pair turns off,
and the latch nodes drift to where the NOR gates conduct. With CLK stopped low
the whole modulator drew 3.3 uA and still rising, 3.1 uA of it in the
comparator (the last chunk of the pd_supply sequence at fast, rerun with the
supply split by block, schematic cells). The STROBE gate of zh_clockgen is now
an a221oi with PD on its B inputs, so STROBE falls with PD and the comparator
rests in reset with all four nodes at VDD. The pd_supply bench at fast then
read 0.50 uA at most.

**PD overlapped the int2 DAC selects.** When PD rose during phi1, the forced
flag of zh_dac_logic rose over a few ns through its 0.15u/2u keeper, and S2N
came on before S2P was off (PD edge sweep at typical, PD 7.5 to 17 ns after a
rising CLK edge). The reset PMOS of the flag's slave keeper is now 0.3u/0.13u.
It conducts only in reset.

**PD raced the int1 DAC selects.** S1N took the flag two gate delays after it
set and S1P three, so S1P and S1N met at 0.60 V for PD at a rising CLK edge.
The N side now takes the flag from the same inverter as the P side, through a
further inverter and the longest delay cell of the kit. The shortest delay
cell was still overtaken by the slowly rising S1PB.

**Race resolved on one wide step.** At reltol = 1e-3 the sweep placed a 100 ps
select race on one time step and reported an overlap that the waveform at
1e-4 does not show. The sweep runs at the project's 1e-4.

**Sweep stopped by chance.** The PD edge sweep needs about 2.2 ms of transient
a corner, and as one plain deck it met the kit's chance stop twice in one
typical run and swept 272 of its 280 edges. It is now a command bench that runs
seven chunks of 20 trials, each from its own operating point, and reruns a
stopped chunk with the next smaller step limit.

**Wire-load estimates refused by LVS.** The comparator schematic held six
cparasitic wire loads, which LVS refuses as devices that can't be drawn. The
3 fF estimates on outl and outr are gone, since the extraction now gives those
loads. The 10 fF loads on DP, DN, Q and QB towards the DAC logic moved to
zh_modulator and to every bench that holds the comparator.

**STROBE kicking INP.** The first drawn comparator got every +-1 mV decision
wrong on DP. The STROBE track ran beside INP alone (1.5 fF against 0.07 fF to
INN), so each strobe edge kicked one input. The dummy gates now have a VSS
track of their own between STROBE and the inputs, and both inputs see 0.07 fF.

**Unequal latch loads.** The next layout still missed six of ten decisions at
typical, with +2.8 mV of offset, because outl and outr differed by 0.42 fF and
xl and xr by 0.31 fF. Mirror pairs now share one track slot, and pairs that
cross the axis run over the same centred span. The pairs agree within 0.7%
and the nominal offset is -0.68 mV at typical and -0.45 mV at slow (extracted).

**Offset bench stopped at a rate jump.** A step in the servo's rate written
inside a B source stopped two mismatch samples at slow exactly at the jump.
The rate now comes from its own ramped PWL source.

Noise bench phases
------------------

**S1NB low in phi1.** The noise deck drove every phase signal and every
complement from a source of its own, and it held S1NB low in phi1 with S1N low
as well. The PMOS halves of both S1N gates then conducted and tied the Cs1
bottom plates towards the references while the input gates sampled. In
zh_dac_logic S1NB is high in phi1. The deck now sets only P1, P1E, P2, S1P,
S1N and RST in each phase and takes each complement as VDD less its true
signal. A test runs the deck on stand-in cells and compares the levels of both
phases with zh_clockgen and zh_dac_logic. The phi1 noise fell by a fifth and
the phi2 noise did not change. The figures come from signoff sim of the noise
bench at each corner, with zh_ota extracted except in the schematic rows.

======================================= ============== ============== ==============
figure, before / after                  typical        slow           fast
======================================= ============== ============== ==============
input_uvrms                             13.43 / 11.88  12.12 / 10.67  15.15 / 13.36
phi1_sample_uvrms                       117.9 / 94.1   106.9 / 84.7   133.5 / 106.3
phi2_sample_uvrms                       95.9 / 95.9    86.0 / 86.0    107.5 / 107.5
input_uvrms, schematic zh_ota           13.31 / 11.75
phi1_sample_uvrms, schematic zh_ota     116.1 / 92.1
======================================= ============== ============== ==============

With the new noise the model bench gives a peak SNDR of 80.67, 80.92 and
80.02 dB at typical, slow and fast, against 80.56, 80.71 and 79.59 dB in the
last sign-off run.

The sampling deck drove S1PB and S1NB from pulse sources of their own, which
matched S1P and S1N. They are now taken from the true selects in the same way,
and a test checks it. sampling_settling at slow moved from 23.25 to 22.25 ppm
(signoff sim of the sampling bench at slow, before and after), because S1PB
and S1NB now follow VDD during its ramp instead of sitting at the full supply.

Sign-off cost
-------------

**Power-down slip rerun on the whole modulator.** The planted start-up slip
of zh_bias was caught on pd_supply_current, so the faults check, which runs
after every other check with one core a fault, reran a third of the whole
modulator's power-down sequence at each corner in turn: 21 to 33 minutes at
the very end of the sign-off. The slip adds 1.7 to 32 uA to zh_bias alone, so
it is now caught by the row bias_pd_current of the bias_wake deck (zh_bias in
power-down, at most 150 nA, 0.34 to 82 nA without the slip), whose runs take
seconds. The pd bench prints the supply figures of the same sequence, so
pd_supply_current reads it and the pd_supply bench is gone. With the slip, the
bias_wake run at slow and 1.32 V finds no wake time, because IB1 no longer
falls in power-down, and signoff voided the whole run for it, so the fault
check of 261f871 named that run's missing value as the catch. The bench now
lists wake_us in may_fail, and with the slip all six runs miss
bias_pd_current by value (1.7 to 32.3 uA), while pd_wake still fails on the
missing wake time (signoff sim of bias_wake at each corner on a patched copy,
and 0.34 to 82 nA, all met, on the clean one).

**Sweep on one core.** The PD edge sweep ran its seven chunks one after
another in one command bench, which signoff counts as one core. It took 46 to
52 minutes a corner and started about 28 minutes into the sign-off, behind
the benches of the locked rows. The row now sweeps the chunk index with `at`,
so each chunk at each corner is a run of its own of about 6 minutes that
signoff places on a free core. Its CPU goes into the gate switching within
30 ns after each CLK edge, which every trial needs (93% of the time points,
on steps of 10 to 30 ps), so no simulator setting was changed. A step limit of
1 us instead of 200 ns saved 1.3% of the Newton iterations and was left out.

**A restart from just before a stop repeated it.** On mismatch sample 1 at
slow, chunk 0 of the modulator stopped with 'timestep too small' at VREFP at
76.645 us, about 4 ns into a falling CLK edge during reset. A restart from the
computed point before the mid-phi2 instant at 73.711 us stopped at the same
time with every step limit from 37 down to 10 ns, because the steps near the
edge are far below any limit and the state at 73.7 us leads to the same
iterate there. Halving the relative tolerance from that same state takes
another path through the edge: a 5 us run from it reached its end at 5e-5,
and also with abstol = 1e-10, where the unchanged deck stopped again. The
runner now retries a stop that repeats from a restart point once more from
that point with half the deck's reltol, and only then reruns the chunk from
its start. On sample 1 the first chunk then took two restarts and 5.4 minutes
of CPU, against nine restarts and 21.1 minutes when every retry started from
the chunk's start, and the whole run took 4 restarts and 38.75 minutes against
9 and 55.4.

**Looser charge tolerance drifts the integrators.** With chgtol = 1e-13 in
the modulator deck, the 16-cycle slow run took 0.65 of the Newton iterations
of the bench's setting (117,238 against 180,583 on 433 MOS), and the whole
runs took 25.0, 25.8 and 22.6 minutes of CPU at typical, slow and fast against
37.8, 38.9 and 37.1 for the bench's setting run just afterwards. The means
stayed at 0.5 and the supply power within 0.03%, but 36, 18 and 20 of the 256
decisions differed, and the rail margin at fast moved from 0.36421 to
0.37098 V. With the same bits, int1 drifted by about 1.9 uV a cycle at
typical, so y2 was 5 mV off by decision 150, and the comparator decided
against the sign of y2 at up to 1.79 mV where the reference kept to 0.10 mV.
The looser tolerance lets the femtofarad nodes of the latch and of the charge
transfer take coarser steps, which is the likely cause. The bench keeps the default chgtol. chgtol = 3e-14 and
trapezoidal integration each needed 0.83 of the iterations, and maxord = 3
changed nothing, so none of them was taken to a whole run.
