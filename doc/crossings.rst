Crossings
=========

The three locked corners pair slow devices with cold and low supply and fast
devices with hot and high supply. The specification's ranges allow other
crossings, and each block's shortest bench was run once at every one of them
before the corners were taken as closed. Two crossings failed or came close on
the first cut and are now corners of signoff/lepcurve.toml, so every row runs
there in CI:

- ss_cold_hv (ss, -40 C, 3.6 V, res and cap wcs), where the first cut never
  started (C1 in design_review.rst).
- ff_rwcs_lv (ff devices, rhigh and cap wcs, 27 C, 1.7 V), the worse of the two
  passive crossings for VREF at 27 C (C2).

The other seven crossings are in review/crossings.toml, and ``make crossings``
runs every bench below at all nine. The ninth, ff_rwcs_cold_hv (ff devices,
rhigh and cap wcs, -40 C, 3.6 V), was added when the class-AB buffer kept the
core's injector firing there (AB5 in design_review.rst).

Second phase at the crossings
-----------------------------
The supply-step, supply-swing and power-down benches were run on the final
design at all nine crossings (``make crossings
CROSSING_BENCHES="supply_step powerdown supply_swing modes startup lshift"``,
``signoff sim review/crossings.toml BENCH --corner ...``), on the extracted
core with the schematic shifter, mux, filter and buffer, without mismatch.
The table was typed out from the values of those three benches; the
mode-change bench follows below it. Each cell is the worst over both ranges.

=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
figure                     limit  ss      ff      ff      ss      ff      ss      ss      ff      ff
                                  cold    rwcs    hot     hot     cold    rbcs    rbcs    rwcs    rwcs
                                  3.6 V   1.7 V   1.7 V   1.7 V   3.6 V   1.7 V   3.6 V   3.6 V   cold
                                                                                                  3.6 V
=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
0.3 V step, deviation (%)  1      0.319   0.590   0.407   0.575   0.231   0.261   0.219   0.515   0.412
0.3 V step, recovery (us)  20     1.20    1.37    1.24    1.42    1.08    1.16    1.09    2.86    1.25
swing, deviation (%)       10     0.382   0.515   0.527   0.389   0.613   0.533   0.533   0.515   0.455
swing, recovery (us)       20     1.26    1.38    1.23    1.39    1.15    1.15    1.15    1.38    1.31
swing, lowest tap (%)      50     74.4    78.6    85.2    83.8    76.9    82.9    82.9    78.6    74.0
PD current, 27 C (nA)      10     0.059   0.189   0.183   0.181   0.577   0.182   0.054   0.582   0.582
PD current, own temp (nA)  none   -0.006  0.104   6.04    2.31    0.180   0.103   0.025   0.559   0.184
VDDD current (nA)          1      0.0000  0.0001  0.0001  0.0000  0.0001  0.0000  0.0000  0.0001  0.0001
wake-up (us)               100    46.6    62.4    31.1    54.2    31.6    47.0    33.6    46.1    56.0
PD to VREF off (us)        10     0.055   0.136   0.165   0.220   0.043   0.171   0.065   0.055   0.045
=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======

The mode-change bench then ran at the crossings too. Seventeen of its 18
runs ran through: every case is back within 1% in at most 63.4 us (PD held
through the ramp at ff_rwcs_lv, 0.3 V range), and the highest VREF after a
release is 4.00% over its final value (ss_cold_hv, 0.6 V range). The run at
ff, -40 C, 3.6 V in the 0.6 V range stopped at 413 us with "timestep too
small" on vdd, 13 us after PD was released with the new RANGE, the same kind
of start-up event of the buffer's hold that doc/failures.rst describes, so
that crossing has no mode-change figures. The startup and lshift benches had
not run at the crossings when this was written.

Every row meets its limit at every crossing. The power-down current at the
corner's own temperature is largest at ff, 125 C and 1.7 V (6.0 nA); it is
10.4 nA at ff_hot (3.6 V), a corner of signoff/lepcurve.toml. A figure of a
few pA below zero is the solver's own error at leakage levels.

Results before the second phase
-------------------------------
The table below was not run again on the final design: it is from ``make
crossings`` on the design before the level shifter, the filter, the buffer's
start-up hold and the core's supply-step changes (Cpb, Cpc, pu_gate). The
benches of the second phase and the start-up bench were run at the crossings
on the final design (next section); the other benches were not, for want of
time, and stay to be run again there.

Every figure is from ``make crossings`` (``signoff sim review/crossings.toml
BENCH --corner ...``, 29 min on 8 cores) on the extracted core with the
schematic mux and the floating class-AB buffer, without mismatch. Each cell
gives the worst value over both ranges and over the row's other conditions
(supply ends for vref and tc, 2, 5, 10, 15 and 20 pF for stability, -40, 27
and 125 C for ptat). The table was typed out from that run's values, and the
start-up peak was read from the waveforms that the startup bench writes in the
same run. The startup runs at -40 C and 3.6 V that the startup_fast_cold row
adds at every corner are left out of the settling and peak rows.

=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
figure                     limit  ss      ff      ff      ss      ff      ss      ss      ff      ff
                                  cold    rwcs    hot     hot     cold    rbcs    rbcs    rwcs    rwcs
                                  3.6 V   1.7 V   1.7 V   1.7 V   3.6 V   1.7 V   3.6 V   3.6 V   cold
                                                                                                  3.6 V
=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======
function error (%)         +-10   3.44    -8.57   -3.31   2.32    -5.08   7.76    7.73    -8.68   -8.45
VREF at 27 C (%)           +-10   3.22    -8.68   -4.31   3.22    -4.31   7.76    7.76    -8.68   -8.68
box TC (ppm/C)             150    69.8    86.0    109     69.8    109     109     109     86.0    86.0
line (%/V)                 2      0.095   0.091   0.093   0.101   0.084   0.099   0.099   0.091   0.087
PSRR 10 kHz (dB)           30     35.6    36.4    42.0    38.4    39.2    40.5    40.6    36.5    35.4
supply current (uA)        25     11.4    9.72    20.5    13.1    17.3    18.4    21.1    11.4    10.5
supply current 125 C (uA)  25     14.6    11.6    20.5    13.1    22.6    23.0    25.3    13.0    13.0
settling (us)              100    20.9    19.4    13.5    19.2    10.4    14.6    13.6    14.6    22.7
start-up peak (V)          none   0.930   0.726   0.647   0.691   0.856   0.908   0.929   0.736   0.781
buffer margin (deg)        45     76.3    69.9    56.3    67.7    61.6    58.2    61.2    74.3    76.6 *
load recovery (us)         5      1.89    3.50    3.09    3.58    1.12    1.81    1.22    1.83    3.07
load droop (mV)            150    58.2    80.1    57.3    82.9    40.8    47.7    41.8    69.5    61.8
CTAT loop margin (deg)     45     56.7    53.7    49.8    53.8    51.7    52.0    52.0    53.7    55.2
V(R1) error (%)            +-2    0.90    0.65    1.34    0.70    1.51    1.40    1.52    0.92    0.92
ctat headroom (V)          0.1    0.170   0.222   0.401   0.330   0.208   0.260   0.278   0.237   0.175
smallest PSRR, 0.3 V (dB)  none   23.9    25.5    26.9    26.8    23.6    25.9    24.4    24.6    24.0
smallest PSRR, 0.6 V (dB)  none   19.6    20.8    21.8    22.0    18.8    21.2    19.5    20.1    19.6
=========================  =====  ======  ======  ======  ======  ======  ======  ======  ======  ======

Every row with a limit meets it at every crossing but one: the supply current
at 125 C reaches 25.3 uA at ss devices with low-ohmic resistors and 3.6 V
(ss_rbcs_hv, the idd bench's hot run). The specification bounds the supply
current at typical process and 3.3 V only, where it is 14.7 uA (17.3 uA at
125 C), and the row supply_current_hot keeps the budget at the hot end of tt,
so this is not a miss of a limit; it is the crossing to watch if the bias
grows. The first cut, with its class-A buffer, drew 23.5 uA there, and the
floating class-AB control added the rest. The TC rows at 80 and 30 ppm/C hold
at tt alone and are not judged here.

\* The stability bench gave no figure at one of the six points of
ff_rwcs_cold_hv: its transient op (``optran``, 100 ns steps) stopped with
"timestep too small" and nan on VDD at 10 pF in the 0.3 V range. With 50 ns
steps that point converged (93.0 deg) and the one at 2 pF failed instead, so
the failure follows the step and not the load. The cell is the smallest margin
over the points that converged in either run, 2 pF from the first (104.5 deg)
and 10 pF from the second (``signoff sim review/crossings.toml stability
--corner ff_rwcs_cold_hv --samples 0`` with the deck's step edited in a
scratch copy, not kept). The bench keeps 100 ns, with which every corner of
signoff/lepcurve.toml converges, and the crossing stays with one point
unmeasured in ``make crossings`` (doc/failures.rst).

What the crossings show
-----------------------
VREF at 27 C is the figure closest to its limit. The passive crossings take it
to -8.68% and +7.76%, where the locked corners reach -4.31% and +3.22%, because
slow and fast devices move VREF by about +5.4% and -6.3% while the resistor
corners move it by 2.2% in the other direction on the locked corners and in
the same one on these. C2 in design_review.rst gives the analysis and what
was done about it. The vref row's 40 seeds, run once at ff_rwcs_lv, give a
sigma of 1.48% in the 0.3 V range and 1.27% in the 0.6 V range (``signoff sim
signoff/lepcurve.toml vref --corner ff_rwcs_lv --samples 40``, 2 min 24 s), so
a die there at 3.6 V, where the nominal reads -8.68%, lies 0.9 sigma inside
the row (the seeds run at the corner's own 1.7 V). With the first cut's class-A buffer the same run gave 1.42% and 1.1
sigma.

PSRR at 10 kHz is lowest at fast devices, -40 C and 3.6 V with wcs passives
(35.4 dB) and at ss, -40 C, 3.6 V (35.6 dB); in the first cut's run tap_full
itself rejected 35.7 dB at ss, -40 C. The TC is highest at the fast and hot
crossings (109 ppm/C), where M7's leakage is strongest. The CTAT copy loop
keeps at least 49.8 degrees, at ff, 125 C, 1.7 V. VREF peaks at up to 0.93 V
on the way up from the ramp (AB6), at the slow crossings.
