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
the half or full tap of R3, and a two-stage Miller buffer drives it onto VREF.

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

Every figure below is from the schematic, with estimated wire loads. No part of
the circuit is drawn yet, so no figure is from an extracted layout, and none is
from a model. They come from `signoff run signoff/lepcurve.toml` at the corners
tt (3.3 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 3.6 V, 125 C),
unless the row names another run. The worst value over the corners and both
ranges is given.

| figure | limit | result | where |
|---|---|---|---|
| VREF error, whole circuit from a ramp | +-10% | -0.35% at tt, -2.8% to +3.7% over the corners | function |
| VREF at 27 C, every corner, 1.7 and 3.6 V | +-10% | -3.9% to +3.6% | vref |
| box TC at tt, 3.3 V | 80 ppm/C | 12.9 ppm/C (stretch goal 30 met) | tc |
| box TC, every corner and supply | 150 ppm/C | 109 ppm/C (ff_hot) | tc |
| VREF mismatch, 40 fixed seeds | sigma 3% | 1.84% (0.3 V), 1.67% (0.6 V) | vref |
| line regulation, 1.7 to 3.6 V | 2 %/V | 0.092 %/V | line |
| PSRR at 10 kHz | 30 dB | 40.7 dB (ss_cold, 0.6 V) | psrr |
| supply current at tt, 3.3 V | 25 uA | 13.6 uA (16.1 uA at 125 C) | idd |
| settling to 1% after a 10 us ramp | 100 us | 23.2 us (ss_cold) | startup |
| buffer phase margin, 2 to 20 pF | 45 deg | 55.9 deg (ff_hot, 20 pF) | stability |
| CTAT copy loop phase margin | 45 deg | 71.8 deg | ctat_loop |
| model against transistors | 1.5 mV | not built | |

`make typ` prints 0.29897 V and 0.59792 V at 13.6 uA (tt). The design review's
runs and the project's own rows are in doc/design_review.rst, and the failures
met on the way in doc/failures.rst.

## Sign-off

The project needs the `signoff` command of this machine, with xschem, ngspice
and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` judges every row of
signoff/lepcurve.toml. Its last line is the verdict, and only SIGNOFF PASS is
signed off. The run ends in SIGNOFF OPEN today, which means that everything
that failed stands in signoff/pending: the model, the layout and its analog
configuration, the datasheet, the planted faults and the stress bench are not
built yet.

## Use

| command | what it does |
|---|---|
| `make typ` | the whole circuit at tt, both ranges, VREF and supply current |
| `make sweep VDD=1.7` | the benches at every corner with the supply set to VDD |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make review` | design-review runs that are too long for CI (slow ramp, supply dip, TC without M7) |
| `make sizing` | the hand sizing of the core and buffer (scripts/sizing.py) |
| `make rules` | LU.b tie distance and wide-line spacing of build/layout/core.gds (scripts/layout_rules.py) |

`make layout`, `make lvs`, `make model-check` and `make datasheet` are not
built yet and fail. `make rules` fails as well until the core's GDS is
in build/layout/.

The test command is `make test`, which `.ci/run` calls after installing what it
needs. In a clean clone on 8 cores the signoff run took 57 s for 165
simulations, and the whole of `.ci/run` 63 s.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics (buffer.sch is written by buffer_sch.py) |
| spice/ | `core` and `lepcurve`, hand-written SPICE above the cells |
| benches/ | ngspice testbenches, one per figure |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| scripts/ | sizing script and its input, layout rule script |
| tests/ | pytest tests, with inputs in tests/cases/ |
| doc/ | design review and design failures |
