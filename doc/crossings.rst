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

The other six crossings are in review/crossings.toml, and ``make crossings``
runs every bench below at all eight.

Results
-------
Every figure is from ``make crossings`` (``signoff sim review/crossings.toml
BENCH --corner ...``) on the extracted core with the schematic mux and buffer,
without mismatch. Each cell gives the worst value over both ranges and over the
row's other conditions (supply ends for vref and tc, 2, 10 and 20 pF for
stability, -40, 27 and 125 C for ptat). The table was typed out from that run's
log.

======================  =====  ======  ======  ======  ======  ======  ======  ======  ======
figure                  limit  ss      ff      ff      ss      ff      ss      ss      ff
                               cold    rwcs    hot     hot     cold    rbcs    rbcs    rwcs
                               3.6 V   1.7 V   1.7 V   1.7 V   3.6 V   1.7 V   3.6 V   3.6 V
======================  =====  ======  ======  ======  ======  ======  ======  ======  ======
function error (%)      +-10   3.63    -8.38   -3.09   2.42    -4.73   7.80    7.91    -8.18
VREF at 27 C (%)        +-10   3.44    -8.38   -4.04   3.44    -4.04   7.91    7.91    -8.38
box TC (ppm/C)          150    64.1    78.7    114     64.1    114     113     113     78.7
line (%/V)              2      0.064   0.103   0.088   0.092   0.070   0.057   0.057   0.103
PSRR 10 kHz (dB)        30     35.6    36.5    42.2    38.5    39.1    40.6    40.6    36.5
supply current (uA)     25     10.4    9.56    19.9    12.8    15.7    18.6    19.6    10.3
settling (us)           100    27.1    27.1    11.6    16.3    11.5    14.4    9.79    15.6
buffer margin (deg)     45     73.8    67.4    56.0    64.4    62.2    60.3    60.7    68.1
CTAT loop margin (deg)  45     54.3    52.8    53.7    57.1    50.7    53.2    53.1    52.7
V(R1) error (%)         +-2    0.90    0.65    1.34    0.70    1.51    1.40    1.52    0.92
ctat headroom (V)       0.1    0.170   0.222   0.401   0.330   0.208   0.260   0.278   0.237
======================  =====  ======  ======  ======  ======  ======  ======  ======  ======

Every figure meets its limit at every crossing. The supply-current limit of the
specification holds at typical process and 3.3 V only; the crossings show that
even the worst of them (ss devices with low-ohmic resistors at 125 C, 23.5 uA
in the idd bench's hot run) stays under 25 uA. The TC rows at 80 and 30 ppm/C
hold at tt alone and are not judged here.

What the crossings show
-----------------------
VREF at 27 C is the figure closest to its limit. The passive crossings take it
to -8.38% and +7.91%, where the locked corners reach -4.0% and +3.6%, because
slow and fast devices move VREF by about +5.4% and -6.3% while the resistor
corners move it by 2.2% in the other direction on the locked corners and in
the same one on these. C2 in design_review.rst gives the analysis and what
was done about it. The vref row's 40 seeds run once at ff_rwcs_lv give a sigma of 1.42% (0.3 V
range, ``signoff sim signoff/lepcurve.toml vref --corner ff_rwcs_lv --samples
40``), so a die there lies 1.1 sigma inside the row.

PSRR at the output is lowest at ss, -40 C (35.6 dB at 3.6 V), set by tap_full
itself (35.7 dB), and the TC is highest at the fast crossings (114 ppm/C), where
M7's leakage is strongest. The CTAT copy loop keeps at least 50.7 degrees, at
ff, -40 C, 3.6 V.
