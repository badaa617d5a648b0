Design failures
===============

Each entry is a failure met while building the circuit or its benches, with
its cause and the fix that went in. Figures are from the schematic.

PTAT pair in moderate inversion
-------------------------------
With M1 at W/L = 10 (20u/2u) and Iptat near 0.5 uA, V(R1) came out 8% above
vT ln 8 at -40, 27 and 125 C (scratch op runs, tt). M1 carries eight times the
current density of each M2 unit, and at that density it has left weak
inversion, so the exponential law behind vT ln 8 no longer holds.
We widened the unit to W/L = 40 (80u/2u, four fingers) and lengthened R1 to 14
unit segments, which drops Iptat to 0.21 uA. The ptat bench now reads 0.86% at
27 C and at most 1.02% at 125 C (tt).

CTAT copy loop oscillating
--------------------------
The first ctat cell loaded the inverting stage with a PMOS current source and
compensated it with a 0.6 pF Miller capacitor from nd to pbias_c. From a supply
ramp, V(R2) swung rail to rail at about 90 kHz. Its loop gain was 114 dB with a
unity-gain frequency near 10 MHz, far beyond the pole on vr2 (R2 with the
replica's gate, about 3 MHz). The pass device alone adds VG/(n vT), about 18,
to every stage ahead of it, so a Miller capacitor of tens of pF would have been
needed.
We made pbias_c a PMOS diode (Mld), so the only slow node left is nd, fed the
replica from a half unit (alpha_m = 1/2, which halves its gm), gave the
inverter L = 8 um for a low gm/I, and put a 40 um x 40 um cap_cmim from nd to
VSS. The loop now crosses unity near 1 MHz with 51 to 58 degrees of margin at
tt, ss_cold and ff_hot (scratch loop-gain run).

Loop probe at a high-impedance node
-----------------------------------
The first loop-gain deck for the ctat loop put a series voltage source between
vr2 and the replica's gate. vr2 is driven by a current source into R2, so its
impedance is not small against the gate's capacitance above 100 kHz. The ratio
read a flat 5 dB out to 10 MHz, a capacitive divider and not loop gain.
We replaced it with Middlebrook's two injections (voltage, then current, at the
same point), which gave the margins quoted above.

Uncompensated curve with the wrong bow
--------------------------------------
With M0 at W/L = 1, the best linear weighting left VREF as a dome (2.6 mV high
in the middle, tt). The design review's case DR2 then holds: M7 subtracts a
current that grows at the hot end and deepens the dome, and every M7 we tried
made the box worse (up to 450 ppm/C). Feeding M0 from Iptat alone does not make
VG bow upward in this kit at low inversion.
We raised M0's inversion level (W/L = 1/4 at half of Iptat). The linear box is
then 14 ppm/C at tt with the curve still rising at 125 C, and a narrow M7
(0.5u/2u on 0.55 VG) trims it to 12.9 ppm/C. The gain from M7 is small at this
sizing.

Start-up stuck at ss, -40 C, 1.7 V
----------------------------------
From the 10 us ramp at ss_cold, VREF stayed near 0 V. The PMOS gate lines were
held low by their capacitance during the ramp, so the start-up sense device
(then a plain PMOS copy on pbias) conducted and released the injector. But
ngate had not risen, so the pcas bias (a copy of M1) was off, pcas sat one
threshold below VDD, and the cascodes kept the PTAT loop shut.
The sense is now a CTAT unit cascoded from pcas, like the output leg, so it
only conducts once the cascodes are biased and the CTAT loop runs. A second
injector pulls pcas down with pbias. The core now starts at every corner, with
VREF settled 18 us after the ramp at ss_cold.

A wrong operating point from a guessed nodeset
----------------------------------------------
The first benches started their op runs from a .nodeset of the tt solution
(pbias and pbias_c 0.8 V below VDD). At ff_hot and 1.7 V that guess pushed
ngspice into its transient fallback, and the first point of the temperature
sweep landed on an unconverged state 4.4 mV below the true one, which read as
200 ppm/C in the 0.3 V range. Without the nodeset the same op converges
directly and the box is 107 ppm/C, so the nodesets were removed (the start-up
circuit leaves no zero-current solution to avoid).
One mismatch sample of the vref bench (sample 18, tt, 0.3 V range) then failed
its op run with "timestep too small" in the transient fallback. The vref bench
now takes VREF at the end of a 150 us ramp transient, like the function bench.

Bench faults
------------
- ngspice's .control section cannot read .param values, so the nominal VREF is
  carried by a voltage source (node nominal_level).
- A vector named like a node (nominal) was shadowed by the node's vector in
  the DC plot and turned the line figure into a vector. The node was renamed.
- The idd bench first took the 125 C current from an op run, which evaluates
  the ramp source at t = 0 (0 V) and found the zero state. It now runs a second
  ramp transient at 125 C.
- ptat.sp and headroom.sp used {full_range}, which is only defined where a row
  sets it. Those benches tie RANGE high.
- In an ngspice control section, ``<`` and ``>`` inside a ``let`` are taken as
  redirections, and the loadstep bench's first masks came out empty. Its
  comparisons use ``lt``, ``gt`` and ``ge``.

Start-up relaxation at ss, -40 C, 3.6 V
---------------------------------------
From the 10 us ramp at ss, -40 C and 3.6 V the core never settled. The
injector's gate sg swung between 3.5 mV and 2.76 V at about 1 MHz, the supply
current between 4.4 and 152 uA, and VREF sat near 2.3 V (``signoff sim``
function on the schematic with the corner added to a scratch configuration).
The injectors (then 0.5u/4u) pulled pbias down to 1.4 V and pcas to 0.03 V at
this supply, which drove the CTAT loop far past its point (vr2 at 1.86 V). On
release, M0r pulled nd to ground, and nd only recovers through Mf1 at half of
Iptat into the 2.4 pF of Cc, about 20 us. The sense copy of the CTAT unit saw no
current for that time, and the pull-up fired the injector again within 0.1 us.

We first added a PTAT unit to the sense, so that a CTAT dip could not re-fire
the injector, together with a weaker pull-up. That started at 3.6 V, but at ss,
-40 C, 1.7 V the injector was then released by a few nA of PTAT current, and
the core crept up for 281 us before it settled. That sense was dropped.

The fix bounds the kick instead. Minj and Minjc are 0.5u/20u, and the pull-up
is four 0.5u/40u devices in series. The core now settles within 13.7 us at every
corner and crossing, and the standing pull-up current at tt fell from 0.65 uA
to 0.21 uA.

A false operating point in the tc sweep
---------------------------------------
At ss, rhigh bcs, 1.7 V, 0.3 V range, the tc bench read 1896 ppm/C on the first
cut and 135 ppm/C after the start-up fix, with VREF 1.5 mV low at -40 C. A DC
sweep down from 27 C gave 0.32142 V at -40 C, while an op solved from nothing
at -40 C gave 0.31995 V. A 2 ms transient started from that op drifted back to
0.32142 V within 500 us, so the second point is not a state that the circuit
holds. The tc bench took its -40 C point from such an op.
The bench now checks its sweep against a settled supply ramp at the run's
temperature, and every temperature step starts from the one before, away from
27 C in both directions. The same crossing now reads 107.8 ppm/C.

Operating points on the extracted core
--------------------------------------
With the extracted core in place, a plain op at 1.7 V failed every ngspice
method (gmin and source stepping) and ended in the transient fallback, which at
tt found VREF at 0.389 V in the 0.6 V range. At 3.3 and 3.6 V the op still
converged. The extraction leaves the body of each rhigh segment as a node of its
own, joined only by capacitors and signoff's 1e15 ohm resistor to ground, which
the DC matrix hardly sees. ``.option rshunt=1e12`` let the op converge, but
source stepping then found a start-up state with 0.18 uA in the core.
The op benches (ptat, headroom, psrr, stability) now take the op from a 100 us
transient with the supplies ramped over 10 us (ngspice's ``optran``). That
command zeroes every later DC sweep in the same run, so the line and tc benches
do not use it. Their sweeps start at 3.6 V, where the op converges, and walk the
supply down point by point.

Probes of inner nets after extraction
-------------------------------------
After the core became one extracted cell, the line, ptat and headroom benches
stopped with "RHS invalid". signoff does not rename probes, and the extracted
netlist is flat with names such as xptat_s2. The benches now probe those names
(``v(xdut.xcore.xptat_s2)``), and the layout labels each probed net in the
top cell.

Time step too small in the ramp benches
---------------------------------------
Two mismatch samples of the vref bench (tt, 0.3 V range) stopped with "Timestep
too small" on node vdd about 5 us into the supply ramp. A 0.1 us bound on the
time step lets them through at twice the run time. The ramp benches (function,
vref, idd, startup, tc, core_taps) all carry it.

A stale core schematic
----------------------
`make netlists` rebuilds the leaf netlists but not build/core/core.spice, the
joined schematic of the core. A `signoff sim ... --schematic` after a size change
then ran the old core and showed no change at all. `make netlists` now
rebuilds the core's schematic too.

Longer M0 and M0r for matching
------------------------------
M0 and M0r (1u/4u) are among the largest mismatch sources. At 2u/8u, the same
W/L, VG fell by about 4.6 mV and VREF by 1.37% at tt, with the box unchanged
(12.98 ppm/C). Narrowing them to 1.7u/8u restored the level but tilted the
curve to 50.9 ppm/C, because VG's slope follows M0's inversion level closely.
Both were undone. Re-centring would need new R1 and R2 unit counts and a new
layout, and waits for the trim.

A lower cascode bias for Mc1
----------------------------
Mc1 enters triode at ff, 125 C (VDS 33 mV). With Mb4 at 2u/8u instead of 1u/8u,
d1 fell to 0.10 to 0.20 V and Mc1 stayed saturated, but V(R1) then moved 0.79%
(tt) and 1.2% (ss_cold) from 1.7 to 3.6 V, over the 0.5% of the line_vr1 row.
At 1.5u/8u it still moved 0.59% at ss_cold. Mb4 stays at 1u/8u, and Mc1's triode
at the hot end is harmless because its drain is ngate, which VDD does not move.

Measures on the noise plot
--------------------------
We first meant to read the noise figures with `meas` on the noise1 plot
(spot density with find ... at=1k, band power with integ). In ngspice-45, on a
scratch deck of one resistor and a capacitor, every such measure failed, as
`meas noise`, `meas ac` and `meas sp` alike, and left its old value. The deck now only writes the spectra (noise_spectra.raw), and
benches/noise.py interpolates and integrates them on straight log-log segments,
the rule that ngspice uses for its own totals. It agrees with ngspice's
onoise_total over 10 Hz to 100 kHz to 0.01% (166.79 uV at tt, 0.6 V range,
extracted core with schematic mux and buffer).

Per-device totals that do not add up
------------------------------------
The noise2 plot of a noise run from 10 Hz to 100 kHz (tt, 0.6 V range) holds
an integrated total for every device
(onoise_total_n.xdut.xcore.x75.nsg13_hv_pmos and so on). For the kit's devices
these did not add up: their root sum of squares was 16 mV against an
onoise_total of 0.167 mV. The per-device spectra of the noise1 plot add up to
onoise_spectrum exactly at every frequency, so benches/noise.py integrates
those over the band instead, and stops if they ever fail to add up.

A start-up wait that never ended
--------------------------------
The first model bench at tt hung in vvp for ten minutes. The model's start-up
timer waits again while the rise time plus the fitted delay lies ahead, and the
fitted delay (some 20 us with nine decimals) left a remainder below the 1 ps
time precision, which rounds to a zero delay, so the loop never advanced. The
timer now stops waiting when less than 1 ps remains.

Delayed nonblocking assignments in Verilator
--------------------------------------------
The first start-up timer scheduled a token with `token <= #(delay) rises + 1`
at every supply rise and took the model as started when the last token
arrived. Icarus ran it as the standard says, but Verilator 5.046 gave the wrong
token after a supply dip, so VREF came up one delay early. The timer is now one
process that waits on the supply's rising edge and then waits out the latest
rise time, and both simulators agree on the dip cases of the testbench.

Unknown RANGE in Verilator
--------------------------
Verilator is two-state. After the testbench drove RANGE to x at power-up,
later writes of 0 from a task never reached the model in Verilator 5.046, so
the half-range checks read the full range. The power-up with RANGE unknown and
the floating RANGE cases now run in Icarus only, and the testbench prints that
they are left out of the Verilator run.

Class-AB drive of M5 through a resistor
---------------------------------------
The first class-AB output stage coupled stage1 to M5's gates (pgate) through
CLS and held pgate's DC at pbias through a 5.4 MOhm rhigh (18 bends of 100 um).
The load steps passed, but the start-up did not. CLS starts uncharged and the
resistor charges it with about 14 us (tt) to 20 us (ss, -40 C), so pgate lags
pbias by the whole supply in the ramp. At ss_cold_hv in the 0.3 V range pgate
was still 0.6 V below pbias at 30 us, the supply current was 258 uA at 30 us
and 18 uA at 100 us, and VREF still moved by 100 uV between 150 and 200 us, so
the loadstep bench gave no figure. These figures, and those of the next two
entries, are from ``signoff sim`` on the extracted core with the schematic
buffer, here with a scratch copy of the bench that also saved the buffer's
inner nodes (not kept).
We replaced the resistor with M8, a long PMOS diode at about 21 nA. It pulls
pgate up with the supply and is still a high resistance (about 1.6 MOhm) for a
step on pgate.

M5 mirrored the ramp current
----------------------------
With M8 in place, the supply current still peaked at 348 uA at the end of the
ramp at ss_cold_hv (0.3 V range) and at 290 uA at tt. In the ramp, CLS's
charging current (about 0.9 uA at 3.6 V over 10 us) flows through M8, and M5
mirrors M8 430 to 1.
ML, a current limit from pbias, now sits between VDD and M5. It carries no
current until the core runs, and the peak fell to 42.9 uA at ss_cold_hv and
33.9 uA at tt, against 46.5 uA and 39.3 uA on the first cut's buffer (scratch
runs of the same ramp). ML also degenerates M5. With 48 mirror units it took
the droop at ss_cold in the 0.6 V range to 91 mV, so it now has 96 units and
the droop is 69.4 mV.

Load steps on a creeping VREF
-----------------------------
The loadstep bench first stepped the load at 200 and 300 us. At ss_cold in the
0.3 V range VREF still moved by 90 uV between 150 and 200 us, more than a
quarter of the 0.1% band, because pgate settles slowly through M9 after the
core starts. The bench refuses to measure on a VREF that moves, so it gave no
figure. The steps are now at 300 and 400 us.

Supply ripple through the level-shift capacitor
-----------------------------------------------
The class-AB stage of the entries above drove pgate from stage1 through CLS
(2.05 pF), with M8 (a 4u/50u PMOS diode at 21 nA) setting M5's rest current
and M9 (1u/40u on nbias) as its sink. M8 ties pgate to VDD only below about 35
kHz. Above that, CLS ties pgate to stage1, which is referenced to VSS, so
supply ripple lands on M5's VSG. The smallest PSRR from 10 Hz to 10 MHz fell
to 14.2 dB at 1.4 MHz (ss_cold, 0.6 V range, in a whole run of signoff/lepcurve.toml
on that buffer), and VREF rejected only 14.7 dB at 1 MHz. The same high-impedance
node caused two more faults. At ss_cold the core starts some 55 us after the
ramp, stage1's rise pushes pgate above its rest level through CLS, and only
M9's 21 nA pulls it back, so a 10 uA step at 110 us drooped 106.5 mV and rose
123.9 mV on its trailing edge, and a 1 uA step into 20 pF at 80 us rang by
-20.7 and +28.7 mV. In a supply dip (3.3 V to 1.0 V and back at tt, the
waveform of benches/dip.sp) CLS held pgate above VDD while VDD fell, and on
the return M5 turned on before M6, so VREF overshot to 0.876 V in the 0.6 V
range and the supply current peaked at 49.4 uA. CLS held pgate up to 0.73 V
above VDD on the way down.

We replaced CLS, M8 and M9 with a floating class-AB control (M10 to M19, see
C9 in design_review.rst). pgate is then set by currents, and M10's gate stack
ties it to VDD at every frequency. The same runs now give 68.7 mV of droop and
54.2 mV of rise at 110 us, -4.9 and +4.8 mV for the small step, and 0.632 V
and 15.5 uA in the dip, with pgate never above VDD. VREF rejects 32.5 dB at 1
MHz, and the smallest rejection over the sweep is 20.6 dB at 100 kHz, which is
the tap's own (20.5 dB). The psrr figures are from ``signoff sim`` at ss_cold
in the 0.6 V range, the others from scratch decks run the same way at ss_cold
(steps) and tt (dip) in the 0.6 V range, on the extracted core with the
schematic buffer (decks not kept).

Offset from the floating pair's current
---------------------------------------
The floating pair first ran at one unit current, sourced into pgate by an MP
copy and taken back out of stage1 by an MN copy. The two copies differ,
because MN, which sets the MP copies, sits at VDS = VDD - VSG(MP) (about 2.5 V
at 3.3 V) while the sink sits at stage1 (about 0.63 V). The difference flows
into stage1 and reads as a buffer offset. VREF fell by 2.2 mV at tt in both
ranges, the offset moved by 0.95 mV over temperature against 0.02 to 0.04 mV
before, and function at ff_rwcs_lv read -8.71% in the 0.3 V range (bench
function and tc, ``signoff sim`` at tt and ff_rwcs_lv). The pair's source and
sink are now two units in series each, at half a unit current, and the offset
at tt is half as large (VREF -1.2 mV against the capacitor-driven stage) and
moves by 0.40 mV over temperature (0.45 mV at 3.6 V). This costs some margin,
56.3 deg against 59.9 deg at ff_hot, 1.7 V, 20 pF in the 0.3 V range, because
the floating pair's gm sets the pole on pgate.

A core that kept firing its injector behind the class-AB buffer
---------------------------------------------------------------
The crossings, run again with the class-AB buffer, gave a V(R1) error of
-2.3% at ff_rwcs_hv at -40 C, the one point of the ptat bench that reaches
fast devices, high-ohmic rhigh, cold and 3.6 V together. That bench solves
an op. A 10 us ramp at the same point (scratch deck from the bench's run
folder) never settled: the start-up injector fired every few us, the supply
current swung between 3.3 and 30 uA, and VREF sat near 0.8 V in the 0.6 V
range. The first cut's class-A buffer started there, and so did the class-AB
buffer with CLS removed or with ML halved. Ideal copies of the tap at the
buffer's input, or of pbias_c at MC's gate, also let the core start, so the
tap, the buffer and MC closed a loop back into the core's pbias_c while the
core was still settling from its kick. Halving ML started the core but took
114 us to settle and stretched the load recovery at ff_rwcs_lv to 8.85 us.
The floating class-AB control alone did not mend it (startup 390 us at the
crossing in the 0.6 V range). MC's gate now sits behind RB (about 360 kOhm)
and CB (1 pF to VDD), and the crossing starts in 22.7 us and 21.5 us
(``signoff sim review/crossings.toml startup --corner ff_rwcs_cold_hv``).
The crossing stays in review/crossings.toml, and the row startup_fast_cold
runs the same point in CI from the ff_rwcs_lv corner.

Start-up overshoot of the class-AB buffer
-----------------------------------------
The datasheet's start-up plot at tt showed VREF rising to 0.82 V in the 0.3 V
range (0.85 V in the 0.6 V range) before it settled, where the
capacitor-driven stage had peaked near its final value. The taps reach their
value about 2 us before the buffer's bias, which comes from pbias_c through
MC. Stage1 waits at 0 V, so when the bias arrives the floating pair turns M5
fully on, and only M12's one unit pulls pgate back up. No row bounds the peak.
Three changes tried in scratch decks at tt (0.3 V range, not kept) did not
remove it: M12 three times wider (0.76 V, and VREF moved to 0.253 V), half of
ML (0.64 V), and an ideal short across RB (0.75 V). It stays open as AB6 in
design_review.rst, and the stretch row startup_peak records the peak at every
corner (0.95 V at ss_cold in the 0.6 V range, ``make signoff``).

Transient op at the cold fast crossing
--------------------------------------
At ff_rwcs_cold_hv the stability bench's transient op (``optran`` with 100 ns
steps) stopped at one of its six points with "timestep too small" and nan on
VDD. With 50 ns steps that point converged and another failed, so the
failure moves with the step. A 150 us transient of the same deck with the
supply ramped over 10 us by a PWL source, in a scratch copy, started the core (VREF 0.275 V, 10.4 uA),
so the circuit starts there and the failure is the solver's. The bench keeps
100 ns, with which every corner of signoff/lepcurve.toml converges, and the
point stays unmeasured in ``make crossings`` (doc/crossings.rst).

Datasheet plot with two runs of one range
-----------------------------------------
Once the row startup_fast_cold took the startup bench to -40 C and 3.6 V,
``signoff sim`` ran those points at tt as well, and the start-up plot script
found two runs of each range and stopped. The plot scripts now leave out runs
whose folder names a temperature of their own, and
tests/test_datasheet.py::test_runs_at_a_temperature_of_their_own_left_out
holds them to it.

Core lost on a fast supply fall
-------------------------------
With the supply falling from 3.6 V to 1.7 V in 1 us, the core fell to its
zero-current state and the tap sat at 20 to 50 mV for tens of microseconds
(T1 in design_review.rst). Two things let go at once. The gate lines pbias
and pcas had their capacitance mostly to VSS, so they lagged the supply, and
at 1.7 V pcas was left 0.43 V too high, which shut every cascode. The start-up
pull-up (four 0.5u/40u PMOS, 80 um2 of gate) sat on ngate, and its gate
capacitance to the channel coupled the fall into ngate, which dropped by
0.18 V and took the PTAT current down by two decades. Scratch runs of a
supply-swing deck on the schematic core (tt and ss_cold, not kept) showed
each step. Caps of 1 pF and 3 pF from pbias and pcas to VDD alone left the
tap sagging to 0.29 V at ss_cold for 40 us, a longer Mb2 (0.5u/10u) did not
help, and moving the pull-up's gates to ncas coupled the fall into the NMOS
cascodes instead, so pcas ran away to 0 V. The pull-up now has its gate on a
node of its own (pu_gate, a diode fed by one PTAT unit), and pbias and pcas
each have 1 pF to VDD. In the same scratch runs VREF stayed within 6.3% of
its level from the edge on and was back within 1% after 4 us.

Output-leg gates filtered to VDD
--------------------------------
A 0.3 V supply step in 1 us moved VREF by 0.91% at tt (schematic, 0.6 V
range), and the tap moved as much as VREF. Filtering the gates of Map and
Mac to VDD (120 um of rhigh and 1 pF each, as RB and CB do for the buffer's
MC) made it worse, 1.10% at tt and 1.23% at ss_cold, because the kick does not
come through the mirror gates. It is the drain junctions of the output
cascodes to their NWell, which couple VDD straight into the 500 kOhm tap. A
capacitor of 3 pF on each tap halved it (0.42%), and so did 4 pF at the
buffer's input behind the mux's switch. The filter between the mux and the
buffer took its place (0.24% at tt, 0.28% at ss_cold, scratch runs of
benches/supply_step.sp on the schematic).

Filter bypass released before the tap settled
---------------------------------------------
The first filter had 2 MOhm and 16 pF, and its bypass opened 15 to 30 us
after the CTAT current appeared. At ss_cold the bypass opened while the
buffer's input was still 0.13 V below the tap, and VREF then crept up for
more than 200 us, because the filter's charge current through RF pulled the
500 kOhm tap down by 17 mV. The filter now has 4 MOhm and 8 pF, which halves
the load on the tap while the bypass charges CF, and the delay's first stage
is current-starved, so it trips near an NMOS threshold at any supply. The
bypass opens 40 to 110 us after the core starts, and the start-up settles
within 1% in 66 us at ss_cold (scratch runs of benches/startup.sp on the
schematic).

TC sweep at VDDD of 0 V
-----------------------
With the level shifter in the circuit, one tc run at tt took more than 17
minutes where it had taken under two. Its DC sweeps read VDDD from a pwl
source, whose DC value is 0 V, and with VDDD at 0 V the shifter's latch is
held by leakage alone. Every point of the sweep then failed Newton from the
point before, gmin stepping and source stepping, and ngspice fell back to its
transient op: a scratch copy of the deck with two temperatures and three
supplies took 14 min 52 s. With VDDD held at its level the same copy took
1 min 6 s, most of it the ramp. The tc decks now keep VDDD at its level from
the start. The transient benches still ramp VDDD with VDD, and the function
bench's run at VDDD of 0 V shows that the circuit runs without it.

Charge of the filter's bypass switch
------------------------------------
The first whole run with the filter failed the tc bench's own check at
ss_cold: the sweep's VREF at -40 C lay 0.15% above the VREF that the 150 us
ramp reached. In a scratch copy of the deck (ss, -40 C, 3.6 V, 0.3 V range)
vin stepped by -0.98 mV as the bypass opened, and came back through RF and
CF with a time constant near 80 us, for rhigh at wcs and -40 C. The bypass's
PMOS turns off first on the slow edge of byp_n while the NMOS still holds vin,
so the NMOS's channel charge, 2u wide, went into CF alone. At 0.5u the step
was -0.20 mV, and with a dummy NMOS of 0.3u on vin, turned on one gate delay
after the switch turns off, -0.04 mV. The settling after the 10 us ramp did
not change (83.4 and 84.0 us at ss_cold, 0.6 V range, scratch runs of the
startup deck). In the 0.6 V range at ss_cold and 1.7 V the tap itself still
moves by 0.5% from 100 to 150 us, and the filter follows it, so the tc and
model benches now take the settled VREF after a 300 us ramp.

Whole run past an hour
----------------------
With the shifter, the filter, the buffer's hold and the new transient benches,
the first whole run of signoff/lepcurve.toml took 62 minutes on 8 cores, and
four runs stopped in the solver: one vref seed and one power-down run with
"timestep too small" on vdd, one stability run whose transient op failed, and
the model bench's ramp. Of each ngspice run's time, half was the sparse
matrix's factorisation (a scratch copy of one vref seed: 24.5 of 53.3 s).
With ngspice's KLU solver (``klu`` in the options of signoff/lepcurve.toml
and signoff/core.toml) the same copy took 29 s and gave the same VREF to six
digits. The vref seed that had failed ran through in a scratch copy with
KLU, and so did the power-down and stability runs (``signoff sim`` of each
bench at its corner). A wider bound on
the time step (0.25 and 0.5 us against 0.1 us) saved little beside it.

The next whole run with KLU stopped in three other runs (a tc run at
ff_rwcs_lv, the model bench's ramp at tt, and the ctat_loop bench's plain op
at ss_cold_hv), each as the buffer's ready line crossed its inverter's
threshold some 25 us after the ramp. The ctat_loop bench now takes its op
from a transient, as the stability bench does. A tighter abstol (1e-13) made
it worse: eight runs stopped. Scratch copies of six runs that had stopped
under one setting or another were run with four settings: KLU alone stopped
in three, the sparse solver in two, and KLU with trtol = 3 or with
chgtol = 1e-16 in none. trtol = 3 (ngspice's default is 7) bounds the local
truncation error more tightly and cost 10 to 120% more time in those runs;
it is in the options of both configurations. Raising the iteration limit of
a time point (itl4 = 50 and 100) did not help. The run in a clean clone with these options
then stopped once more, in the noise bench's transient op at tt in the
0.6 V range with 100 ns steps. Scratch copies with 50 and 200 ns steps ran
through, and the noise bench now steps by 200 ns; its ten runs gave the same
figures as before (``signoff sim signoff/lepcurve.toml noise``).

Fine trim current scaled in width
---------------------------------
In the first scratch netlist of the current-steering level trim, the fine
current came from a PTAT and a CTAT device of 1u and 2u against the
coarse current's 7.56u and 16u, all 8 um long, meant as an eighth. It came
out 4.5% above an eighth at tt and 6.7% above at ss_cold (1.7 V, -40 C),
where every coarse transition then stepped by -3 uV: the level code was not
monotonic. A transition step between 0 and 0.15% leaves the ratio a window
of -0.7% to +6.7%, which narrow and wide devices do not hold over the
corners. We made the output current nine equal cells, eight for the coarse
tree and one for the fine tree. The same scratch runs then gave coarse
transitions of 0.1428% to 0.1432% at tt and 0.1434% to 0.1438% at ss_cold,
against fine steps of 0.1432% and 0.1436% (design_review.rst, TR2).

Solver stops in the trim's scratch ramps
----------------------------------------
The scratch netlists of the output leg with its trim trees stopped in ngspice
with "timestep too small" on vdd between 10 and 33 us after the start of the
supply ramp, as the injector started the core: 3 of 66 ramps at tt and 43 of
66 at ss_cold, 1.7 V, with the options of signoff/lepcurve.toml. Those decks
tied every trim bit to an ideal source at its gate, and the netlist carried no
wire loads. 10 pF on VDD, ngspice's default trtol of 7 and a shunt on every
node each let some of them through, and taking out the transmission gates
that switched the TC units' gates between pbias and VDD let the one ramp that
was taken apart through. The staged cell drives no gate line: its TC units sit
on pbias and steer their current to the string or to VSS, and the review
bench drives every bit through 1 kOhm, as the other benches drive RANGE and
PD, with the cell's 5 fF wire loads in place. trim_codes then ran all 320
ramps at the five corners without a stop (design_review.rst, TR5).

Narrow cells in the trimmed output leg
--------------------------------------
The staged trimmed output leg first built its nine current cells from
narrow devices of the right W/L (a 0.882u/8u PTAT and a 2u/8u CTAT device).
At code 0 its taps then sat +0.4% off today's core at tt, +2.4% at ss_cold
and -1.2% at ff_hot, and its box slope at tt was -244 ppm/C, far outside the
TC code's reach. Wide devices of the same W/L (4u/36.3u and 8u/32u) moved
the taps the other way. The mirrors' references are 8u/8u devices in weak
inversion, where a threshold that depends on the geometry sets the current
ratio, and that dependence changes with the corner and the temperature. We
made each cell a series stack of the references' geometry (eight 7.06u/8u
and four 8u/8u devices). The taps then sat within -0.3% and +0.35% of
today's core at the five corners, and the slope at tt came to +27 ppm/C
(bench trim_codes and trim_tc of review/trim.toml).


The flow in a parallel make
---------------------------
The first clean-clone run with lepcurve_ctrl's flow failed in its bench
ctrl_flow: ORFS stopped with "No rule to make target 2_1_floorplan.sdc". The
test command is `make -j3 test`, whose -j and jobserver reach flow/run.sh in
MAKEFLAGS through signoff, so ORFS ran its stages in parallel, which its
makefile does not allow. `make flow` alone had run it serially. run.sh now
unsets MAKEFLAGS and the variables beside it before it calls ORFS, and the
next clean-clone run built the block with the same figures.
