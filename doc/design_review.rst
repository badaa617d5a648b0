Design review
=============

The plan was reviewed before any design work, and its faults were fixed in
the architecture before the cells were drawn. The table keeps each case with
the run that now covers it. A second review of the plan added two cases
(R1 and R2). Figures in the DR and R rows are from the first cut, on the
schematic with estimated wire loads, from ``signoff run
signoff/lepcurve.toml`` unless the run names another command. The review of
the first cut below (C1 to C9) has figures from the drawn core: the extracted
core with the schematic mux and buffer.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - DR1
     - M2's bulk is at VSS while its source sits on R1, so V(R1) is vT ln 8
       (53.8 mV at 27 C), not n vT ln 8. Sized by the old formula, VREF lands
       12% low with a TC near 450 ppm/C.
     - high
     - Iptat = vT ln(Np)/R1 in the sizing script. M1 was widened to W/L = 40
       so that the pair stays in weak inversion.
     - pytest ``test_ptat_voltage_is_vt_ln8_without_slope_factor`` (53.78 mV
       at 300.15 K). Row ``ptat_vr1``: V(R1) is 0.95%, 0.86% and 1.02% above
       vT ln 8 at -40, 27 and 125 C (tt), at most 1.51% at ff_hot.
   * - DR2
     - With M0 biased from Ictat, VREF is a dome and M7 deepens it.
     - high
     - M0 is fed by half of Iptat at W/L = 1/4, which leaves the
       uncompensated curve rising at the hot end. M7 is sized last.
     - ``make review`` (tc and tc_without_m7, tt): 14.36 and 14.35 ppm/C
       without M7, 12.88 and 12.90 ppm/C with it (0.3 V and 0.6 V range). The
       gain from M7 is small. With M0 at W/L = 1 the case held, see
       failures.rst. On the drawn core of the second phase the same two
       benches give 11.99 and 14.55 ppm/C without M7 and 11.33 and 13.28
       ppm/C with it (``signoff sim signoff/lepcurve.toml tc_without_m7
       --corner tt --at full_range=0,1`` and the same for tc, extracted
       core).
   * - DR3
     - The CTAT copy through an NMOS follower needs 1.77 V at ss, -40 C.
     - high
     - Replica M0', inverting stage and PMOS pass device.
     - Row ``ctat_headroom``: smallest PMOS source-drain voltage in the ctat
       cell 0.156 V at ss_cold, 1.7 V (0.25 V at tt).
   * - DR4
     - The injector sensed only the PTAT loop and could release with the CTAT
       loop at zero, after a slow ramp or a dip.
     - high
     - The injector is released by a cascoded copy of the CTAT output unit.
       A second injector pulls pcas down, found necessary at ss_cold (see
       failures.rst).
     - Row ``startup``: at most 23.2 us at ss_cold. ``make review``: after a
       1 ms ramp and after a dip to 1.0 V, VREF is 0.5979 V at tt and
       0.6220 V at ss_cold (both as after the 10 us ramp), V(R2) 0.642 V and
       0.709 V, injector gate 11 mV and 0.5 mV (off). V(R2) and the
       injector's gate voltage stand in for I(R2) and the injector current,
       which the benches do not probe.
   * - DR5
     - DIBL of M2 moves V(R1) by about 5 mV from 1.7 to 3.6 V, 2 %/V alone.
     - high
     - NMOS cascodes hold M1 and M2's drains near 0.2 V, L = 2 um.
     - Row ``line_vr1``: V(R1) moves 0.24%, 0.28% and 0.18% (tt, ss_cold,
       ff_hot). Row ``line_regulation``: at most 0.092 %/V.
   * - DR6
     - A buffer biased from Iptat loses its margin at ff, 125 C, 20 pF.
     - medium
     - Buffer biased from a copy of Ictat. A 1 pF cap_cmim on vin keeps the
       tap's impedance out of the loop.
     - Row ``phase_margin``: at least 55.9 deg. ``make review``
       (stability, ff_hot at 1.7 V): 55.7 deg at 20 pF.
   * - DR7
     - A PTAT-biased buffer takes the total to 24 uA at 125 C.
     - medium
     - Buffer bias from Ictat.
     - Rows ``supply_current`` 13.6 uA and ``supply_current_hot`` 16.1 uA
       (tt, 3.3 V).
   * - DR8
     - The RANGE inverters and a grounded-gate pull-up see 3.6 V across the
       gate oxide.
     - medium
     - The start-up pull-up's gate sits on ngate. Only the RANGE inverters
       keep the full supply.
     - Bench ``stress``, no row (``make review``), on an earlier design:
       the RANGE inverters reached 3.60 V as accepted. The figures of every
       other device, after the start-up and mux changes, are in C8 below,
       also of an earlier design. On the final design, as PD rises, the
       pull-up stack couples pu_gate below VSS, so in power-down the
       start-up's Mgb has more than the kit's 3.3 V from gate to drain, at a
       3.3 V supply as well, for as long as power-down lasts. The logic-level
       switches see more than the supply for a moment as PD changes.
   * - DR9
     - The plan counted 130 simulations where the rows give about 160.
     - medium
     - Counts per row in the architecture. Mismatch samples are short runs.
     - The whole run has 162 simulations (165 with the ctat_loop bench) and
       took 57 s on 8 cores in a clean clone (.ci/run, 63 s in all).
   * - DR10
     - The 0.3 V range has half the TC budget, and buffer drift takes a
       quarter of it.
     - medium
     - Each range has its own budget.
     - The tc bench prints the buffer's input-to-output drift: 2.4 uV and
       4.4 uV over -40 to 125 C (tt). Row ``tc_typ``: 12.88 ppm/C at 0.3 V.
   * - DR11
     - 100 fF from each bias net to VSS leaves tap_full at 34 to 38 dB at
       10 kHz.
     - medium
     - 20 fF wire estimates, PMOS diodes on pbias_c, buffer with its own bias.
     - The psrr bench prints tap_full too. Row ``psrr_10k``: at least
       40.7 dB at the output (ss_cold, 0.6 V). The extracted check waits for
       the layout.
   * - DR12
     - The rhigh corner is +-25%, not +-15%.
     - low
     - R1, R2 and R3 share one unit segment.
     - Row ``vref_27c``: -3.9% to +3.6% over the corners and supplies.
   * - R1
     - The pass device into R2 has no cascode while its copy does, so VREF
       falls with VDD, and a signed line figure of -2.9 %/V would meet the
       row's lone maximum.
     - high
     - The pass device is cascoded from pcas like its copies. The line figure
       is (largest minus smallest VREF over the sweep)/nominal/1.9 V, never
       negative.
     - Row ``line_regulation``. A scratch run with the pass cascode's gate
       tied to VSS gave 0.10 %/V with VREF falling (tt and ss_cold). The
       sign of the case held, its size did not, because the L = 4 um pass
       device has far less channel-length modulation than assumed.
   * - R2
     - Only a configuration of kind analog checks DRC and LVS and simulates
       the extracted core, and the plan has none, so a tap on the wrong
       segment of the drawn R3 would pass.
     - high
     - signoff/core.toml of kind analog (DRC, LVS, C-only extraction, row
       ``taps_27c``), and the core is one extracted cell of
       signoff/lepcurve.toml, so every row there runs on the extraction.
     - ``signoff run signoff/core.toml`` ends in SIGNOFF PASS. LVS merges
       series resistors and does not compare their bodies, so a tap moved by
       one segment still passes LVS. It moves VREF by 6.7%, which the +-10%
       rows pass at tt. The planted layout fault is a slip that LVS does
       catch (see C8).

Review of the first cut
-----------------------
The landed first cut was read net by net and run bench by bench, with the
crossings added to a scratch configuration. These cases came out of it. Figures
in the last column are from ``signoff run signoff/lepcurve.toml`` on the
extracted core with the schematic mux and buffer, unless the run names
another command. doc/crossings.rst has the crossing runs in full.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - C1
     - ss, -40 C, 3.6 V, from the 10 us ramp: the injector fires again and
       again at about 1 MHz, the supply current swings from 4.4 to 152 uA
       and VREF sits near 2.3 V. The op benches find the right point there,
       so only ramp benches see it.
     - high
     - The kick is bounded: Minj and Minjc are 0.5u/20u (were 0.5u/4u).
       With the old kick the CTAT loop was driven so far that it collapsed
       on release, and the sense copy of its unit re-armed the pull-up (see
       failures.rst). The crossing is a corner of signoff/lepcurve.toml
       (ss_cold_hv).
     - Rows ``function_corners`` and ``startup`` at ss_cold_hv: +3.63% and
       at most 27.1 us. At every corner and crossing the core settles
       within 53.6 us (ss_cold, 0.6 V range).
   * - C2
     - 27 C, passives against transistors: VREF -8.2% with ff devices and
       rhigh wcs at 1.7 V, +8.1% with ss devices and rhigh bcs at 3.6 V.
       With a mismatch sigma of 1.84% a die there misses the +-10% row at
       about one sigma.
     - high
     - Not mended to the +-6% asked. VREF follows VG extrapolated to 0 K
       (about 0.8 V), as a bandgap follows its Vg0. The sizing script gives
       a CTAT weight of 0.761, 0.755, 0.751 and 0.747 at M0 inversion levels
       of 6.8, 3, 1.5 and 0.7, so no choice of M0 takes the NMOS threshold
       corner out of VREF. Schematic runs at 27 C and 3.3 V (function bench)
       split the corners into +5.4% (ss) and -6.3% (ff) from the devices and
       -2.2% (wcs) and +2.2% (bcs) from rhigh, through M0's current. A lower
       inversion level cuts the rhigh part only to about 1.2% and leaves a
       box of 44 ppm/C before M7. The trim of the R3 taps takes this spread
       out in production. The worse crossing is the fifth corner
       (ff_rwcs_lv). The mismatch was cut where it comes from instead: a
       sensitivity run (schematic, tt, 0.6 V range, each device's delvto and
       factuo stepped by ngspice's alter and weighted by the kit's mismatch
       coefficients, a scratch deck not kept) put the PTAT mirror's M4
       (3.7 mV), M0r (2.6 mV), Map (1.7 mV), M1 (1.3 mV), the buffer's M3
       and M4 (1.25 mV each), M3 (1.2 mV) and Mf1 (1.1 mV) on top. Devices
       named with a bus index (M2, Mp, Mac, the buffer's pair) were not
       reached by that run. Every PMOS unit of both core mirrors is now
       8u/8u (was 4u/4u, Mf0 and Mf1 4u/8u). M0 and M0r keep 1u/4u, because
       a longer pair moved VG by 4.6 mV (failures.rst).
     - Rows ``vref_27c`` and ``function_corners``: -8.38% at ff_rwcs_lv,
       1.7 V, and +7.91% at the crossing ss_rbcs_hv (``make crossings``).
       Row ``vref_mismatch``: sigma 1.35% (0.3 V) and 1.19% (0.6 V), from
       1.82% and 1.62% on the same extracted core with the 4u/4u units.
       At ff_rwcs_lv: see the mismatch run below the table.
   * - C3
     - ss devices, rhigh bcs, 1.7 V, 0.3 V range: the tc sweep reads
       1896 ppm/C, with VREF 0.2259 V at -40 C where a ramp gives 0.3214 V.
     - high
     - Cooling a running part reaches no second state. A DC sweep down from
       27 C gives 0.32142 V at -40 C, and a transient started from the op
       that the old bench used at -40 C drifts to the same 0.32142 V within
       500 us, so that op is not a state that the circuit holds. The tc
       bench now checks its sweep against a settled ramp and walks every
       step from the one before (failures.rst).
     - Test ``test_tc_sweep_off_the_ramp_gives_no_figure``. The crossing
       ss_rbcs_lv reads 111.7 ppm/C (``make crossings``) and VREF at -40 C
       agrees with the ramp.
   * - C4
     - The start-up pull-up Mpu draws 0.65 uA at tt, its release ratio is
       2.85 at ss, -40 C, 3.6 V, and it has the full VDD across it in the
       zero state.
     - medium
     - Four 0.5u/40u devices in series with their gates on ngate.
     - Scratch op runs (schematic, nine corners and crossings): 0.21 uA at
       tt, and a release ratio (eight times the sense current over the
       pull-up current) of 9.0 at ss_cold_hv, 15.5 at tt and up to 303 at
       ss_cold. Its gate still sees VDD - V(ngate), 3.30 V at ff_hot.
   * - C5
     - The tc and tc_without_m7 benches took index 13 of the sweep, 25 C, as
       27 C.
     - low
     - tc.sp starts its sweeps at 27 C, and the tc_without_m7 bench runs
       the same deck with M7 taken out.
     - Test ``test_tc_takes_27c_exactly`` (a 5000 ppm/C stand-in), which
       the old decks fail.
   * - C6
     - psrr.sp held RANGE at DC while VDD carried the AC.
     - low
     - RANGE follows the supply node, as in line.sp.
     - psrr tests on a new stand-in, one of which the old deck fails. Row
       ``psrr_10k``: 35.5 dB at ss_cold, 0.6 V range.
   * - C7
     - Mc1 in triode at ff_hot (VDS 33 mV), d1 and d2 at 0.27 and 0.30 V
       against the 0.2 V written, Mb1 carrying 0.221 uA against M1's
       0.193 uA.
     - low
     - Comments now give the operating points. A wider Mb4 kept Mc1
       saturated but let V(R1) follow VDD by 0.59 to 1.2% (failures.rst),
       so the bias stays. Mc1's drain is ngate, which VDD does not move.
     - Row ``line_vr1``: at most 0.31% (ff_rwcs_lv).
   * - C8
     - DR8, DR10 and DR11 had not been run, and DR10 and DR11 not on the
       extracted core.
     - medium
     - Bench ``stress`` (benches/stress.py) reads every MOS device from the
       netlist that signoff supplies. MN2 in the mux is now 0.6 um long,
       the shortest length that the VGS rating covers.
     - DR8, ``make review`` (stress, ff_hot and ss_cold_hv, both ranges), on
       an earlier design, with PD low (DR8 gives the final design in
       power-down): once settled, no device but the four RANGE inverter
       devices exceeded 3.3088 V, reached by the tap_half switch (MN4 on, MP4 off) at
       VDD - V(tap_half) at ff_hot, 8 mV over the 3.3 V VGS rating at 27 C
       (SG13G2 Process Specification, Rev. 1.2, Sections 2.4 and 2.5). It
       was accepted like the inverters. During the ramp, up to 3.56 V VGS
       (ss_cold_hv) and 3.58 V VDS (ff_hot) appeared for a few us. DR10: the buffer's input-to-output drift over -40 to
       125 C is at most 5.0 uV on the extracted core. DR11: at ss_cold, 0.6 V
       range, tap_full rejects 35.5 dB at 10 kHz, short of the 40 dB that
       the plan aimed at, and the output 35.5 dB against the 30 dB row.
   * - C9
     - The buffer sources only its class-A pull-up: a 10 uA, 2 us load
       pulls VREF to -0.22 V at ss_cold. The loadstep bench run on the
       first cut's buffer (a scratch deck, not kept) read -0.455 V and a
       recovery of 6.45 us in the 0.3 V range, -0.171 V and 8.84 us in
       the 0.6 V range (ss_cold).
     - medium
     - M5's gates (pgate) are driven from stage1 through a floating
       class-AB control, as in the Monticelli output stage. M10 (PMOS) and
       M11 (NMOS) sit in parallel between pgate and stage1, and carry half
       a unit current (0.22 uA at tt), which M12 sources into pgate and M13
       takes back out of stage1. Two translinear stacks set their gates:
       M14 (one M5 unit) and M15 (four M10 units) from VDD for M10, and M19
       (one M6 unit) and M18 (four M11 units) from VSS for M11, each at one
       unit current. M5 and M6 then rest at 18 unit currents (about 8 uA
       at tt) and move together for a load step, and pgate stays tied to
       VDD through M10 and its stack at every frequency. ML, 96 mirror
       units from pbias, caps M5 at about 43 uA (tt) and holds it off
       until the core runs. More standing current was not taken, because a
       class-A M5 that sources 12 uA at ss_cold would take the supply
       current at 125 C (tt) to about 25.7 uA. The three class-AB drives
       before this one failed (failures.rst). The last of them coupled
       stage1 to pgate through a 2.05 pF capacitor, which let supply ripple
       onto M5's gate above some 35 kHz.
     - Rows ``load_recovery`` (5 us), ``load_droop`` (150 mV) and
       ``load_vref_min`` (VSS), bench ``loadstep``: 10 uA out of VREF for
       2 us, then 10 uA into it 100 us later, 20 ns edges, 10 pF. At
       ss_cold and ff_rwcs_lv in both ranges the worst figures are 3.50 us
       (ff_rwcs_lv, 0.3 V range), 80.1 mV (ff_rwcs_lv, 0.6 V range) and
       0.195 V (ff_rwcs_lv, 0.3 V range). Phase margin at least 56.3 deg
       (ff_hot at 1.7 V, 20 pF, 0.3 V range) over 2, 10 and 20 pF at
       ff_hot, ff_hot at 1.7 V and ss_cold. Supply current 14.52 uA and
       17.15 uA at 125 C (tt, 0.3 V range), 14.66 uA and 17.27 uA in the
       0.6 V range. The smallest PSRR from 10 Hz to 10 MHz is 20.6 dB at
       100 kHz (ss_cold, 0.6 V range), where the tap itself has 20.5 dB, and
       VREF has 32.5 dB at 1 MHz against 14.7 dB with the capacitor drive.
       All from ``signoff sim signoff/lepcurve.toml BENCH --corner CORNER
       --at full_range=R``, one corner at a time, on the extracted core
       with the schematic buffer.

The vref row's 40 seeds were also run once at the fifth corner, outside CI:
``signoff sim signoff/lepcurve.toml vref --corner ff_rwcs_lv --samples 40``
gave a sigma of 1.42% (0.3 V range) and 1.27% (0.6 V range) on the extracted
core with the class-A buffer, so a die there lay 1.1 sigma inside the +-10%
row. With the floating class-AB buffer the same run gives 1.48% and 1.27%,
and the nominal at 3.6 V reads -8.68%, so the margin is 0.9 sigma.

The layout itself has one planted fault, tests/faults/ptat_unit_as_m1.patch in
signoff/core.toml: one M2 unit of the common-centroid array wired as M1. LVS
catches it (M1 160 um wide in the layout against 80 um, M2 560 um against
640 um).

Review of the class-AB output stage
-----------------------------------
The first class-AB drive of M5 (C9), in which stage1 reached pgate through a
2.05 pF capacitor (CLS) and a 21 nA diode (M8, M9) tied pgate to VDD, was
reviewed on its own, by hand and with single benches and scratch decks at the
worst corners, on the extracted core with the schematic buffer. The crossings
were then run again with it, and one of them gave AB5. AB6 was found in the
start-up plot of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - AB1
     - ss_cold, 10 us ramp: the core starts at 55 to 60 us, stage1's rise
       lifts pgate 128 mV above rest through CLS, and 21 nA takes about
       100 us to pull it back. A 10 uA step at 110 us droops 106.7 mV
       (70.0 mV settled), and a 1 uA step into 20 pF at 80 us rings
       (-20.9 and +27.5 mV).
     - medium
     - The floating class-AB control of C9 replaces CLS, M8 and M9, so
       pgate has no capacitor to hold a start-up step.
     - Scratch decks at ss_cold, 0.6 V range (not kept): the step at
       110 us droops 68.7 mV, and the 1 uA step at 80 us gives -4.9 and
       +4.8 mV.
   * - AB2
     - Above gm8/(2 pi 2.9 pF), about 35 kHz, pgate followed stage1 and not
       VDD, so supply ripple reached M5's VSG. ss_cold, 0.6 V range: PSRR
       14.7 dB at 1 MHz (class A: 42.8 dB), worst 14.2 dB at 1.41 MHz.
     - medium
     - The floating control ties pgate to VDD through M10 and its stack
       at every frequency.
     - psrr bench, ss_cold: worst 20.7 dB at 100 kHz in the 0.6 V range,
       where the tap itself has 20.5 dB, and 25.2 dB at 112 kHz in the
       0.3 V range (``signoff sim signoff/lepcurve.toml psrr --corner
       ss_cold``).
   * - AB3
     - tt, 0.6 V range, supply dip from 3.3 V to 1.0 V and back with 10 us
       edges: CLS held pgate 0.73 V above VDD while VDD fell, and on the
       return M5 turned on before M6, so VREF overshot to 0.875 V (class
       A: 0.632 V) and the supply current peaked at 49.4 uA.
     - medium
     - The floating control, as for AB1.
     - Scratch deck of the dip at tt, 0.6 V range (not kept): VREF peaks
       at 0.632 V, the supply current at 15.5 uA, and pgate stays at least
       0.40 V below VDD.
   * - AB4
     - The loadstep bench took the largest rise from the sink step alone,
       so the trailing edge of the source step was never measured: +83.5 mV
       at ss_cold, 0.3 V range, where the bench printed 47.4 mV.
     - low
     - The largest rise and fall are taken over both steps.
     - tests/test_benches.py::test_loadstep_extremes_over_both_steps and
       the load_droop row.
   * - AB5
     - Crossing of fast devices, high-ohmic rhigh, -40 C and 3.6 V, 0.6 V
       range, from the 10 us ramp: the core fires its injector again and
       again (supply current between 3.3 and 30 uA, V(R1) 60 mV against
       41.8 mV at 300 us, VREF near 0.8 V), with either class-AB drive.
       The first cut's class-A buffer started there. The ptat bench reached
       that point only from an op and read -2.3%. In a scratch deck, an
       ideal copy of the tap at the buffer's input, or of pbias_c at MC's
       gate, let the core start, so the loop runs from the tap through the
       buffer and MC back into the core's pbias_c.
     - high
     - RB (about 360 kOhm) and CB (1 pF to VDD) in front of MC's gate, a
       0.45 MHz corner. Half of ML (48 units) was tried first: the core
       started but took 114 us, and the load recovery at ff_rwcs_lv grew
       to 8.85 us.
     - Row ``startup_fast_cold`` (ff_rwcs_lv moved to -40 C and 3.6 V,
       both ranges) and the crossing ff_rwcs_cold_hv in
       review/crossings.toml: 22.7 us and 21.5 us (0.3 V and 0.6 V range,
       ``signoff sim review/crossings.toml startup --corner
       ff_rwcs_cold_hv``), VREF error -8.45% and -8.24% (function).
   * - AB6
     - tt, 10 us ramp, 0.3 V range: the taps reach 0.3 V about 2 us
       before the buffer's bias, which comes from pbias_c through MC.
       Stage1 sits at 0 V, so when the bias arrives the floating pair turns
       M5 fully on (supply current 35 uA), and pgate rises again only with
       M12's one unit. VREF overshoots to 0.82 V (0.85 V in the 0.6 V
       range) and is back near 0.3 V some 2 us later. No row bounds it;
       VREF stays below VDD, and an ADC does not convert while its
       reference starts, but a bias taken from VREF would triple for up to
       3 us (VREF above 110% of its final value from 25.1 to 28.1 us at
       ss_cold_hv, 0.3 V range, in the startup runs of ``make signoff``).
     - low
     - None yet. In scratch decks at tt (0.3 V range, not kept), M12
       three times wider gave a 0.76 V peak but moved VREF to 0.253 V,
       half of ML gave 0.64 V, and an ideal short across RB 0.75 V. The
       datasheet gives the peak at every corner.
     - Stretch row ``startup_peak`` from the startup bench at every corner
       (no limit); tests/test_benches.py::test_startup_overshoot.

Review of the landed specification and of the second phase
-----------------------------------------------------------
The landed main was tried as a chip would use it, with the supply stepped
and swept in 1 us, and the second phase of the architecture (supply
transients, power-down) was reviewed as a plan before it was built. T1 to T5
come from runs on the landed main (extracted core, schematic mux and buffer).
P2 to P4 are the plan review's cases that concern this phase; P1 and P5
belong to the trim and its logic, which are not built yet. Figures in the
last column are from the whole ``signoff run signoff/lepcurve.toml`` of ``.ci/run`` in a clean clone, on
the extracted core with the schematic shifter, mux, filter and buffer, unless
the run names another command.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its figure
   * - T1
     - The supply falls from 3.6 V to 1.7 V in 1 us (10 pF, both ranges):
       the core loses its operating point, the tap falls to 20 to 50 mV and
       VREF with it. VREF is back within 1% after 38 us at tt, 7.8 us at
       ff_hot, and not within 100 us at ss_cold.
     - high
     - Two causes, found in scratch runs of a supply-swing deck on the
       schematic core (failures.rst, "Core lost on a fast supply fall").
       pbias and pcas had their capacitance mostly to VSS and lagged the
       supply, which left pcas 0.43 V too high at 1.7 V; and the start-up
       pull-up's 80 um2 of PMOS gate sat on ngate and coupled the fall into
       it (-0.18 V). pbias and pcas now have 1 pF each to VDD (Cpb, Cpc),
       and the pull-up's gates sit on a node of their own, pu_gate (Mgb, one
       PTAT unit, into the diode Mgd).
     - Bench supply_swing (3.6 V to 1.7 V at 150 us, back at 250 us, 1 us
       edges), rows ``supply_step_full`` (VREF at most 0.53% off, ff_hot, 0.3 V range),
       ``supply_step_full_recovery`` (1.38 us) and
       ``supply_step_core_current`` (tap_full never below 74.4% of its
       settled level, where the zero-current state leaves about 5%).
   * - T2
     - The supply rises from 1.7 V to 3.6 V in 1 us: the tap overshoots by
       82 to 88 mV (about 15%) in the 0.6 V range.
     - medium
     - The same lag of pbias and pcas, in the other direction, pushed the
       mirrors on; Cpb and Cpc hold their gate-source voltage through the
       edge. The filter between the mux and the buffer (T3) smooths what
       remains.
     - The rising edge of the same supply_swing rows.
   * - T3
     - A 0.3 V fall from 3.3 V in 1 us dips VREF by 22 mV at tt and 29 mV at
       ss_cold (0.6 V range), the rejection dip of 19.6 dB at 112 kHz at
       ss_cold_hv, where the tap itself rejects about 20.5 dB.
     - high
     - The kick enters through the drain junctions of the core's output
       cascodes into the 500 kOhm tap, so filtering the mirror gates made it
       worse (failures.rst, "Output-leg gates filtered to VDD"). A filter of
       our own, cells/filter.sch, sits between the mux and the buffer: RF,
       4 MOhm of rhigh, and CF, 8 pF, a corner near 5 kHz. A transmission
       gate bypasses RF from the moment the core runs until the tap has
       settled (a 13 nA copy of the CTAT unit into 1.2 pF, 40 to 110 us),
       so the start-up row keeps its 100 us. The bypass switch is 0.5u wide,
       with a dummy on vin that takes back its channel charge (at 2u it
       stepped vin by -0.98 mV as it opened, failures.rst). The buffer's
       pgate has 0.5 pF to VDD (CPG).
     - Bench supply_step, rows ``supply_step_small`` (at most 0.59%, ff_rwcs_lv, 0.3 V range) and
       ``supply_step_small_recovery`` (1.37 us); rows ``psrr_worst``
       (at least 33.6 dB, ff_rwcs_lv, 0.3 V range, at 1.1 MHz) and ``psrr_10k_own`` (at least 44.1 dB, ss_cold, 0.6 V range). The start-up row
       ``startup`` reads at most 83.8 us (ss_cold, 0.6 V range), the load rows and the phase margin
       at least 57.1 deg (ff_hot, 20 pF); load recovery 4.08 us and droop 99.9 mV (ff_rwcs_lv, 0.3 V range).
   * - AB6
     - At ss_cold, 1.7 V, the buffer's own pbias lags nbias by about 18 us,
       and in that window M5 is fully on with only ML holding it: VREF
       peaked at 0.392 V (+26%) in the 0.3 V range with the scratch hold of
       the landed review.
     - medium
     - A hold in the buffer: a ready detector (MRP, one MP unit from pbias,
       against MRN, half an MN unit from nbias) rises only when pbias is
       valid; until then and in power-down MHP and MHF hold pgate and pfloat
       at VDD, MHS ties stage1 to the mirror diode, so stage1 waits at its
       rest, and MHV pulls VREF to VSS. The release runs through a delay and
       a fifth inverter, so that MHS and MHV let go on one edge.
     - Row ``startup_peak`` (at most 10% over the final value, every corner,
       both ranges): at most 4.58% (ss_cold_hv, 0.3 V range), where the datasheet plot of the landed main showed VREF near 0.82 V at tt. Row ``modes_peak`` (at most 4.00%, ss_cold_hv, 0.6 V range).
   * - T4
     - Over 5 seeds at tt, VREF minus vin had a sigma of 2.08 mV against the
       0.5 mV written beside M2.
     - low
     - The comment was wrong. 40 seeds at tt give 1.7 mV, mostly M3 against
       M4 (1.6 mV) and M12 against M13 (about 1 mV); the pair itself gives
       0.6 mV. The comments beside M2, M3 and M12 now say so. The sizes stay:
       at 1.7 mV the buffer's share of the vref row's variance is
       about 18% of the vref row's variance in the 0.3 V range (1.7 mV of 4.0 mV) and 6% in the 0.6 V range (of 6.7 mV).
     - Row ``vref_mismatch`` (40 seeds at tt): sigma 1.35% (0.3 V range) and 1.13% (0.6 V range).
   * - T5
     - The drawn core was 366 x 164 um with about half of it empty.
     - low
     - The four pull-up devices and their power-down switch stand in a
       short second PMOS row beside the mirror row, and one procedure
       (mos_row) places all three MOS rows. The core is now 214.8 x
       165.6 um (0.036 mm2), with 68 x 78 um kept free for the trim
       switches.
     - ``signoff run signoff/core.toml``: SIGNOFF PASS, DRC clean, LVS
       match, row ``taps_27c`` -8.38% to +3.44%, the layout fault caught;
       area 35,567 um2.
   * - P2
     - 13 pF on pbias_c, to hold it through supply steps, would put a pole
       at 160 kHz inside the CTAT loop's 1 MHz crossover and leave under 15
       degrees at ff_hot.
     - high
     - pbias_c carries no added capacitor. The supply steps are held by Cpb
       and Cpc on the PTAT side (T1), by the filter (T3), and by RB and CB,
       which already filter MC's gate outside the loop (AB5).
     - Row ``ctat_loop_margin`` (bench ctat_loop, which holds the shifter
       and the filter too): at least 49.3 deg (ff_hot).
   * - P3
     - In power-down, nd floats on Cc near 0.85 V and Minv keeps about
       0.43 uA for about a second; the start-up pull-up fights the clamps.
     - high
     - pd_h pulls nd (Mpdn) and the injector's gate sg (Mpds) to VSS and
       opens Mpue at the top of the Mpu stack; pd_n pulls pbias and pbias_c
       to VDD (Mpdb, Mpdc); Mpdg turns the PTAT pair off; the buffer's PD
       pulls (MPP, MPN, MPR) remove its bias and MHV pulls VREF to VSS; Mdr
       empties the filter's delay. The power-down bench enters PD from a
       running transient.
     - Rows ``pd_current`` (PD high for 100 us, 27 C: at most 0.58 nA,
       ff_hot) (goal 1 nA) and ``pd_current_own_temp`` (PD high for 150 us
       at the corner's temperature: 10.4 nA at ff_hot, 125 C; at most
       0.10 nA at the other corners); the filter's bypass-timer node trip
       floats in power-down, and over a long power-down (seconds at -40 C)
       the VDD current at 27 C and below rises far above both.
       ``wake_up`` (at most 85.5 us, ss_cold, 0.6 V range), ``pd_off`` (at
       most 0.15 us).
   * - P4
     - (The shifter's part.) A latch shifter keeps pd_h high when VDDD falls
       after PD, so the IP would stay off with the chip's core supply gone.
     - medium
     - cells/lshift.sch is a latch with a release: when VDDD falls with PD
       high, CK couples the fall into k, MPD conducts once k is 0.6 V below
       VDD, and MPK (four times CK's current) pulls a up, so the latch
       settles with out low. MPL's leakage sets the same state at DC. With
       VDDD at 0 V from the supply ramp on, out is low. Its VDDD current is
       counted in pd_vddd_current.
     - Row ``pd_vddd_removed`` (bench modes, VDDD removed in 1 us while PD
       is high): at most 84.0 us (ss_cold, 0.6 V range). Bench lshift, the cell alone, outside CI
       (``make crossings`` runs it at the crossings): out low within
       1.46 us (``signoff sim signoff/lepcurve.toml lshift --corner tt,ss_cold,ff_hot,ss_cold_hv,ff_rwcs_lv``) of VDDD falling in 1 us. VDDD falling over 100 us and over
       2 ms, ``make review`` (bench lshift_slow, schematic shifter alone):
       out falls with VDDD at 0.09 to 0.42 V at the five corners. Row ``pd_vddd_current``
       (at most 0.0001 nA; the cell alone, bench lshift: at most 0.023 nA at ff_hot). Row ``function_without_vddd`` (-0.69%, tt, 0.6 V range).

The case of AB6 in the table above stands as it was found; the hold is its
fix.

Review of the trim plan
-----------------------
Before the trim goes into the core, its plan (the architecture's second
phase, parts "Trim" and "Control logic") was worked through with device
counts, one timed scratch run, and scratch netlists of the output leg with a
level and TC trim on the schematic core. What came out of it is staged as
cells/outleg_trim.sch (typed out by cells/outleg_trim_sch.py) inside
``core_trim`` (spice/core_trim.spice), which the IP does not use yet. The
review bench trim_codes (``make trim-review``, review/trim.toml, outside CI)
ramps the staged core once for each of 32 codes a range (code 0, both ends
and both sides of every coarse transition), with every bit driven through
1 kOhm. Its figures are from the schematic core and come from ``signoff sim
review/trim.toml trim_codes`` at the corner named; the scratch figures say
so. The trim circuits are not in the IP yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - run, and its figure
   * - TR1
     - Fine taps read out through a decoder need a switch on each of the
       256 taps of a range: a binary tree of transmission gates is 510
       gates a range (2040 MOS for both ranges), a row and column decoder
       272 switches and two 4-to-16 decoders a range. The whole circuit
       has 310 MOS today, and every whole-circuit run would carry them.
     - high
     - Steer the current instead of reading a tap. Eight equal cells of the
       output current go through a 4-bit PMOS tree into one of 16 coarse
       taps, and a ninth equal cell through a second tree into one of 16
       fine taps below them, so VREF = I R(coarse) + I/8 R(fine), read at
       the top of the range's string, where no current flows. A switch then
       sits in series with a cascoded source, so its drop never enters
       VREF. The switches of both ranges and of the TC current come to 126
       PMOS, and the staged cell to 265 MOS with its stacked cells (TR9).
     - trim_codes at tt: code 0 gives 0.29813 V and 0.59623 V, the ends
       -17.62% and +17.48%, every step 0.1372% to 0.1379%. At the five
       corners the ends lie within -17.39% to -17.73% and +17.27% to
       +17.59%, and every step within 0.1243% (ff_hot, a coarse
       transition) and 0.1387%. Not run with mismatch.
   * - TR2
     - The first scratch netlist took its fine current from devices scaled
       in width (1u and 2u against 7.56u and 16u). It came out 4.5% (tt)
       and 6.7% (ss_cold, 1.7 V) above an eighth, and the step at every
       coarse transition was -3 uV at ss_cold: the code was not monotonic.
       The ratio has a window of -0.7% to +6.7% (a transition step above 0
       and at most 0.15%).
     - high
     - Nine equal cells of PTAT and CTAT current, each with its cascode,
       so the ratio is one of matching.
     - trim_codes: the transitions lie inside the fine steps' spread at
       every corner but ff_hot, where M7, which leaks off the coarse
       current alone, brings them down to 0.1243% against fine steps near
       0.136%. Their spread under mismatch is not run.
   * - TR3
     - With their NWell at VDD, the tree switches carry body effect, and
       the tree's root sits at 1.45 V at tt, 3.3 V, and 1.12 V at ss_cold,
       1.7 V, where the cascodes leave the root about 1.4 V at most. With
       the well at the root the same nodes sat at 0.79 V and 0.88 V in a
       scratch netlist.
     - medium
     - NWell at VDD, shared with the mirror row, which keeps the layout in
       one well. trim_codes prints the root's voltage at code 0.
     - trim_codes: 0.980 V at ff_rwcs_lv (1.7 V), 1.116 V at ss_cold
       (1.7 V), 1.448 V at tt, 1.453 V at ff_hot, 1.582 V at ss_cold_hv
       (3.6 V).
   * - TR4
     - At a code change both branches of a tree node are off for most of
       an edge, because a switch turns on only once its gate is within
       about 0.1 V of VSS. The cascodes then charge the root toward VDD
       and the taps fall. A scratch staircase of codes with 50 ns and
       1 us edges on ideal sources stopped in the solver ("timestep too
       small") at the first change.
     - medium
     - Codes change only through the holding register, so every bit moves
       on one SCLK edge, and each root carries about 0.1 pF of cap_cmim.
       The trim_path row of the drawn macro is to show the recovery.
     - Not yet run with the shifters' edges.
   * - TR5
     - The scratch netlists stopped in ngspice with "timestep too small" on
       vdd in 3 of 66 ramps at tt and 43 of 66 at ss_cold, as the injector
       started the core, with every bit on an ideal source tied straight to
       the gates and no wire loads. Taking out the TC units' gate switches
       let one such ramp through, and 10 pF on VDD, trtol = 7 or a shunt
       on every node only some of them.
     - high
     - The bench drives every bit through 1 kOhm, as the project's benches
       drive RANGE and PD, and the cell carries its 5 fF wire loads. The TC
       units keep their gates on pbias and steer their current to the
       string or to VSS, so no gate line is switched.
     - trim_codes: no ramp stopped at the five corners (320 ramps).
   * - TR6
     - Twenty more lshift cells (16 MOS each) took one whole-circuit
       function run at tt from 20.3 s to 38.5 s (one ngspice thread).
     - high
     - A shifter for the static trim bits without a release of its own:
       one lshift with its input on VDDD gives a VDDD-present line in the
       VDD domain, and its low level clears every trim latch, so each bit
       needs some seven MOS. P4 then holds for every trim bit through that
       one cell.
     - Scratch copy of the function deck at tt with twenty lshift
       instances added. Not built.
   * - TR7
     - The TC trim adds a PTAT share to the output current. Added to the
       coarse cells it would move the coarse to fine ratio by up to 5%,
       most of TR2's window. Sized from the plan's PTAT share of 0.25 V, a
       unit of 0.68% of Iptat gives only 4.4 ppm/C a code, because the
       model's fit puts that share at 0.116 V of the 0.6 V tap at 300 K
       (3.88e-4 V/K).
     - medium
     - Units of about 1.4% of Iptat a code (0.3u/21u PMOS, binary
       weighted, offset binary with bit 3 inverted, so eight units are on
       at code 0 and the PTAT cells are smaller by their share). They feed
       the top of the active range's string through the RANGE switches,
       where their weight does not depend on the level code. At 0.3u/20u a
       code came to 10.05 and 10.13 ppm/C at ff_hot and ff_rwcs_lv.
     - trim_tc (each TC code -8, 0 and 7 at -40, 27 and 125 C): 8.52 to
       9.67 ppm/C a code over the five corners, 8.99 ppm/C at tt in the
       0.6 V range. The model's TC_STEP (9.5 ppm/C) stays a design value.
   * - TR8
     - The trim string's units make 37% of the half tap's resistance at
       code 0. At 0.5 um width and 0.9 um length, rhigh's head is 10% of a
       unit, so the unit ratio moves by -1.7% and +2.8% over rhigh's
       corners and the untrimmed VREF by -0.6% and +1.0%.
     - medium
     - Trim units 2 um wide (4.6 um long, 3.23 kOhm), whose head is 1.2%
       of a unit.
     - Unit values from a scratch op of single resistors at tt.
   * - TR9
     - With narrow cells (PTAT 0.882u/8u, CTAT 2u/8u) the taps at code 0 do
       not sit where today's core puts them: +0.4% at tt, +2.4% at ss_cold
       and ss_cold_hv (-40 C) and -1.2% at ff_hot (125 C), and the box
       slope at tt is -244 ppm/C. Wide cells of the same W/L (4u/36.3u and
       8u/32u) turned the shift over, -0.8% at ss_cold and +1.4% at ff_hot
       against tt. The mirrors' references are 8u/8u, and in weak inversion
       a threshold that differs with the geometry moves the ratio with the
       corner and the temperature.
     - high
     - Each cell is a series stack of the references' own geometry: eight
       7.06u/8u devices for the PTAT share and four 8u/8u for the CTAT
       share. The base and middle of the string were then set again for
       the untrimmed taps.
     - trim_codes against ``signoff sim signoff/core.toml core_taps
       --schematic`` at the same corner, temperature and supply: -0.2% at
       tt, -0.3% at ss_cold and ss_cold_hv, +0.35% at ff_hot, -0.2% at
       ff_rwcs_lv. The stacks make 108 mirror devices, some 6300 um2 of gate.
   * - TR10
     - The untrimmed slope (code 0, from -40 to 125 C) of the staged core
       runs from -62 ppm/C (ff_rwcs_lv) to +144 ppm/C (ff_hot), where the
       architecture planned about +-70 ppm/C. Four bits with steps of at
       most 10 ppm/C span about 150 ppm/C, so the TC code reaches -7 ppm/C
       at best at ff_rwcs_lv and +49 ppm/C at ff_hot, 0.8% over the range
       against the trimmed_temperature budget of 0.75%.
     - high
     - Open: a fifth TC bit (a 21-bit word), or a smaller slope at ff_hot
       in the core itself (today's tc_corners row reads 109 ppm/C there).
       Either changes the architecture and needs its review.
     - trim_tc at the five corners: code 0 at +26.6 (tt), -49.6 (ss_cold),
       +134.5 (ff_hot), -41.1 (ss_cold_hv) and -62.4 ppm/C (ff_rwcs_lv),
       0.6 V range.
   * - TR11
     - Under mismatch the coarse to fine ratio spreads by about 1.3% sigma
       (one stacked cell against the other eight), and a coarse transition
       moves by 16 fine steps times that. Over 40 seeds at tt the transition
       below code 0 ran from 0.085% to 0.207% of the level (sigma 0.029%) in
       the 0.3 V range and from 0.096% to 0.181% in the 0.6 V range, while
       the fine steps stayed within 0.1352% to 0.1396%. Every seed stayed
       monotonic, but the steps above 0.15% miss the architecture's step.
     - high
     - Open. The ratio's window is -0.6% to +6.7% at this fine step, so the
       cells would need some ten times the area for 3 sigma. Redundant
       coarse steps with a digital map in lepcurve_ctrl, or a fine string
       that spans the coarse step by construction, are the other ways out.
     - ``signoff sim review/trim.toml trim_transition --corner tt --samples
       40`` (codes -16, -1 and 0 of both ranges from their own ramps).

P1 (one level code a range) and P5 (the logic's leakage) are built in
lepcurve_ctrl: its 20-bit word carries TRIM_HALF and TRIM_FULL, and the row
``ctrl_leakage`` reads 27.6 nA at the typical view against the 30 nA budget
(``signoff sim signoff/lepcurve.toml ctrl_flow``).

One more case came up on the way, outside the trim. The core alone, in the
core_taps bench on the schematic, does not settle at ff_rwcs_lv at -40 C and
3.6 V: its taps sit at 1.56 V and 3.09 V with 18 uA (``signoff sim
signoff/core.toml core_taps --corner ff_rwcs_lv --schematic --at temp=-40``).
The whole circuit starts at that crossing (row ``startup_fast_cold``), and
the core_taps row is taken at 27 C only, so no row sees it.

Changes after the review
------------------------
Three changes to the architecture were made while the cells were built. They
have not had a review of their own.

- The start-up cell also has the pcas port, for its second injector.
- The buffer has a separate feedback input (vfb), tied to VREF in
  ``lepcurve``, so that the stability bench can open the loop, and a 1 pF
  capacitor on vin.
- The core currents are lower than planned: Iptat 0.21 uA and Ictat
  0.87 uA at tt, for 13.6 uA in total with the buffer.
- After the review of the first cut, the buffer's output stage became class
  AB (C9). Its first drive, stage1 to M5 through a capacitor, was
  reviewed (AB1 to AB5 above) and replaced by a floating class-AB control
  between M5's gate and stage1, and MC's gate now sits behind RB and CB.
  The floating control itself has had the worst-corner benches and the
  crossings run on it, but no review of its own. AB6 was found on it in
  the start-up plot of the datasheet.
- After the review of the first cut: the start-up pull-up is a stack of four
  long devices and the injectors are 0.5u/20u (C1, C4), every PMOS unit of
  the core's two mirrors is 8u/8u (C2), the mux's MN2 is 0.6 um long (C8),
  and the core is drawn and simulated on its extraction. The op benches start
  from a ramped transient and the line and tc sweeps from 3.6 V, because a
  plain op on the extracted core fails at 1.7 V (failures.rst).
- In the second phase: the pins VDDD and PD, with a level shifter of our own
  (lshift); power-down switches in every core cell, the filter and the
  buffer; the filter between the mux and the buffer; the buffer's start-up
  hold; Cpb, Cpc and the pull-up's own gate node in the core. The level
  shifter is a latch with a release, where the plan's review asked for no
  latch shifter: a cross-coupled shifter is a latch by nature, and one
  without positive feedback draws a standing current from 1.08 V while its
  input is high. The release is what P4 asks of the cell. These changes have had the review above and the crossings of the
  supply-step, supply-swing and power-down benches (doc/crossings.rst), but
  no review by a second reader, and the other benches have not been run at
  the crossings on them.
- In the trim's first part: lepcurve_ctrl and its flow, and the model's
  VDDD, PD and trim inputs. The staged trim departs from the architecture
  twice: the level code steers the output current instead of reading a tap
  through a decoder (TR1), and the TC units steer their current instead of
  having their gates switched (TR5). Both are in the review of the trim plan
  above, which had no second reader, and the staged cell is not in the IP.
