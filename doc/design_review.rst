Design review
=============

The plan was reviewed before any design work, and its faults were fixed in
the architecture before the cells were drawn. The table keeps each case with
the run that now covers it. A second review of the plan added two cases
(R1 and R2). Figures are from the schematic (no part is drawn yet), from
``signoff run signoff/lepcurve.toml`` unless the run names another command.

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
       failures.rst.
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
     - Bench ``stress``, no row yet (``make review``, ff_hot). Over a 10 us
       ramp to 3.6 V and at the settled end, the RANGE inverters reach
       3.60 V. Of the other devices, the tap_half switch reaches 3.308 V
       |VGS| (MP4 at 0.6 V, MN4 at 0.3 V), 8 mV over the 3.3 V VGS rating
       at 27 C (SG13G2 Process Specification, Rev. 1.2, Sections 2.4 and
       2.5), and the start-up pull-up MPu reaches 3.59 V |VDS|, over the
       3.3 V drain-source maximum in the header of the kit's hv MOS model
       library. The VGS rating holds for L of at least 0.6 um (NMOS) and
       0.5 um (PMOS), and the inverter device MN2 has L = 0.5 um. At ss,
       -40 C and 3.6 V (a scratch corner) the core does not settle: VREF
       moves by 0.21 V over the last 50 us and the bench fails.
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
     - signoff/core.toml of kind analog, with the vref, tc and mismatch
       benches on its fresh extraction.
     - Not built: the core is not drawn yet, and the case stands on the
       pending list.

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
