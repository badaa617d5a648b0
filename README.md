# lepcurve-reference

lepcurve-reference is a curvature-compensated all-MOS voltage reference for IHP
SG13G2, built from sg13_hv devices, rhigh resistors and cap_cmim capacitors. It
gives a buffered 0.3 V or 0.6 V, selected by the RANGE pin, from a 1.7 to 3.6 V
supply over -40 to 125 C, and draws about 14 uA. It serves the ADCs and bias of
a sensor interface chip.

A weak-inversion PTAT pair sets Iptat = vT ln 8 / R1. A diode NMOS (M0) fed by
half of Iptat gives a gate voltage VG, which a replica loop copies across R2 as
Ictat. Both currents are mirrored into the 30-segment resistor R3, and M7 leaks
a current off its top that grows at the hot end. A transmission-gate mux picks
the half or full tap of R3, and a two-stage Miller buffer with a class-AB output
stage drives it onto VREF.

```
 VDD ─┬──────────────┬────────────────┬──────────────────┬──────────────┐
      │              │                │                  │              │
   startup ──►    ptat            ctat              outleg          buffer
   injector on    M1 : M2 = 1:8,  M0 fed by Iptat/2, Iptat + Ictat   PMOS pair,
   pbias, pcas,   R1 = 14 units,  replica M0',      into R3 ─┬ full  Miller cap,
   released by    NMOS and PMOS   inverter, pass    M7 at    └ half  bias from
   a CTAT copy    cascodes        device into R2    the top    │     pbias_c
      └──────────────┴────────────────┴──────────────────┘    mux ─► vin ─► VREF
                                                               ▲       (2-20 pF)
                                                             RANGE
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.7 to 3.6 V |
| VSS | ground | return and substrate |
| RANGE | input | low selects 0.3 V, high selects 0.6 V (static, VDD domain) |
| VREF | output | buffered reference, 2 to 20 pF load |

## Results

Every figure below is from `signoff run signoff/lepcurve.toml`, with the core
drawn and simulated on its C-only extraction and the mux and buffer on their
schematics. No figure is from a model. The corners are tt (3.3 V, 27 C),
ss_cold (ss, 1.7 V, -40 C), ff_hot (ff, 3.6 V, 125 C), and two crossings kept
as corners: ss_cold_hv (ss, 3.6 V, -40 C) and ff_rwcs_lv (ff devices with
high-ohmic rhigh, 1.7 V, 27 C). The worst value over the corners and both
ranges is given.

| figure | limit | result | where |
|---|---|---|---|
| VREF error, whole circuit from a ramp | +-10% | -0.49% at tt, -8.38% to +3.63% over the corners | function |
| VREF at 27 C, every corner, 1.7 and 3.6 V | +-10% | -8.38% (ff_rwcs_lv, 1.7 V) to +3.44% | vref |
| box TC at tt, 3.3 V | 80 ppm/C | 15.4 ppm/C (stretch goal 30 met) | tc |
| box TC, every corner and supply | 150 ppm/C | 114 ppm/C (ff_hot, 3.6 V) | tc |
| VREF mismatch at tt, 40 fixed seeds | sigma 3% | 1.35% (0.3 V), 1.19% (0.6 V) | vref |
| line regulation, 1.7 to 3.6 V | 2 %/V | 0.103 %/V | line |
| PSRR at 10 kHz | 30 dB | 35.5 dB (ss_cold, 0.6 V) | psrr |
| supply current at tt, 3.3 V | 25 uA | 13.6 uA (16.0 uA at 125 C) | idd |
| settling to 1% after a 10 us ramp | 100 us | 53.6 us (ss_cold, 0.6 V) | startup |
| buffer phase margin, 2 to 20 pF | 45 deg | 56.2 deg (ff_hot, 20 pF) | stability |
| CTAT copy loop phase margin (schematic) | 45 deg | 52.8 deg (ff_rwcs_lv) | ctat_loop |
| model against transistors | 1.5 mV | not built | |

`make typ` prints 0.29853 V and 0.59704 V at 13.6 uA (tt). The corners of the
specification's ranges that are not corners of the run were each run once
with every block's shortest bench, and every figure met its limit there
(doc/crossings.rst). The design review's runs and the project's own rows are
in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## Layout

![core layout](doc/core_layout.png)

The core (ptat, ctat, outleg, startup; the mux and buffer are not drawn) is
366 um x 164 um. layout/core.tcl draws it with the kit's Magic generators and
hand-placed wiring: a PMOS row in one NWell with its tie strip above, a main
channel with one metal3 track per net, and below it the PTAT pair, the NMOS
row, the resistor array and Cc. The PTAT pair is a 5 x 5 array of 80u/2u
units: M1 at the centre, the eight M2 units around it and sixteen dummies
(gate, source and drain on VSS) around those. R1, R2 and R3 are one row of 84
rhigh segments with two dummies at each end, interleaved so that R1, both parts
of R2 and both halves of R3 share their centroid to within 0.04 of a pitch.
Substrate tie strips run beside every row of NMOS units. The start-up pull-up,
four 0.5u/40u devices in series, makes the PMOS row long. To change a device,
edit its row in the script's device table and run `make layout lvs`.

`make rules` measures two of the kit's rules on the GDS with a script of our
own, beside the kit's DRC deck: every N+ area outside NWell lies within 13.3 um
of a substrate tie (LU.b asks 20 um), and no line on Metal1 to Metal5 or
TopMetal2 is wide enough for the wide-line spacing rules to apply.

## Sign-off

The project needs the `signoff` command of this machine, with xschem, ngspice,
Magic and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` judges every row of
a configuration, and its last line is the verdict. Only SIGNOFF PASS is signed
off.

`signoff run signoff/core.toml` judges the drawn core alone: DRC in the kit's
KLayout deck, LVS against build/core/core.spice, the C-only extraction, the
row taps_27c (each tap of the extracted core within 10% of 0.3 V and 0.6 V at
27 C, at every corner and at 1.7 V and 3.6 V, from benches/core_taps.sp) and
the planted layout fault tests/faults/ptat_unit_as_m1.patch, which LVS
catches. It ends in SIGNOFF PASS.

`signoff run signoff/lepcurve.toml` judges the whole circuit on the extracted
core. It ends in SIGNOFF OPEN, which means that everything that failed stands
in signoff/pending: the real-number model and its agreement row, the datasheet
and the two planted circuit faults are not built yet.

## Use

| command | what it does |
|---|---|
| `make typ` | the whole circuit at tt, both ranges, VREF and supply current |
| `make sweep VDD=1.7` | the benches at every corner with the supply set to VDD |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make review` | design-review runs outside CI (slow ramp, supply dip, TC without M7, device stress) |
| `make crossings` | every block's shortest bench at the eight crossings (review/crossings.toml), outside CI |
| `make sizing` | the hand sizing of the core and buffer (scripts/sizing.py) |
| `make layout` | the core's layout, build/layout/core.gds (and core.mag), from layout/core.tcl |
| `make lvs` | Magic's extraction of the core, matched against the schematic, into build/extracted/core.spice |
| `make layout-png` | doc/core_layout.png, rendered from the GDS |
| `make rules` | LU.b tie distance and wide-line spacing of build/layout/core.gds (scripts/layout_rules.py) |

`make model-check` and `make datasheet` are not built yet and fail.

The test command is `make test`, which `.ci/run` calls after installing what it
needs. In a clean clone on 8 cores with an empty HOME, the whole of `.ci/run`
took 11 min 1 s. Most of it is signoff/lepcurve.toml, 219 simulations on the
extracted core, where the ops started from a ramped transient and the tc sweeps
that walk the supply down at every temperature take the longest.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics (buffer.sch is written by buffer_sch.py) |
| spice/ | `core` and `lepcurve`, hand-written SPICE above the cells |
| benches/ | ngspice testbenches, one per figure |
| signoff/ | the configurations (lepcurve, core), the copy of the locked limits, the pending list |
| layout/ | core.tcl, the Magic script that draws the core |
| review/ | the configuration of the crossings, outside CI |
| scripts/ | sizing script and its input, the GDS fix-up, the layout picture and the layout rule script |
| tests/ | pytest tests, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, crossings and the layout picture |
