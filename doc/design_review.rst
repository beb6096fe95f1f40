Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by
calculation from the plan's figures, without simulation. Each
fault below came with its failing case. The plan was changed for every one of
them and no limit was eased. The last column names the bench, row or run of
this project that covers the fix. A row on a part that is not built yet names
the pending entry that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The two gates inside the OTA1 loop (unity feedback in phi1, Ci1 output in
       phi2) had no resistance budget. Sized like the input gate (37 kohm at slow)
       they put a pole near 1.9 MHz, below the 3.15 MHz crossover, and the phase
       margin drops to about 40 degrees.
     - high
     - Both in-loop gates are zh_switch_l, at most 5 kohm at slow. The ota1 bench
       closes the loop through the real gates with Cs1 and the 10 kohm source in
       both phases.
     - switches bench (row switch_ron_loop), ota1 bench (row ota1_phase_margin)
       on the extracted zh_ota
   * - 2
     - In phi1 the Cs1 charge flows through the source, the input gate and the
       feedback gate in series. With 37 kohm each the time constant is 252 ns and
       the error after 1.7 us is about 1200 ppm against 61 ppm.
     - high
     - Input gate zh_switch_s (at most 20 kohm at slow), feedback gate zh_switch_l
       (at most 5 kohm). The sampling bench closes OTA1 through its real feedback
       gate.
     - sampling bench (row sampling_settling), switches bench
   * - 3
     - phi1 was taken as a light load, but there OTA1 runs at beta = 1 into about
       3.5 pF. A 5 MHz crossover with a 6 uA second stage leaves 45 to 48 degrees.
     - medium
     - phi1 is the phase-margin case. Gain-bandwidth about 2.5 MHz with Cc = 3 pF
       and 6 uA per side in the second stage.
     - ota1 and ota2 benches (rows ota1_phase_margin, ota2_phase_margin) on the
       extracted zh_ota
   * - 4
     - The OTA1 sampled-noise term was counted with Cc = 1 pF. Recomputed at about
       (4/3)(1+alpha)kT/Cc a sample in both phases it is 12 to 14 uVrms, so the
       total reaches 14 to 16 uVrms and the stretch goal is lost.
     - medium
     - Cc = 3 pF per side and a 4 uA tail, giving about 7.3 uVrms for OTA1 and
       about 10.5 uVrms in all, at about 49 uW.
     - noise bench (row input_noise) at every corner
   * - 5
     - The SNDR limit did not follow from the noise budget because quantization
       noise was left out. A one-bit second-order loop at OSR 128 reaches about
       86 dB, so 20 uVrms of thermal noise at -3 dBFS gives only about 79 dB.
     - medium
     - An SNDR line in the budget: about 82 dB with 10.5 uVrms. The 84 dB stretch
       needs about 8 uVrms and larger capacitors.
     - model bench (row sndr_peak): 80.3, 81.1 and 80.1 dB at typical, slow and
       fast, real-number model with each corner's figures from the extracted
       zh_ota. The 84 dB stretch row is missed (noise estimate 13 to 15 uVrms)
   * - 6
     - The model was to use the bandpass paper's integrator, which is delaying. A
       delaying int1 with b2 = 0.25 has no stable linear operating point, so the
       model would describe another loop and the mean comparison could not show it.
     - medium
     - int1 is non-delaying and int2 delaying in the model, each with pole and
       gain from the paper's equations (4) to (7). The model bench prints the y1
       and y2 ranges. tools/loop.py runs the plan's equations with this ordering.
     - tests/test_model.py (the ideal model equals tools/loop.py bit for bit),
       model bench (printed y1 and y2 ranges), modulator bench (row
       model_agreement, with the y1 and y2 of both runs at the decisions)
   * - 7
     - Gaps of 50 and 20 ns and two 10 ns early phases from standard-cell delays
       need about 200 delay cells, which puts the 256-cycle run at 25 to 150
       minutes a corner.
     - high
     - Gaps of a few ns from a few gates. The int1 DAC gates wait for the
       comparator's decision instead of a long gap. A 16-cycle run at slow is timed
       first and the long bench gets a minutes setting.
     - clockgen bench; CPU time per cycle in the README
   * - 8
     - Reset release and power-up fell inside the counted cycles, and each held
       bit costs 0.0059 of the mean. With both integrators cleared y2 is exactly 0,
       the latch need not resolve, and both DAC selects can be on at once.
     - high
     - One sequence for every run: VDD ramp, RSTN low for at least 32 cycles,
       release between CLK edges, counting from the first decision after the
       synchronised release. The flag FRC in zh_dac_logic forces d = -1 for every
       decision taken while reset was asserted, so no metastable decision reaches a
       DAC.
     - modulator bench (rows conversion_typ, conversion, integrator_headroom,
       dac_overlap and model_agreement, the model counting the same window
       from the same cleared state), dac_logic bench
   * - 9
     - The start-up rows could not see a start-up branch that never switches off.
       At fast and hot the core's long-channel NMOS gate sits near 0.1 to 0.2 V, a
       short-device sensor stays off and the start-up keeps injecting while
       current and settle time still pass.
     - medium
     - Row bias_startup_release: the start-up current left at the end is at most
       1% of the reference current, at both supply and temperature ends.
     - bias_startup bench (row bias_startup_release)
   * - 10
     - The decimator word is 22 bits in two's complement, but a sinc3 by 128 has a
       gain of 2^21. At +0.4 V with a +1 mV offset the bitstream stays at 1, the
       sum after 384 ones is +2,097,152, and the word wraps to negative full
       scale. No locked row needs a full-scale word, so every row could pass.
     - medium
     - zh_sinc3 keeps 23-bit arithmetic and saturates +2^21 to +2,097,151. Its
       bench gets at least 384 consecutive ones, then zeros, checked against an
       unwrapped integer reference.
     - decimator bench (rows decimator_bench, decimator_bench_compared): 640
       ones then 640 zeros off the word grid, a saturated +2,097,151 word and a
       -2^21 word seen, 0 failures in 402 words on the model's bitstream. The
       planted slip tests/faults/zh_sinc3_short_register.patch gives 99 failures
   * - 11
     - Drawn with its routing tracks in alphabetical order, zh_ota ran XP beside
       XN (80 fF) and OUTP beside OUTN (58 fF), and the OTA1 phase margin at
       typical fell from 80.3 to 74.7 degrees.
     - medium
     - A quiet net between the halves of each differential pair and the nulling
       resistors next to the spines give 76.5 degrees. The drawn block drops its
       estimated wire loads, and every bench simulates its extracted netlist.
     - signoff/zh_ota.toml (drc, lvs, row ota1_gain_drawn), ota1 and ota2 benches
   * - 12
     - After P1E closes, the 6 uA class-A sink of OTA1 can't follow the push of
       the first stage through Cc, and the high output overshoots about 0.11 V.
       At slow with y1 = +-0.4 V the margin to the rail is 0.164 V against
       0.15 V, and a worse trajectory would cross it.
     - high
     - Class-AB pull-down: each output sink's gate is coupled to the first-stage
       output by 1 pF and held at IB by a 50 kohm rhigh bar (55 ns), at
       unchanged supply current. The margin at slow is 0.205 V with zh_ota
       extracted.
     - int1_headroom bench (row int1_headroom), sampling bench (row
       sampling_settling), signoff/zh_ota.toml
   * - 13
     - With the routing of the drawn zh_ota, the P2B track ran beside SBN, the
       bottom plate of one CMFB switched capacitor (2.3 fF against 0.17 fF on
       SBP), and the CMFB charge-law residue grew from -1.1 mV to -10 mV.
     - medium
     - The clock tracks come first in the track order, next to VSS, and the CMFB
       nets last: -0.67 mV at typical.
     - cmfb bench (row cmfb_law)


zh_dac_logic with flip-flops of our own
---------------------------------------

To halve the cost of the whole-modulator transient, zh_dac_logic was redrawn
with three static flip-flops of our own in place of the kit's sg13g2_dfrbp_1
(93 MOS instead of 166, of which 29 are drawn and 64 sit in kit gates). A
reviewer who saw only the specification and the new plan reviewed it once.
The findings and what was done with them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Response
     - Covered by
   * - R1
     - The no-overlap of S1P and S1N assumes that DP and DN are exclusive; near a
       tie both pass mid-rail while the comparator regenerates.
     - must fix
     - DP and DN come from the comparator's NOR latch, whose bench checks that
       they are never both high, and the whole run measures the DAC overlap. A
       1 uV decision at slow has not been run.
     - comparator bench (row comparator_both_high), modulator bench (row
       dac_overlap)
   * - R2
     - The release of RST races the phase edges; the forced count needs P1 to be
       the CLK-high phase. The release should be swept over a CLK period.
     - must fix
     - The dac_logic bench also releases RSTN at 16 points over one CLK period:
       2 ns either side of each CLK, P1 and P2 edge, at the rising CLK edge and
       1 ns after it, and in mid phi1 and mid phi2, each from its own operating
       point. A point is bad when RST does not fall exactly once within 20 ns
       after a rising CLK edge and two periods of the release, when a DAC select
       pair overlaps, or when a decision taken before RST falls is not forced or
       one taken after it is. The bench also checks that P1 is the CLK-high
       phase. No point was bad at typical, slow or fast, or at the four corner
       crossings. With RST taken from the first synchroniser stage (a copy run
       at typical), all 16 points were bad while the single-release rows still
       passed.
     - dac_logic bench (row dac_release_sweep)
   * - R3
     - Local clocks ckn and ckp overlap for one inverter delay, which can race
       the first synchroniser stage into the second at fast, 1.32 V.
     - should fix
     - Not changed. RST falls once at the same instant (13.67 us) at every
       corner in the dac_logic bench, which now also checks that it stays low.
       In the release sweep RST never fell at the first rising CLK edge after
       the release, at any corner.
     - dac_logic bench (row dac_reset_hold)
   * - R4
     - A closed slave clears only through its weak keeper, so a short RSTN pulse
       may clear one flip-flop and not another.
     - should fix
     - Not changed. In a short run at slow, RSTN pulses during operation
       cleared all three flip-flops from 5 ns up (5 to 500 ns were run), in the
       CLK-low and in the CLK-high phase. Shorter pulses cleared only some. A
       1 or 2 ns pulse in CLK low set FRC while neither synchroniser stage
       cleared, which flips the int1 DAC in mid phi2, so RSTN must be free of
       glitches shorter than 5 ns. RSTN is held low for 34 cycles in the
       modulator.
     - short run at slow, outside the benches (two pulse positions)
   * - R5
     - FORCED is taken from a keeper-held storage node that drives two OAI21
       inputs.
     - should fix
     - Not changed; the selects meet their rows at every corner.
     - dac_logic bench
   * - R6
     - Keeper contention during reset draws current.
     - note
     - It did, and the modulator's supply figure never showed it, because its
       window starts after reset. Finding P1 below gives the figures and the
       repair.
     - dac_reset bench (row dac_reset_current)
   * - R7
     - Write-ability against the keepers at slow with mismatch.
     - note
     - The first keepers (0.15u/0.5u) lost at slow and were lengthened to 2 um
       (doc/failures.rst). No mismatch run.
     - dac_logic bench at slow
   * - R8
     - RSTN must stay low through the supply ramp and early cycles.
     - should fix
     - The modulator bench holds RSTN low from power-up for 34 cycles.
     - modulator bench
   * - R9
     - Real switch loads, the crossings and mismatch should be run.
     - should fix
     - The dac_logic bench loads every select and RST with switch gates
       (zh_switch_s). The crossings of the new cell are in doc/crossings.rst
       where they were run; no mismatch run.
     - dac_logic bench, make crossings


Later reviews
-------------

A review of the built design found two faults that no row had caught, and the
chance stop of the whole-circuit transient got a fix of its own. The review of
the power-down plan found P2 to P4, and building it found P6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With RSTN and CLK low, the precharge PMOS of the first synchroniser
       stage of zh_dac_logic pulled its master node to VDD while the 0.15u/2u
       keeper pulled it low: 7.4, 10.7 and 13.3 uA at slow, typical and fast,
       for as long as reset lasts.
     - high
     - The precharge PMOS takes its source from RSTN instead of VDD, so in
       reset it has nothing to pass and the keeper holds the node low, and in
       operation the stage is unchanged. The dac_reset bench reads 0.0023,
       0.00022 and 0.051 uA at typical, slow and fast with CLK stopped low or
       high (schematic). A release right at a rising CLK edge is now caught one
       edge later, which the release sweep allows.
     - dac_reset bench (row dac_reset_current, planted fault
       tests/faults/dac_reset_fight.patch), dac_logic bench (rows
       dac_release_sweep, dac_reset_hold)
   * - P5
     - At slow, +0.35 V DC (0.875 of full scale) through the whole transistor
       run drove y2p to 1.0325 V, 47 mV from the rail, with y2 at 0.77 V
       differential at the decisions against 0.55 V for the ideal loop from
       reset. A near-full-scale ECG input would clip int2 at the cold,
       low-supply end.
     - high
     - Ci2 is eight 0.25 pF units a side (2 pF) with Cs2 and Cd2 unchanged, so
       c2 = 0.25 and b2 = 0.125 and still b2 = a1 c2. Only the sign of y2 is
       used, so the ideal bitstream is the same and y2 halves. The load on
       int1 is unchanged. OTA2's phase margin moved from 82.2 to 80.9 degrees
       at typical (77.8 at fast) with its larger feedback factor, and the
       model's peak SNDR at typical from 80.3 to 80.2 dB with the same seeds.
     - input-range run (make input-range: least rail margin 0.199 V at slow,
       +0.35 V, 0.337 V at typical and 0.346 V at fast over +-0.35 V), ota2
       bench, model bench,
       modulator bench (row integrator_headroom)
   * - S1
     - The whole-circuit transient stops for good at the first NaN iterate of
       the kit's compiled models, which comes by chance about once in a few
       hundred microseconds of simulated time at any corner. A locked row of
       the whole run then has no value.
     - high
     - tools/restart.py runs the modulator and offset decks in chunks that
       restart from the node voltages at the end of the chunk before, and
       reruns a stopped chunk from the same state with the next step limit of
       a fixed list (eleven limits, 40 down to 10 ns). In the sign-off runs of
       6a04c37 (eight limits) and 6189634 (eleven) the modulator took 0, 8 and
       0 restarts at typical, slow and fast, and 4 of the 80 offset samples one
       each, and every locked row had its value at every corner.
     - modulator and cds_offset benches (figures restarts and chunks), make
       restart-accuracy
   * - P2
     - Gating CLK with a plain gate passes runts. A PD edge a few ns after a
       rising CLK edge aborts phi1 before the generator's delay has turned, and
       P1 and P2 overlap, which connects INP to VREFN through the input gate
       and S1N while the forced flag is set.
     - medium
     - CLK reaches the generator through the kit's latch clock gate
       (sg13g2_lgcp_1, enable = not PD), so only whole CLK-high pulses pass.
       The PD edge sweep moves both PD edges in 0.5 ns steps over the 30 ns
       after each CLK edge and 200 ns apart over the rest of the period (280
       edges). On the old generator with a plain NAND gate it found 14 edges,
       PD rising 6 to 12.5 ns after a rising CLK edge, with the phases
       overlapping by up to 1.8 ns at typical (one-off run, not kept). The
       sweep also found the two select races of zh_dac_logic named in
       doc/failures.rst.
     - clockgen_pd bench (row clockgen_pd_sweep, every corner)
   * - P3
     - A long-channel pull-down on CMC, added for power-down, would leak
       2.4 nA at fast, 70 C and move the output common mode by about 47 mV.
     - low
     - No device was added. In the pd bench both CMC nodes fall with the bias
       and stay at or below 0.21 V in power-down (cmc_pd_max_v, 0.14 V at
       typical and 0.21 V at slow on 1b5053a, 0.086 V at fast on 0cfdf97),
       where the
       1u/2u XMCM conducts far less than the 0.17 uA that the whole modulator
       draws there. zh_ota, its layout and cmfb_offset are unchanged.
     - pd bench (figure cmc_pd_max_v), cmfb bench (row cmfb_offset)
   * - P4
     - The plan said STROBE rests low in power-down and that the CMFB branch
       is the only static path. Leakage of the long devices is the larger
       share, about 0.55 uA estimated at fast against 1 uA.
     - low
     - Plan corrected, and with P6 STROBE does rest low. The pd bench
       reads the whole modulator with CLK running, stopped high and stopped
       low after 20 us of settling, and the worst is the figure.
     - pd bench (row pd_supply_current), bias_wake bench (row
       bias_pd_current, planted fault tests/faults/bias_pd_startup.patch)
   * - P6
     - With STROBE high in power-down the comparator sits latched. At fast,
       70 C, the integrator outputs fall to about 20 mV once the op-amps lose
       their bias, the input pair turns off, and the latch nodes drift until
       the NOR gates conduct: 3.3 uA with CLK stopped low, and rising.
     - high
     - The STROBE gate of zh_clockgen takes PD, so STROBE falls with PD and the
       comparator rests in reset with its four nodes at VDD. The pd bench at
       fast then read 0.50 uA at most, 0.39 uA with CLK stopped low.
     - pd bench (row pd_supply_current at fast)

Review of the plan beyond the specification
-------------------------------------------

The plan for the work after the specification (sign-off cost, progress lines,
noise, more drawn cells, more output rates) was reviewed by one reviewer who
read the plan, the landed design and the sign-off tool's documented behaviour.
Two more faults were found by measurement on the landed benches. The rows
below are those of the sign-off cost and of the benches. A1, A2 and A4 belong
to the drawn zh_bias and the decimator rates, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A3
     - A one-hour budget on the CPU sum can't hold. clockgen_pd ran its seven
       chunks in one process (46 to 52 minutes a corner) and started about 28
       minutes in, and the faults check, which runs last with one core a
       fault, reran pd_supply at three corners in turn for the power-down
       slip (about 21 minutes). The critical path was at least 73 minutes.
     - high
     - The budget is the critical path. The PD edge sweep is an `at` sweep
       over its chunk index, 21 runs of about 6 minutes. The power-down slip
       is caught on zh_bias alone by the row bias_pd_current of the bias_wake
       deck, and pd_supply_current reads the pd run, so the pd_supply bench is
       gone. The pd rows come before the sweep's, and the drawn cells'
       configurations run beside zap_hush's. .ci/run prints each
       configuration's wall time and CPU, the five longest runs, the faults
       stage and the sign-off CPU, and fails where it can't read one.
     - cost lines of .ci/run (tools/ci_cost.py, tests/test_ci_cost.py) in the
       clean-clone run named in the README
   * - A5
     - signoff sends a command bench's output to command.log, and Python
       buffers it in 8 kB blocks when it goes to a file, so chunk progress
       would show only when the run ends, and `signoff sim` prints nothing
       until then.
     - medium
     - The restart runner flushes a line for each chunk as it ends (chunk k
       of n, simulated time, CPU so far, restarts) and for each restart, with
       no '=' sign, no stop message and no leading "error". `make demo` names
       the bench's command.log and follows it.
     - tests/test_restart.py (progress lines), `make demo`
   * - N1
     - The noise deck held S1NB low in phi1, so the PMOS of both S1N gates
       conducted and tied the Cs1 bottom plates towards the references while
       the input gates sampled. The estimate read 13.4, 12.1 and 15.2 uVrms.
     - medium
     - Only the true phase and select signals are set in each phase, and every
       complement is VDD less its true signal. The estimate is 11.9, 10.7 and
       13.4 uVrms (noise bench at each corner, extracted zh_ota), and the
       model's SNDR follows it. The sampling deck's complements are taken from
       their selects in the same way.
     - tests/test_noise_phases.py (both phases on stand-in cells against
       zh_clockgen and zh_dac_logic), noise and model benches
   * - N2
     - On mismatch sample 1 at slow the modulator bench stopped in chunk 0 at
       76.645 us, a falling CLK edge during reset, with every step limit from
       40 to 16 ns, and ran only with 13 ns after nine reruns of the whole
       chunk.
     - medium
     - A stopped chunk goes on from the last computed point before the latest
       mid-phi2 instant that it passed. From that point the stop repeated at
       every step limit, because the steps at the edge are far below any
       limit, so a repeated stop is retried from the same point with half
       the deck's reltol before the chunk is rerun from its start. A run whose
       list runs out still fails.
     - tests/test_restart.py, modulator bench on mismatch sample 1 at slow
       (README, Restartable runs)
   * - N3
     - The noise figures named no source, but the bench counts 10 kohm per
       side, and a shorted input raises the estimate.
     - low
     - Datasheet, README and pending row name the source and the
       shorted-input miss.
     - rinp and rinn of the noise bench
