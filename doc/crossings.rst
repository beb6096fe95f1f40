Corner crossings
================

The three sign-off corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. The specification's ranges also allow the
other pairings, so before the corners are closed each block's shortest bench
runs once at these crossings:

=================== ======= ====== ====== ===============================
corner              process supply temp   passives (res, cap, hbt)
=================== ======= ====== ====== ===============================
ss_1p32V_0C         ss      1.32 V 0 C    typical
ff_1p08V_70C        ff      1.08 V 70 C   typical
ss_1p08V_0C_bcs     ss      1.08 V 0 C    bcs
ff_1p32V_70C_wcs    ff      1.32 V 70 C   wcs
sf_1p08V_0C         sf      1.08 V 0 C    typical
fs_1p08V_0C         fs      1.08 V 0 C    typical
=================== ======= ====== ====== ===============================

The skewed corners sf and fs matter only where an NMOS and a PMOS share the
work, so they are run on the switches, the comparator and the clock generator.
The corners live in signoff/crossings/zap_hush_crossings.toml, which includes
the project's configuration. CI runs only the configurations in signoff/, so
the crossings stay out of it. ``make crossings`` runs every case, for example::

    signoff sim signoff/crossings/zap_hush_crossings.toml ota2 --corner ff_1p08V_70C

Results
-------

The figures come from the extracted zh_ota in every bench that holds it (ota1,
ota2, cmfb, sampling, int1_headroom) and from the schematic elsewhere. Each cell
gives the worst value over the crossings that the bench ran, with the corner
where it occurred. The rows that hold at typical only (ota1_supply_current,
ota2_supply_current, bias_supply_current) are printed by these runs but not
judged. The bias start-up rows run their own supply and temperature ends at
every crossing, so only the process and passives of the crossing apply to them.

=============== ======================= ===================== ============================
bench           row                     limit                 worst value (corner)
=============== ======================= ===================== ============================
switches        switch_ron_signal       at most 20 kohm       13.47 (ss_1p08V_0C_bcs)
switches        switch_ron_loop         at most 5 kohm        4.439 (ss_1p08V_0C_bcs)
comparator      comparator_errors       at most 0             0 (all six)
comparator      comparator_decision     at most 20 ns         1.81 (ss_1p08V_0C_bcs)
comparator      comparator_both_high    at most 0             0 (all six)
clockgen        clockgen_gap12          at least 1 ns         3.05 (ff_1p32V_70C_wcs)
clockgen        clockgen_gap21          at least 1 ns         3.054 (ff_1p32V_70C_wcs)
clockgen        clockgen_lead1          at least 0.5 ns       1.58 (ff_1p32V_70C_wcs)
clockgen        clockgen_lead2          at least 0.5 ns       1.626 (ff_1p32V_70C_wcs)
clockgen        clockgen_strobe_gap     at least 0.2 ns       0.394 (ff_1p32V_70C_wcs)
clockgen        clockgen_supply_current at most 3 uA          2.353 (ff_1p32V_70C_wcs)
dac_logic       dac_select_overlap      at most 0 ns          0 (all four)
dac_logic       dac_select_overlap_int2 at most 0 ns          0 (all four)
dac_logic       dac_forced_decision     at least 1            1 (all four)
dac_logic       dac_reset_hold          at most 0.1 V         0.0003 (ff_1p32V_70C_wcs)
dac_logic       dac_pattern             at most 0             0 (all four)
dac_logic       dac_release_sweep       at most 0             0 (all four)
dac_reset       dac_reset_current       at most 0.1 uA        0.0513 (ff_1p32V_70C_wcs)
bias_startup    bias_startup_time       at most 50 us         11.75 (ss_1p08V_0C_bcs)
bias_startup    bias_startup_current    at least 0.2 uA       0.4056 (ff_1p32V_70C_wcs)
bias_startup    bias_startup_release    at most 1 %           0.0053 (ff_1p32V_70C_wcs)
ota1            ota1_gain               at least 60 dB        80.91 (ff_1p08V_70C)
ota1            ota1_phase_margin       at least 55 deg       76.01 (ss_1p08V_0C_bcs)
ota1            ota1_cm_phase_margin    at least 45 deg       67.47 (ss_1p08V_0C_bcs)
ota1            ota1_gain_swing         at least 60 dB        79.09 (ff_1p08V_70C)
ota2            ota2_gain               at least 60 dB        84.34 (ff_1p08V_70C)
ota2            ota2_phase_margin       at least 55 deg       78.42 (ss_1p08V_0C_bcs)
ota2            ota2_cm_phase_margin    at least 45 deg       70.03 (ss_1p08V_0C_bcs)
cmfb            cmfb_offset             -20 to 20 mV          -8.596 (ff_1p32V_70C_wcs)
cmfb            cmfb_law                -5 to 5 mV            -1.181 (ss_1p08V_0C_bcs)
sampling        sampling_settling       at most 61 ppm        28.5 (ss_1p08V_0C_bcs)
int1_headroom   int1_headroom           at least 0.15 V       0.2080 (ss_1p08V_0C_bcs)
=============== ======================= ===================== ============================

The headroom bench gives 0.2111 V at ff_1p08V_70C, 0.3407 V at ss_1p32V_0C and
0.3305 V at ff_1p32V_70C_wcs.

Failures
--------

ota1 at ss_1p32V_0C gave no figures before the repair of the ota1 bench
(doc/failures.rst, ota1 bench under mismatch). It now gives gain_db 91.98,
pm_deg 84.28 and cm_pm_deg 71.38. dac_logic stopped with 'timestep too small'
at ss_1p08V_0C_bcs with the kit's flip-flops, and with the flip-flops of our own
it runs at all four crossings. The typical-only supply rows are over their
typical limits at ff_1p08V_70C (ota1 24.77 uA, ota2 13.15 uA), where the
specification does not judge them.

Runs
----

The table comes from two runs of ``make crossings`` on 2026-12-24, from the
project's root, one thread per simulation and two simulations at a time, with
Ci2 at 2 pF and zh_ota drawn and extracted. dac_reset and dac_logic ran at the
four crossings between 09:10 and 09:19 UTC with the reset repair of
zh_dac_logic. The other benches (the switches, comparator and clockgen at all
six crossings, the rest at the first four) ran between 09:05 and 09:16 UTC on
the tree before that repair, which of these benches only int1_headroom holds.
The whole modulator is not part of the crossings.
