# ZAP-HUSH datasheet

ZAP-HUSH converts a differential ECG signal into a one-bit stream at 256 kHz.
Two fully differential switched-capacitor integrators, a dynamic comparator and
a one-bit DAC close a second-order loop. The first integrator samples its
op-amp's offset in phi1, with the op-amp in unity feedback, and subtracts it in
phi2, so offset and flicker noise are cancelled at the input (correlated double
sampling). Every block is on transistors of the kit's sg13_lv devices, with
cap_cmim capacitors and rppd resistors. zh_ota and zh_comparator are drawn
(layout/zh_ota.tcl, layout/zh_comparator.tcl), and every bench that contains
either simulates its extracted netlist. The other blocks are simulated from
their schematics with estimated wire loads. A PD input turns the channel off
(see Power-down).

| key figure | typical | slow | fast | run |
|---|---|---|---|---|
| input noise, 0.5 Hz to 1 kHz, estimate with 10 kohm per side at the input (limit 20 uVrms, stretch 12) | 11.9 uVrms | 10.7 uVrms | 13.4 uVrms | noise bench, zh_ota extracted |
| supply power (limit 100 uW at typical) | 47.9 uW | 33.6 uW | 69.6 uW | modulator bench, zh_ota and zh_comparator extracted |
| peak SNDR in 1 kHz (limit 78 dB) | 80.7 dB | 80.9 dB | 80.0 dB | model bench, with each corner's figures from the extracted zh_ota |
| VDD current in power-down, worst state (limit 1 uA) | 0.173 uA | 0.162 uA | 0.498 uA | pd bench, zh_ota and zh_comparator extracted |
| wake time to IB1 within 1%, worse supply end (limit 50 us) | 10.8 us | 14.1 us | 6.0 us | bias_wake deck, schematic |
| area of the drawn cells | zh_ota 24,175 um2, zh_comparator 1,741 um2 | | | layouts, signoff/zh_ota.toml and signoff/zh_comparator.toml |

Every figure comes from the sign-off run of 261f871 named with the results
table, and each corner's is the worst over its supply ends where the row has
them.

```
             VREFP VREFN VCM
INP ─┬─10k─►┌──────────┐ y1 ┌──────────┐ y2 ┌───────────────┐ DP/DN,Q ┌──────────────┐  BS  ┌──────────┐
INN ─┴─10k─►│ zh_int1  ├───►│ zh_int2  ├───►│ zh_comparator ├────────►│ zh_dac_logic ├─────►│ zh_sinc3 ├─► DATA[21:0], VALID
            │ CDS, OTA1│    │ OTA2     │    │ StrongARM + SR│         │ reset, FRC,  │      └──────────┘
            └────▲─────┘    └────▲─────┘    └───────▲───────┘         │ DAC selects  │
                 └─ S1P/S1N (phi2) ─┴─ S2P/S2N (phi1) ─────────────────┘──────────────┘
CLK ──► zh_clockgen ──► P1 P1E P2 P2E STROBE (and complements)     zh_bias ──► IB1 (OTA1), IB2 (OTA2)
```

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | differential input, common mode 0.6 V, full scale 0.8 Vpp differential, DC up to +-0.35 V (see Input range) |
| VREFP, VREFN | input | references from the bench, 0.8 V and 0.4 V |
| VCM | input | common-mode reference from the bench, 0.6 V |
| CLK | input | 256 kHz, 50% duty; phi1 while high |
| RSTN | input | active low; clears both integrators and forces d = -1 |
| PD | input | power-down, active high, 1.2 V logic; acts as RSTN low as well (see Power-down) |
| BS | output | bitstream, 1 means d = +1; changes just after phi1 ends |

The decimator zh_sinc3 is a separate logic block on the same CLK.

| port | direction | description |
|---|---|---|
| clk | input | CLK, 256 kHz |
| rst_n | input | active low, asynchronous |
| bs | input | bitstream, 1 means +1, taken on the rising CLK edge |
| data[21:0] | output | two's complement word, 2 kHz |
| valid | output | high for one clk cycle every 128 cycles |

## Operation

Every run starts the same way. VDD ramps up with RSTN low, RSTN is released
midway between CLK edges at least 32 cycles later, and two flip-flops
synchronise it to the rising CLK edge. The flag FRC in zh_dac_logic marks every
decision taken while reset was still asserted, and such a decision drives the
DACs as d = -1 and BS as 0. The first counted decision is the one taken at the
end of the phi1 in which the synchronised reset ends.

| phase | int1 | int2 | comparator |
|---|---|---|---|
| phi1 | OTA1 in unity feedback, Cs1 samples the input against the op-amp input, Ci1 parked | Cs2 and Cd2 transfer into Ci2 | reset |
| phi2 | Cs1 moves to VREFP or VREFN once decided, Ci1 back on the output | Cs2 samples y1, Cd2 samples VCM | decides on y2, then holds |

zh_clockgen derives both phases from CLK with a cross-coupled NAND pair and
capacitor delays. The gaps between the phases are 3.8 ns at typical, 6.9 ns at
slow and 2.5 ns at fast, and the early phases that open the switches at the
op-amp inputs lead the others by 2.0, 3.7 and 1.3 ns (clockgen bench,
schematic). STROBE rises 0.43 to 0.77 ns after P1 falls, and the drawn
comparator decides a 1 mV input within 3.3 ns at slow, so the int1 DAC is connected early
in phi2. BS changes once a cycle, just after P1 falls.

| capacitor (per side) | value | made of |
|---|---|---|
| Cs1 | 3 pF | one 44.65 um MIM square |
| Ci1 | 6 pF | two such squares |
| Cs2, Cd2, Ci2 | 0.5, 0.25, 2 pF | two, one and eight 12.86 um squares |

Only the sign of y2 is used, so Ci2 is made large. c2 = 0.25 and b2 = 0.125
keep y2 at about half of y1's swing without changing the ideal bitstream, and
the load on int1 is the same as with the textbook 0.5 and 0.25.

## Blocks

| cell | contents | figures at typical / slow / fast (bench) |
|---|---|---|
| zh_switch_s | 3u/6u transmission gate | worst on-resistance 1.50 / 13.5 / 0.57 kohm (switches) |
| zh_switch_l | 8u/16u transmission gate, inside the OTA1 loop | 0.54 / 4.44 / 0.21 kohm (switches) |
| zh_bias | beta-multiplier, 113 kohm rppd, start-up with current sensor, power-down switches | IB1 1.99 / 1.49 / 2.72 uA at the corner's own supply and temperature (bias_startup) |
| zh_ota | folded cascode, PMOS common-source output with class-AB sinks (gates coupled to the first stage by 1 pF, held at IB by 50 kohm rhigh), 3 pF Miller, SC CMFB; drawn, 125.9 x 192.0 um | see the results table (ota1, ota2, int1_headroom, cmfb; extracted layout, bias from zh_bias) |
| zh_comparator | StrongARM latch, NOR SR latch; drawn, 30.6 x 56.9 um | decides 1 mV in 1.61 / 3.30 / 1.04 ns (comparator, extracted layout) |
| zh_clockgen | latch clock gate on CLK, cross-coupled NAND with capacitor delays, STROBE held low in power-down | non-overlap 3.8 / 6.9 / 2.5 ns, early lead 2.0 / 3.7 / 1.3 ns (clockgen) |
| zh_dac_logic | reset synchroniser and FRC in static flip-flops of our own (pass gates, weak keepers), PD as a second reset, DAC selects, BS buffer | no overlap, forced reset decisions, one reset release (dac_logic); 0.0027 / 0.00025 / 0.063 uA in reset or power-down (dac_reset) |

These figures come from the block benches of the sign-off run named in the
README. The bias_startup figures at a corner are those at its own supply and
temperature. Its start-up figure counts the injector current into the core.
The sensor's bleed (13 to 37 nA, 3 to 7% of the 0.5 uA reference) flows in
operation, sets the sensor's threshold and is printed apart as bleed_na. Its
gates are on PD, so it stops in power-down.
The cds_offset deck drives the phases from zh_clockgen and the DAC selects
from zh_dac_logic. A copy of it with +1 mV of DC added at the input, run
outside sign-off on mismatch sample 1 at fast, read 1.015 mV.

## Mismatch

The cds_offset row is judged over 40 mismatch samples at typical and at slow in
every sign-off run. Other blocks were run once with 40 samples (fixed seeds,
`signoff sim --samples 40`, extracted zh_ota, and the drawn comparator in its
offset run). The rows judge their nominal runs.

| bench, corner | samples with figures | worst of the samples |
|---|---|---|
| ota1, slow | 40 of 40 | gain_db 88.69, gain_swing_db 87.00 dB, pm_deg 80.82, cm_pm_deg 72.31 deg |
| ota1, ss 1.32 V 0 C crossing | 40 of 40 | gain_db 91.45, gain_swing_db 90.87 dB, pm_deg 81.75, cm_pm_deg 70.64 deg |
| ota1, typical | 40 of 40 | gain_db 88.08, gain_swing_db 87.18 dB, pm_deg 80.18, cm_pm_deg 69.94 deg, idd_ua up to 24.33 uA |
| comparator, slow (schematic) | 40 of 40 | 37 samples decide wrongly at +-0.5 mV, decision at most 2.00 ns, never both outputs high |
| comparator offset, slow (extracted) | 40 of 40 | mean -1.19 mV, sigma 8.05 mV, worst -16.45 and +16.45 mV (make comparator-offset on 1b4b11b) |

The offset bench finds each sample's offset with a servo on the comparator's
own decisions, 2 mV steps and then 0.25 mV steps at 256 kHz, and reads the mean
of the sign changes in the fine steps. A planted +2 mV at the input moved the
reading by -1.98 mV. The comparator's offset exceeds 0.5 mV in most samples. Its offset acts at the
end of the loop, where the noise shaping of two integrators divides it, so it
is not a figure of the converter. The OTA1 supply current of 24.33 uA in one
typical sample is above the 24 uA of the ota1_supply_current row, which the
specification's power budget sets for the nominal run (22.19 uA).

## Power-down

PD (active high, 1.2 V logic) turns the channel off between records. It may
change at any time, with CLK running or stopped, and may be high while VDD
ramps. With PD high:

| block | state |
|---|---|
| zh_bias | PGATE pulled to VDD, NGATE and SENSE to VSS, the start-up bleed off; IB1 and IB2 carry no current |
| zh_clockgen | CLK passes the kit's latch clock gate (sg13g2_lgcp_1) with enable = not PD, so only whole CLK-high pulses reach the generator; it rests in phi2, or in phi1 until CLK falls if CLK stops high; STROBE is held low |
| zh_comparator | in reset, all four latch nodes at VDD, no path to VSS |
| zh_dac_logic | PD acts as RSTN low: RST high, FRC set, BS low, both integrators cleared |
| zh_ota | unbiased; CMC falls with the bias, so the CMFB branch carries no current |

The sequence is the one after power-up. PD falls, the bias restarts (IB1 is
within 1% of its final value 5.5 to 14.1 us later at every corner and both
supply ends, bias_wake bench, schematic), and the SoC holds RSTN low for at
least 32 cycles before it releases it midway between CLK edges. The counted
window then starts as after power-up, and the model is unchanged.

The pd bench runs the whole modulator at -0.275 V DC through this sequence in
restartable chunks: 34 cycles of reset, 16 decisions, power-down with CLK
running, stopped high and stopped low for about 40 us each, PD falling with
RSTN low for 34 more cycles, and the release. The 32 decisions after it are
compared one by one with tools/loop.py from the cleared state. At -0.275 V the
ideal loop keeps |y2| at 21.9 mV or more over those decisions, so a
difference would mean a fault and not a tie. Each state's supply current is
averaged over its last 20 us, after at least 20 us of settling.

| figure | typical | slow | fast | run |
|---|---|---|---|---|
| VDD current in power-down, worst state (row pd_supply_current, at most 1 uA, aim 100 nA at typical) | 0.173 uA | 0.162 uA | 0.498 uA | pd, sign-off run |
| with CLK running / stopped high / stopped low | 0.173 / 0.069 / 0.047 | 0.162 / 0.064 / 0.040 | 0.498 / 0.407 / 0.394 | the same |
| decisions after power-down that differ from the ideal loop (row pd_resume) | 0 of 32 | 0 of 32 | 0 of 32 | the same |
| least \|y2\| over those decisions | 13.9 mV | 17.6 mV | 11.6 mV | the same |
| IB1 within 1% after PD falls (row pd_wake, at most 50 us, 1.08 and 1.32 V) | 10.8 us | 14.1 us | 6.0 us | bias_wake, sign-off run |
| zh_bias alone in power-down, 1.08 to 1.32 V (row bias_pd_current, at most 150 nA) | 5.5 to 6.0 nA | 0.34 to 0.38 nA | 77 to 82 nA | bias_wake, sign-off run |
| zh_dac_logic in reset or power-down, worst of four cases (row dac_reset_current) | 2.7 nA | 0.25 nA | 63 nA | dac_reset, sign-off run |

The typical figure misses the 100 nA aim by a factor of 1.7. With CLK running
the clock gate's latch and the CLK input buffers switch, and the current was
still falling by a third across its window, so 0.173 uA is an upper figure.
Most of the rest is leakage of the long devices, whose drains sit at VDD with
their gates near VSS. The pd figures come from the sign-off run
named in the README, with zh_ota and zh_comparator extracted. Earlier runs
with the schematic comparator gave the same figures to three digits.

A planted slip, tests/faults/bias_pd_startup.patch, leaves the start-up bleed
and its SENSE pull-down of zh_bias on VSS, so the injector conducts in
power-down. The row bias_pd_current, zh_bias alone in power-down in the
bias_wake deck, catches it in the sign-off fault check at every corner within
about a minute. With the slip the bias draws 16.0 and 25.9 uA at typical (1.08
and 1.32 V), 18.9 uA at slow and 1.08 V and 1.7 and 5.7 uA at fast, against
0.34 to 82 nA without (bias_wake through `signoff sim` on a copy with the patch
applied). At slow and 1.32 V the bias draws 32.3 uA, and that run gives no
wake time, because IB1 no longer falls in power-down, so pd_wake fails there
too. Before, the sign-off
caught the same slip on pd_supply_current (21.1, 19.1 and 6.1 uA at typical,
slow and fast), which reran a third of the whole modulator's sequence at each
corner.

## Input range

The input range is +-0.35 V differential DC (0.875 of full scale), over which
both integrators keep at least 150 mV from either rail at every corner. The
whole modulator was run at +-0.35 V at each corner, and at +-0.3 V at slow,
from reset for the 256 counted cycles of the modulator bench (`make input-range`, restartable chunks,
extracted zh_ota, with Ci2 at 2 pF and the reset repair of zh_dac_logic):

| corner | input | least rail margin | bitstream mean (ideal) | y1 at the decisions | y2 at the decisions | restarts |
|---|---|---|---|---|---|---|
| typical | -0.35 V | 0.346 V | -0.875 (-0.875) | -0.400 to +0.053 V | -0.310 to +0.056 V | 0 |
| typical | +0.35 V | 0.337 V | +0.875 (+0.875) | -0.053 to +0.402 V | -0.045 to +0.318 V | 0 |
| slow | -0.35 V | 0.234 V | -0.875 (-0.875) | -0.401 to +0.052 V | -0.311 to +0.059 V | 4 |
| slow | -0.3 V | 0.249 V | -0.75 (-0.75) | -0.384 to +0.084 V | -0.183 to +0.066 V | 1 |
| slow | +0.3 V | 0.218 V | +0.75 (+0.75) | -0.091 to +0.410 V | -0.069 to +0.220 V | 2 |
| slow | +0.35 V | 0.199 V | +0.875 (+0.875) | -0.084 to +0.437 V | -0.062 to +0.417 V | 4 |
| fast | -0.35 V | 0.346 V | -0.875 (-0.875) | -0.385 to +0.035 V | -0.294 to +0.053 V | 0 |
| fast | +0.35 V | 0.348 V | +0.875 (+0.875) | -0.070 to +0.423 V | -0.060 to +0.377 V | 0 |

y1 and y2 are differential. Before Ci2 was doubled, +0.35 V at slow drove y2
to 0.77 V differential and y2p to 47 mV from the rail. +0.2 V is the modulator
bench's own case at every corner (results table). `make input-range` also
holds +-0.3 V at typical and fast, which were not run. The slow runs at
+-0.35 V gave their figures in their logs, but `signoff sim` voided them,
because the runner then still repeated ngspice's stop message in its report
of each restart. The slow runs at +-0.3 V ran after that was mended, with the
modulator bench's sign-off run beside them.

## Noise

The noise bench holds each phase static, integrates the .noise spectrum of the
voltage across Cs1 over 1 Hz to 10 GHz, weights it below fs/3 by the CDS
transfer 4 sin^2(pi f / 2 fs), and keeps 1/128 of the sum of both phases in the
band. It is an estimate, because ngspice has no periodic noise analysis. The
input is fed through 10 kohm per side, and that source's noise is counted. A
lower source impedance lets more of OTA1's noise onto Cs1 in phi1, so the
estimate rises, and with the input shorted the 12 uVrms stretch is missed at
typical as well as at fast. At typical, with zh_ota extracted, it gives about
94 uVrms a sample in phi1 and 96 uVrms in phi2, and 11.9 uVrms in the band
(10.7 at slow, 13.4 at fast, sign-off run of 261f871). The plan's budget was
10.5 uVrms. With that source, the 12 uVrms stretch goal is met at typical and
slow and missed at fast. Each phase sets only its true phase and select
signals, and every complement is VDD less its true signal, because the deck
once held S1NB low in phi1, which let both S1N gates tie the Cs1 bottom plates
towards the references while the input gates sampled and read 13.4, 12.1 and
15.2 uVrms (doc/failures.rst).

## Real-number model

The model runs one update of each integrator a CLK cycle, in the order of the
circuit. In phi1, int2 takes y1 and the held decision. The comparator decides
on y2 when phi1 ends, and in phi2 int1 takes the input less the new decision.
With x, y1 and y2 as differential volts and VREF = VREFP - VREFN = 0.4 V:

| step | equation |
|---|---|
| int2 (phi1, delaying) | y2[n+1] = p2 y2[n] + g2 (c2 y1[n] - b2 d[n] VREF) |
| decision (end of phi1) | d[n] = +1 if y2 > 0, else -1; BS = 1 for +1 |
| int1 (phi2, non-delaying) | y1[n] = p1 y1[n-1] + g1 a1 (x[n] + Vos + e[n] - d[n] VREF) |

Both outputs clip at +-0.5 V differential, the swing at which the ota1 bench
measures gain. Reset clears y1 and y2 and holds d = -1, so the first decision
after release sees y2 = +b2 VREF and gives +1, as in the circuit.

The pole and gain follow "A Six-Order Wideband Bandpass Sigma-Delta
Modulator", Section IV, equations (3) to (7). With r = fA/(1 + fA), p = r2/r1
and g = r2, where f2 = Ci/(Ci + Cs + Cp) in the transfer phase and
f1 = Ci/(Ci + Cp) in the hold phase. In int1, Ci1 floats in phi1 and keeps its
charge, so f1 = 1 there. At 88 dB, 1 - p1 is about 2e-5. A of int1 is the lower
of the ota1 gain_db and gain_swing_db, and A of int2 is the ota2 gain_db. Vos
is the signed CDS residue of the cds_offset deck, and e[n] is a seeded Gaussian
sequence with sigma = input_uvrms x sqrt(128), so that its in-band share equals
the noise estimate. The model bench runs those four decks at each corner on the
extracted zh_ota and then sweeps the model from -60 to 0 dBFS.

SNDR uses a 4-term Blackman-Harris window over 2^17 decisions with a 250 Hz
coherent tone. The signal is +-5 bins, bins 0 to 5 around DC are left out, and
harmonics count as noise. Single records scatter by about +-0.5 dB between
noise seeds. The loop hardly depends on op-amp gain: with the same noise the
peak holds near 79.5 dB down to 40 dB of gain and falls under 78 dB only near
30 dB. The planted slip tests/faults/zh_ota_gain.patch (the PMOS cascode gates
tied to VSS, in schematic and layout alike) lowers the OTA1 swing gain to 56.9
to 57.8 dB, which the ota1_gain_swing row catches at every corner, and moves
the model's peak SNDR at typical only from 80.35 to 80.08 dB with the same
seeds (model bench, `signoff sim`, with and without the patch).

The modulator bench runs the transistor modulator and the model, with that
corner's parameters, on +0.2 V over the same counted window. At typical, slow
and fast both means are 0.500. The two runs first differ at decision 4, where
the ideal loop meets y2 = 0 exactly and a microvolt decides, and their
trajectories differ after that. At typical the transistor run's y1 spans
-0.169 to +0.434 V and its y2 -0.090 to +0.195 V at the decisions, against
-0.101 to +0.301 V and -0.075 to +0.125 V in the model (sign-off run named in
the README).

## Decimator

zh_sinc3 takes BS on the rising CLK edge as +1 or -1. Three 23-bit integrators
run at 256 kHz, and every 128th cycle three combs give a 22-bit word at 2 kHz
with VALID high for one cycle. Full scale is +-2^21. A run of ones would give
+2^21, which saturates to +2,097,151 instead of wrapping to negative full
scale. The first three words after reset are partial. RSTN clears every
register asynchronously and must be released away from the rising edge.

The self-checking testbench decimates the model's bitstream and compares every
word with a plain integer sinc3 sum of the same bits, including 640 ones then
640 zeros. The flow places and routes the block with the kit's stock
OpenROAD-flow-scripts on sg13g2_stdcell (240 x 240 um die, about 20,800 um2 of
cells, 168 flip-flops) and times it at the slow and fast Liberty corners with a
5% derate.

## Results

<!-- results: generated by tools/datasheet.py -->
Values from the sign-off run of .ci/run on a clean clone of 261f871 with an empty HOME, 2026-12-25 from 04:44 to 05:48 UTC.

| row | limit | typical | slow | fast | view |
|---|---|---|---|---|---|
| conversion_typ | 0.49 to 0.51 | 0.5 | - | - | extracted |
| conversion | 0.48 to 0.52 | 0.5 | 0.5 | 0.5 | extracted |
| integrator_headroom | at least 0.15 V | 0.3542 | 0.2335 | 0.3642 | extracted |
| supply_power | at most 100 uW | 47.86 | - | - | extracted |
| sampling_settling | at most 61 ppm | 3.875 | 22.25 | 12.25 | extracted |
| cds_offset | at most 1 mV | 0.04755 | 0.03282 | - | extracted |
| ota1_gain | at least 60 dB | 88.57 | 89.31 | 81.1 | extracted |
| ota1_phase_margin | at least 55 deg | 82.45 | 83.3 | 78.05 | extracted |
| ota1_cm_phase_margin | at least 45 deg | 70.75 | 73.54 | 67.34 | extracted |
| ota2_phase_margin | at least 55 deg | 80.91 | 83.15 | 77.75 | extracted |
| ota2_cm_phase_margin | at least 45 deg | 73 | 74.98 | 70.16 | extracted |
| bias_startup_time | at most 50 us | 8.241 | 11.81 | 5.548 | schematic |
| bias_startup_current | at least 0.2 uA | 0.4316 | 0.3737 | 0.4998 | schematic |
| bias_startup_release | at most 1 % | 0.0002127 | 1.13e-05 | 0.003127 | schematic |
| input_noise | at most 20 uVrms | 11.87 | 10.67 | 13.36 | extracted |
| input_noise_stretch (stretch) | at most 12 uVrms | 11.87 | 10.67 | 13.36 | extracted |
| sndr_peak | at least 78 dB | 80.67 | 80.92 | 80.02 | model |
| sndr_peak_stretch (stretch) | at least 84 dB | 80.67 | 80.92 | 80.02 | model |
| model_agreement | at most 0.02 | 0 | 0 | 0 | model and extracted |
| decimator_bench | at most 0 | 0 | - | - | RTL |
| decimator_bench_compared | at least 64 | 402 | - | - | RTL |
| decimator_reset | at most 0 | 0 | - | - | RTL |
| decimator_reset_cycles | at least 512 | 640 | - | - | RTL |
| decimator_setup_slack | at least 0 ns | 1898 | - | - | routed |
| decimator_hold_slack | at least 0 ns | 0.1681 | - | - | routed |
| decimator_route | at most 0 | 0 | - | - | routed |
| bias_supply_current | at most 6 uA | 4.001 | - | - | schematic |
| pd_wake | at most 50 us | 10.76 | 14.1 | 5.967 | schematic |
| bias_pd_current | at most 150 nA | 5.972 | 0.3816 | 82.37 | schematic |
| int1_headroom | at least 0.15 V | 0.3302 | 0.2044 | 0.3346 | extracted |
| comparator_errors | at most 0 | 0 | 0 | 0 | extracted |
| comparator_decision | at most 20 ns | 1.61 | 3.3 | 1.04 | extracted |
| comparator_both_high | at most 0 | 0 | 0 | 0 | extracted |
| clockgen_gap12 | at least 1 ns | 3.78 | 6.9 | 2.526 | schematic, comparator extracted |
| clockgen_gap21 | at least 1 ns | 3.791 | 6.921 | 2.527 | schematic, comparator extracted |
| clockgen_lead1 | at least 0.5 ns | 2.015 | 3.739 | 1.329 | schematic, comparator extracted |
| clockgen_lead2 | at least 0.5 ns | 2.08 | 3.879 | 1.366 | schematic, comparator extracted |
| clockgen_strobe_gap | at least 0.2 ns | 0.537 | 0.77 | 0.425 | schematic, comparator extracted |
| clockgen_supply_current | at most 3 uA | 1.81 | 1.724 | 2.066 | schematic, comparator extracted |
| clockgen_pd_sweep | at most 0 | 0 | 0 | 0 | schematic, comparator extracted |
| dac_select_overlap | at most 0 ns | 0 | 0 | 0 | schematic |
| dac_select_overlap_int2 | at most 0 ns | 0 | 0 | 0 | schematic |
| dac_forced_decision | at least 1 | 1 | 1 | 1 | schematic |
| dac_reset_hold | at most 0.1 V | 0.000269 | 0.0002744 | 0.0003424 | schematic |
| dac_pattern | at most 0 | 0 | 0 | 0 | schematic |
| dac_release_sweep | at most 0 | 0 | 0 | 0 | schematic |
| dac_reset_current | at most 0.1 uA | 0.00272 | 0.0002546 | 0.06274 | schematic |
| dac_overlap | at most 0 ns | 0 | 0 | 0 | extracted |
| ota1_supply_current | at most 24 uA | 22.19 | - | - | extracted |
| ota2_supply_current | at most 12.5 uA | 11.81 | - | - | extracted |
| ota1_gain_swing | at least 60 dB | 87.62 | 87.65 | 80.12 | extracted |
| ota2_gain | at least 60 dB | 90.68 | 91.34 | 85.84 | extracted |
| ota1_gain_target (stretch) | at least 75 dB | 88.57 | 89.31 | 81.1 | extracted |
| ota1_phase_margin_target (stretch) | at least 65 deg | 82.45 | 83.3 | 78.05 | extracted |
| ota1_cm_phase_margin_target (stretch) | at least 60 deg | 70.75 | 73.54 | 67.34 | extracted |
| cmfb_offset | -20 to 20 mV | -1.134 | 5.827 | -8.006 | extracted |
| cmfb_law | -5 to 5 mV | -0.6555 | -0.9661 | -0.1393 | extracted |
| pd_supply_current | at most 1 uA | 0.1731 | 0.1615 | 0.4985 | extracted |
| pd_resume | at most 0 | 0 | 0 | 0 | extracted |
| switch_ron_signal | at most 20 kohm | 1.504 | 13.47 | 0.5724 | schematic |
| switch_ron_loop | at most 5 kohm | 0.5373 | 4.439 | 0.2115 | schematic |
| comparator_decision_drawn | at most 20 ns | 1.61 | 3.3 | 1.04 | extracted |
<!-- end of results -->

## Curves

The plots are made by tools/plots.py from the run folders of the sign-off run
named above the results table.

![OTA1 loop gain and phase](plots/ota1_loop.png)

OTA1 loop gain and phase in phi1 and phi2 at each corner (ota1 bench, extracted
zh_ota). The bench's DC holds shape the loop below about 1 kHz, so the plot
starts there.

![bias start-up](plots/bias_startup.png)

zh_bias start-up from the 10 us VDD ramp at each corner (bias_startup bench,
schematic).

![offset histogram](plots/cds_offset.png)

Input-referred offset of the 40 mismatch samples at typical and at slow
(cds_offset bench, extracted zh_ota). Samples whose run stopped with
'timestep too small' are counted in the legend and have no value.

![model SNDR](plots/model_sndr.png)

Peak SNDR in 1 kHz against input level at each corner (model bench).

![model spectrum](plots/model_spectrum.png)

Bitstream spectrum of the model at typical at its peak level and at -6 dBFS
(model bench).

![modulator at typical](plots/modulator_typ.png)

The first 64 counted cycles of the whole modulator at typical on +0.2 V
(modulator bench, extracted zh_ota).

![zh_ota layout](plots/zh_ota_layout.png)

zh_ota with its CMFB, 125.9 x 192.0 um (layout/zh_ota.tcl).
