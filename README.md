# lepcurve-reference

lepcurve-reference is a curvature-compensated all-MOS voltage reference for IHP
SG13G2, built from sg13_hv devices, rhigh resistors and cap_cmim capacitors. It
gives a buffered 0.3 V or 0.6 V, selected by the RANGE pin, from a 1.7 to 3.6 V
supply over -40 to 125 C, and draws about 15 uA. It serves the ADCs and bias of
a sensor interface chip. A PD pin in the chip's 1.2 V core domain (VDDD)
powers it down, and VREF holds through fast supply steps.

A weak-inversion PTAT pair sets Iptat = vT ln 8 / R1. A diode NMOS (M0) fed by
half of Iptat gives a gate voltage VG, which a replica loop copies across R2 as
Ictat. Both currents are mirrored into the 30-segment resistor R3, and M7 leaks
a current off its top that grows at the hot end. A transmission-gate mux picks
the half or full tap of R3, a low-pass filter (4 MOhm, 8 pF, a corner near
5 kHz) cuts the core's noise and supply ripple, and a two-stage Miller buffer
with a class-AB output stage drives it onto VREF. The filter is bypassed from
the moment the core runs until its tap has settled, so the start-up is not
slowed. A level shifter brings PD into the VDD domain.

```
 VDD ─┬──────────────┬────────────────┬──────────────────┬──────────────┐
      │              │                │                  │              │
   startup ──►    ptat            ctat              outleg          buffer
   injector on    M1 : M2 = 1:8,  M0 fed by Iptat/2, Iptat + Ictat   PMOS pair,
   pbias, pcas,   R1 = 14 units,  replica M0',      into R3 ─┬ full  Miller cap,
   released by    NMOS and PMOS   inverter, pass    M7 at    └ half  bias from
   a CTAT copy    cascodes        device into R2    the top    │     pbias_c
      └──────────────┴────────────────┴──────────────────┘    mux ─► filter ─► VREF
                                                               ▲         (2-20 pF)
                                                             RANGE
 PD (VDDD) ─► lshift ─► pd_h, pd_n to the core, the filter and the buffer
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.7 to 3.6 V |
| VSS | ground | return and substrate |
| RANGE | input | low selects 0.3 V, high selects 0.6 V (static, VDD domain) |
| VREF | output | buffered reference, 2 to 20 pF load |
| VDDD | supply | the chip's core supply, 1.08 to 1.32 V, for the PD input only |
| PD | input | VDDD domain: high powers the IP down, low or VDDD at 0 V runs it |

In power-down the core's mirror gates go to VDD, the CTAT loop's capacitor
and the injector's gate to VSS, the start-up pull-up is opened, the buffer's
bias is removed and VREF is pulled to VSS. When PD falls the core starts as
after a supply ramp. The IP runs without VDDD, because the chip's 1.2 V
regulator may take its reference from VREF, and the shifter's output is low
whenever VDDD is at 0 V, whatever its state before.

## Model

model/lepcurve_model.sv is a real-number model of the whole IP for chip-level
simulation in Icarus and Verilator. VREF is built from the same terms as the
circuit, each fitted to ngspice runs of the core and buffer blocks at one
corner:

    V(R1)    = a T + b + c (T - 300.15 K)^2
    VG       = VG0 (1 - T/Tr) + VGr T/Tr - eta vT ln(T/Tr) + d (T - Tr)^2
    tap_full = g (R3/R1 V(R1) + R3/R2 VG) - m exp((T - Tr)/Tm) + k (VDD - VDDfit)
    VREF     = tap + offset(T) + line (VDD - VDDfit)

The M7 term (m, Tm) is the current that M7 leaks off R3's top. The 0.3 V range
takes HALF_RATIO of the full tap, and each range has its own buffer offset
(quadratic in T) and line term. VREF stays at 0 V until VDD has been above
1.6 V for the fitted start-up delay, and while RANGE is unknown.

| port | direction | type | function |
|---|---|---|---|
| vdd | input | real | supply, V |
| temp_c | input | real | die temperature, C |
| range_full | input | logic | RANGE: 1 selects 0.6 V, 0 selects 0.3 V |
| vref | output | real | buffered reference, V |

The coefficients are parameters of the module. The model bench
(benches/model.py, bench `model` in signoff/lepcurve.toml) fits them at each
corner from a sweep of the core with its taps free and of one buffer per range
on a fixed input, at 11 temperatures from -37.5 to 122.5 C that avoid the
check points, and from a 10 us ramp of the same blocks for the start-up delay.
It writes them as lepcurve_coefficients.svh in its run folder, runs the
model's testbench in Icarus, and compares the model with the whole circuit at
-40, 27, 85 and 125 C in both ranges. Its largest difference is
model.error_mv. `make model-check CORNER=ss` fits at ss_cold and runs the same
testbench in Icarus and in Verilator: VREF at the four temperatures against
the fit, RANGE changes, a supply dip below 1.7 V, and power-up with RANGE
unknown (Icarus only, since Verilator is two-state). The model has no PD or
VDDD port yet: it follows the circuit with PD low.

## Results

Every figure below is from `signoff run signoff/lepcurve.toml`, with the core
drawn and simulated on its C-only extraction and the mux and buffer on their
schematics. Only the last line compares the model. The corners are tt (3.3 V, 27 C),
ss_cold (ss, 1.7 V, -40 C), ff_hot (ff, 3.6 V, 125 C), and two crossings kept
as corners: ss_cold_hv (ss, 3.6 V, -40 C) and ff_rwcs_lv (ff devices with
high-ohmic rhigh, 1.7 V, 27 C). The worst value over the corners and both
ranges is given.

| figure | limit | result | where |
|---|---|---|---|
| VREF error, whole circuit from a ramp | +-10% | -0.88% at tt, -8.57% to +3.46% over the corners | function |
| VREF at 27 C, every corner, 1.7 and 3.6 V | +-10% | -8.68% (ff_rwcs_lv, 3.6 V) to +3.22% | vref |
| box TC at tt, 3.3 V | 80 ppm/C | 13.3 ppm/C (stretch goal 30 met) | tc |
| box TC, every corner and supply | 150 ppm/C | 109 ppm/C (ff_hot, 3.6 V) | tc |
| VREF mismatch at tt, 40 fixed seeds | sigma 3% | 1.41% (0.3 V), 1.20% (0.6 V) | vref |
| line regulation, 1.7 to 3.6 V | 2 %/V | 0.095 %/V | line |
| PSRR at 10 kHz | 30 dB | 35.4 dB (ss_cold, 0.6 V) | psrr |
| supply current at tt, 3.3 V | 25 uA | 14.7 uA (17.3 uA at 125 C) | idd |
| settling to 1% after a 10 us ramp | 100 us | 34.4 us (ss_cold, 0.6 V) | startup |
| settling after the ramp, ff_rwcs_lv at -40 C and 3.6 V | 100 us (own row) | 22.7 us | startup |
| highest VREF after the ramp (AB6) | none (own row, recorded) | 0.946 V (ss_cold, 0.6 V range), 0.819 V at tt (0.3 V range) | startup |
| buffer phase margin, 2 to 20 pF | 45 deg | 58.4 deg (ff_hot, 20 pF) | stability |
| load step, 10 uA for 2 us, back within 0.1% | 5 us (own row) | 3.50 us (ff_rwcs_lv) | loadstep |
| load step droop | 150 mV (own row) | 80.1 mV (ff_rwcs_lv, 0.6 V), VREF never below 0.19 V | loadstep |
| CTAT copy loop phase margin (schematic) | 45 deg | 49.8 deg (ff_hot) | ctat_loop |
| model against the whole circuit, -40 to 125 C | 1.5 mV | 0.058 mV (ff_hot) | model |

`make signoff` (signoff/core.toml, then signoff/lepcurve.toml) took 15 min 53 s
on 8 cores, and both runs end in SIGNOFF PASS, with the planted faults caught.
The buffer's output stage is class AB: a floating pair between M5's gate and
stage1 drives both output devices (C9 and AB1 to AB6 in
doc/design_review.rst), and RB with CB filters MC's gate from the core's
pbias_c. At tt the function row reads 0.29737 V and 0.59589 V at 14.5 and
14.7 uA (`make typ` runs the same bench). On the way up from the ramp VREF
overshoots, because the buffer's bias comes up some microseconds after its
input (AB6); no limit bounds it, and the row startup_peak records it. The
corners of the specification's ranges that are not corners of the run were
each run once with every block's shortest bench (doc/crossings.rst).
The design review's runs and the project's own rows are in
doc/design_review.rst, and the failures met on the way in doc/failures.rst.

### Noise and supply rejection

benches/noise.sp runs a .noise analysis of the whole circuit at VREF, with a
10 pF load, from 0.1 Hz to 100 kHz, and benches/noise.py reads the spectra
that it writes. The 0.1 to 10 Hz peak to peak is taken as 6.6 times the rms of
that band. benches/psrr.sp sweeps the supply from 10 Hz to 10 MHz and gives the
rejection at 10 kHz and the smallest rejection over the sweep. These figures
have no limit. They are recorded as goals for the datasheet. The table below
comes from `make signoff` (benches noise and psrr of
signoff/lepcurve.toml), with the core extracted (C only) and the mux and the
buffer on their schematics.

| figure | tt, 0.3 V | tt, 0.6 V | ss_cold, 0.3 V | ss_cold, 0.6 V |
|---|---|---|---|---|
| noise density at 1 kHz (nV/sqrt(Hz)) | 415 | 737 | 434 | 795 |
| noise from 0.1 to 10 Hz, peak to peak (uV) | 184 | 327 | 191 | 351 |
| noise from 10 Hz to 100 kHz, rms (uV) | 91.3 | 168 | 99.3 | 181 |
| rhigh share of the 10 Hz to 100 kHz noise power | 21.6% | 20.7% | 19.3% | 17.8% |
| PSRR at 10 kHz (dB) | 44.4 | 38.5 | 41.3 | 35.4 |
| smallest PSRR from 10 Hz to 10 MHz (dB) | 24.6 at 178 kHz | 19.9 at 158 kHz | 25.2 at 112 kHz | 20.7 at 100 kHz |

Over all five corners the smallest rejection is 23.9 dB (0.3 V range) and
19.6 dB (0.6 V range), both at ss_cold_hv, between 100 and 224 kHz. It lies
where the buffer's loop gain has fallen near one, so the buffer passes what
reaches its input: in the 0.6 V range the tap itself rejects about 20.5 dB at
100 kHz (a scratch copy of the psrr deck at ss_cold with the tap probed,
not kept). A capacitor from
stage1 to M5's gate, the class-AB drive that came before the floating pair,
let supply ripple onto M5 and gave 14.2 dB at 1.4 MHz at ss_cold
(doc/failures.rst).

In every one of these runs the largest contributor is M4 of the PTAT cell, the
PMOS on the pbias side of the PTAT mirror (x75 in the extraction), with 17 to
21% of the 10 Hz to 100 kHz noise power. The two units of the CTAT cell's Mp
mirror (x224 and x74) follow with 8 to 11% each. The extracted core has flat
device names, so the script prints each contributor's nets too. The 0.6 V
range is noisier than the 0.3 V range by about the ratio of its tap.

The kit gives some fully-on MOS switches negative thermal noise, which would
make .noise read low. The on switches of the mux (MN3 in the 0.6 V range, MN4
in the 0.3 V range) read 3.6 and 3.5 uV rms from 10 Hz to 100 kHz at tt in
the same run, both positive, and benches/noise.py refuses a spectrum with a
negative or nan value.

## Layout

![core layout](doc/core_layout.png)

The core (ptat, ctat, outleg, startup) is 214.8 um x 165.6 um, 0.036 mm2.
The level shifter, the mux, the filter and the buffer are not drawn yet.
layout/core.tcl draws the core with the kit's Magic generators and hand-placed
wiring. Two PMOS rows share one NWell with the VDD tie strip between them: the
mirror row, and a short row that holds the four 0.5u/40u start-up pull-up
devices and their power-down switch. Below them a main channel carries one
metal3 track per net, and nets that only join neighbouring devices share a
track. Under the channel sit the PTAT pair, the NMOS row, the resistor array
and the capacitors (Cpb over Cpc, then Cc). The PTAT pair is a 5 x 5 array of
80u/2u units: M1 at the centre, the eight M2 units around it and sixteen
dummies (gate, source and drain on VSS) around those. R1, R2 and R3 are one
row of 84 rhigh segments with two dummies at each end, interleaved so that
R1, both parts of R2 and both halves of R3 share their centroid to within
0.04 of a pitch. Substrate tie strips run beside every row of NMOS units.
One procedure (mos_row) places the three MOS rows. An area of 68 um x 78 um
at the lower right (x 145.6 to 213.6 um, y -128.2 to -49.9 um, 15% of the
core) is kept free for the trim switches. To change a device, edit its row in
the script's device or capacitor table and run `make layout lvs`, which
prints the LVS verdict and then extracts the core for the simulations.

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
core, and the model against it. Two planted circuit faults go with it, each a
patch in tests/faults/ that the run applies to a copy before it rebuilds the
netlists and runs function_typ again:

| fault | slip | VREF error at tt (0.3 V, 0.6 V range) |
|---|---|---|
| mux_gates_swapped | range_p and range_n swapped on the gates of the mux's transmission gates, so RANGE selects the other tap | +98.6%, -50.4% |
| buffer_pair_one_unit | the vfb side of the buffer's input pair typed out as one 20u/1u device instead of six | -26.2%, -13.4% |

The second fault lies in the buffer, a block that the model bench fits, so
the model follows it: its buffer offset at 27 C moves from -1.15 mV to
-77.2 mV in the 0.3 V range, and its VREF from 0.2974 V to 0.2213 V, while the
model error stays at 0.050 mV (`signoff sim signoff/lepcurve.toml model
--corner tt` on a patched copy; the unpatched figures are from `make
signoff`). The VREF errors in the table are from the faults check of `make
signoff`. Two other slips were tried, with the class-A buffer of the first
cut, and no row catches them. M7 drawn ten times wider (5u) moves the box TC
at tt from 15.4 to 74.7 ppm/C, under the 80 ppm/C of tc_typ, and improves ff_hot (56.6 ppm/C),
while the model's M7 term at 125 C grows from 0.91 to 8.26 mV. The start-up's
release device at 1.6u instead of 16u leaves VREF at tt unchanged.

## Use

| command | what it does |
|---|---|
| `make typ` | the whole circuit at tt, both ranges, VREF and supply current |
| `make sweep VDD=1.7` | the benches at every corner with the supply set to VDD |
| `make -j3 test` | `signoff run` on each configuration in signoff/, with pytest and `make model-check CORNER=ss` beside it, then signoff/pending |
| `make review` | design-review runs outside CI (slow ramp, supply dip, TC without M7, device stress, VDDD removed slowly) |
| `make crossings` | every block's shortest bench at the nine crossings (review/crossings.toml), outside CI |
| `make sizing` | the hand sizing of the core and buffer (scripts/sizing.py) |
| `make layout` | the core's layout, build/layout/core.gds (and core.mag), from layout/core.tcl |
| `make lvs` | the LVS match of the core against its schematic, with its verdict, then Magic's extraction into build/extracted/core.spice |
| `make layout-png` | doc/core_layout.png, rendered from the GDS |
| `make rules` | LU.b tie distance and wide-line spacing of build/layout/core.gds (scripts/layout_rules.py) |
| `make model-check CORNER=ss` | the model's coefficients fitted at ss_cold, and its testbench in Icarus and Verilator |
| `make datasheet` | doc/datasheet.rst and its plots, from the last whole run and single-bench runs at tt |
| `make datasheet-draft` | the same sheet with missing figures marked, in build/datasheet/ |


## Datasheet

doc/datasheet.rst is generated by scripts/datasheet/generate.py and never
edited. Its tables come from build/signoff/lepcurve/spec/values.csv, which
only a whole `signoff run signoff/lepcurve.toml` writes, so run `make signoff`
first. Its plots come from runs of single benches at tt, made by `signoff sim`
into build/sim-datasheet/ (each folder keeps the command in a file of that
name), and the curve without M7 uses the extracted core with M7 taken out
(build/derived/without_m7_extracted.spice). The lines of the tables and the
plots are listed in scripts/datasheet/figures.toml. A line whose row has no
value in values.csv, a missing run or a missing plot makes `make datasheet`
fail with a list of what is missing, and `make datasheet-draft` writes the
sheet with those marked.

The plots need matplotlib in the Makefile's PYTHON_EXE, /opt/eda/bin/python3,
which the machine image does not ship (`/opt/eda/bin/python3 -m pip install
matplotlib` once). After that, `make -j2 datasheet` needs no network. It runs
seven benches at tt, two at a time.

The test command is `make -j3 test`, which `.ci/run` calls after installing what it
needs. In a clean clone on 8 cores with an empty HOME, the whole of `.ci/run`
took 18 min 16 s. Most of it is signoff/lepcurve.toml, 241 run folders of
ngspice decks on the extracted core (the planted faults' copies not counted),
where the ops started from a ramped transient and the tc sweeps that walk the
supply down at every temperature take the longest.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics (buffer.sch is written by buffer_sch.py) |
| spice/ | `core` and `lepcurve`, hand-written SPICE above the cells |
| benches/ | ngspice testbenches, one per figure |
| signoff/ | the configurations (lepcurve, core), the copy of the locked limits, the pending list |
| layout/ | core.tcl, the Magic script that draws the core |
| review/ | the configuration of the crossings, outside CI |
| scripts/ | sizing script and its input, the GDS fix-up, the layout picture, the layout rule script, M7's removal from the extracted core, and the datasheet's generator and plots (scripts/datasheet/) |
| tests/ | pytest tests, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, crossings, the datasheet and its plots, and the layout picture |
