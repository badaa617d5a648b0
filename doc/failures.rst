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
