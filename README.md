# lepcurve-reference

lepcurve-reference is a curvature-compensated all-MOS voltage reference for IHP
SG13G2, built from sg13_hv devices, rhigh resistors and cap_cmim capacitors. It
gives a buffered 0.3 V or 0.6 V, selected by the RANGE pin, from a 1.7 to 3.6 V
supply over -40 to 125 C, and draws about 15 uA. It serves the ADCs and bias of
a sensor interface chip. A PD pin in the chip's 1.2 V core domain (VDDD)
powers it down, and VREF holds through fast supply steps. The output is
untrimmed today: the serial control logic of its production trim
(lepcurve_ctrl) is built and routed, and the trim circuits are staged on the
schematic but not yet part of the IP.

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
1.6 V for the fitted start-up delay, while PD is high and for the fitted
wake-up delay after it falls, and while RANGE, PD or a code bit is unknown.
Below VDDD_MIN (0.54 V) the model reads PD and every code as 0, as the level
shifters do with VDDD at 0 V.

The trim codes act on the tap before the buffer's offset:

    tap_full += g TC_STEP trim_tc R3/R1 V(R1)
    tap      *= 1 + LEVEL_STEP trim_level

with the level code of the selected range (trim_half or trim_full), every
code read as two's complement. LEVEL_STEP_HALF and LEVEL_STEP_FULL (0.0013, a
0.13% step) and TC_STEP (0.0147, 9.5 ppm/C a code in the 0.6 V range at tt)
are design values, not fits: the trim circuits are not built yet.

| port | direction | type | function |
|---|---|---|---|
| vdd | input | real | supply, V |
| vddd | input | real | the chip's core supply, V |
| temp_c | input | real | die temperature, C |
| range_full | input | logic | RANGE: 1 selects 0.6 V, 0 selects 0.3 V |
| pd | input | logic | PD: 1 powers down |
| trim_half | input | logic [7:0] | level code of the 0.3 V range |
| trim_full | input | logic [7:0] | level code of the 0.6 V range |
| trim_tc | input | logic [3:0] | TC code |
| vref | output | real | buffered reference, V |

The coefficients are parameters of the module. The model bench
(benches/model.py, bench `model` in signoff/lepcurve.toml) fits them at each
corner from a sweep of the core with its taps free and of one buffer per range
on a fixed input, at 11 temperatures from -37.5 to 122.5 C that avoid the
check points, from a 10 us ramp of the same blocks for the start-up delay,
and from a release of PD on the same blocks, held in power-down through the
ramp, for the wake-up delay (wake_delay_us: 29.2 us at tt and 54.3 us at
ss_cold, `signoff sim signoff/lepcurve.toml model` at each corner). Both
delays come from blocks without the filter, so they are shorter than the
whole circuit's: at ss_cold the wake-up row reads 85.5 us, and the model's
VREF turns valid some 30 us before the circuit is within 1%.
It writes them as lepcurve_coefficients.svh in its run folder, runs the
model's testbench in Icarus, and compares the model with the whole circuit at
-40, 27, 85 and 125 C in both ranges. Its largest difference is
model.error_mv. `make model-check CORNER=ss` fits at ss_cold and runs the same
testbench in Icarus and in Verilator: VREF at the four temperatures against
the fit, RANGE changes, a supply dip below 1.7 V, power-up with RANGE
unknown (Icarus only, since Verilator is two-state), PD high and released
against the wake-up delay, a PD pulse during the wait, and VDDD at 0 V with PD
high.

## Trim control logic

The production trim is loaded through a serial interface in the chip's 1.2 V
domain. lepcurve_ctrl (rtl/lepcurve_ctrl.sv) is a 20-bit shift register on
SCLK and a holding register that a rising SCLK with LOAD high updates, both
cleared by RST_N. Only the holding register drives the trim lines, so the
codes change once per load. Every code is two's complement, and 0 leaves the
reference untrimmed. The trim circuits that these lines will drive are not
in the IP yet, so today no code reaches VREF (signoff/pending).

The trimmed output leg is staged as cells/outleg_trim.sch, typed out by
cells/outleg_trim_sch.py, inside core_trim (spice/core_trim.spice), which
nothing of the IP instantiates. The output current is nine equal cells:
eight go through a 4-bit PMOS tree into one of 16 coarse taps of the range's
string and the ninth through a second tree into one of 16 fine taps below
them, and VREF is read at the top of the string, where no current flows, so
no switch's drop enters it. `make trim-review` ramps the staged schematic
core once for each of 32 level codes a range at tt and ss_cold (bench
trim_codes of review/trim.toml), and the TC codes at -40, 27 and 125 C
(bench trim_tc). At tt the level code reaches -17.62% and +17.48% with steps
of 0.1372% to 0.1379%, and over the five corners every step lies between
0.1243% and 0.1387%. A TC code moves the slope by 8.5 to 9.7 ppm/C, but the
untrimmed slope runs from -62 to +144 ppm/C over the corners, more than four
bits reach, and under mismatch a coarse transition reaches 0.207% (40 seeds
at tt, bench trim_transition), above the 0.15% step (doc/design_review.rst,
"Review of the trim plan", TR1 to TR11).

| port | direction | function |
|---|---|---|
| sclk | input | serial clock, 50 MHz at most |
| sdi | input | serial data, sampled on rising SCLK, MSB first |
| load | input | high at a rising SCLK: the shift register is copied to the holding register, and does not shift |
| rst_n | input | asynchronous, low clears both registers; must be low while VDDD rises |
| trim_tc[3:0] | output | TC code, bits 19 to 16 of the word (sent first) |
| trim_full[7:0] | output | level code of the 0.6 V range, bits 15 to 8 |
| trim_half[7:0] | output | level code of the 0.3 V range, bits 7 to 0 (sent last) |

For example, TRIM_FULL = -3 with the other codes at 0 is sent as 0000,
11111101, 00000000, then one rising SCLK with LOAD high.

flow/run.sh builds the block through the kit's stock OpenROAD flow
($FLOW_HOME, platform ihp-sg13g2) at SCLK 50 MHz, with the slow and fast
Liberty views both repaired and the settings that `signoff help closing`
gives for this kit. It then reads the final database in OpenROAD, one Liberty
view a session on the flow's own OpenRCX extraction, and prints the worst
setup and hold slack with a 5% derate, the router's DRC markers, the leakage
at the typical view and the die area. The flow writes 6_final.cdl beside the
GDS for the macro's LVS later; with fill cells that take no decap, it holds
the 102 logic cells only. SDI, LOAD and RST_N are constrained to change 6 ns
after a rising SCLK (30% of the period), with a buffer of the kit as their
driver, and each trim line drives one level shifter.

| figure | limit | result |
|---|---|---|
| setup and recovery slack, slow view (1.08 V, 125 C), 5% derate | at least 0 | 12.915 ns |
| hold and removal slack, fast view (1.32 V, -40 C), 5% derate | at least 0 | 0.199 ns |
| DRC violations of the final route | 0 | 0 |
| leakage at the typical view (1.2 V, 25 C) | 30 nA (architecture's budget) | 27.6 nA |
| die area | recorded | 13,328 um2 (102 cells) |

These come from `signoff sim signoff/lepcurve.toml ctrl_flow` (bench
ctrl_flow, rows ctrl_setup_slack, ctrl_hold_slack, ctrl_route_drc,
ctrl_leakage and ctrl_area). The 40 flip-flops and their 40 multiplexers take
most of the leakage, so there is little room in the budget if the logic
grows. To keep it, only the inputs get port buffers, since the trim lines are
static and end on level shifters next to the block.

rtl/lepcurve_ctrl_tb.sv is a self-checking testbench of lepcurve_ctrl driving
lepcurve_model at its default parameters, which rtl/ctrl_tb.sh runs in Icarus
(bench ctrl_tb, rows ctrl_tb_failures and ctrl_tb_unknowns; `make ctrl-tb`
runs it in Verilator too). SCLK runs at 50 MHz, and SDI and LOAD are valid
from 8 ns before to 4 ns after each rising edge. It loads each code at both
full scales, a walking single bit and 0, and checks the trim lines on each
side of the LOAD edge and VREF against the model's equations to 1e-9 V in both
ranges (TC codes at -40, 27 and 125 C). It also checks that 20 bits shifted
without LOAD change nothing, that RST_N clears every code, that VDDD rising
with RST_N low leaves the registers at 0 and VREF untrimmed, that VDDD at 0 V
gives the untrimmed VREF whatever the registers hold, and that PD gives 0 V
and the trimmed VREF after the wake-up delay. After RST_N, any unknown output
counts in ctrl_tb_unknowns. It makes 845 checks: 0 failures and 0 unknown
outputs (`signoff sim signoff/lepcurve.toml ctrl_tb`).

## Results

Every figure below is from one whole `signoff run signoff/lepcurve.toml`, the
one that `.ci/run` made in a clean clone (see Datasheet below for its time),
with the core drawn and simulated on its C-only extraction and the level
shifter, the mux, the filter and the buffer on their schematics. Only the
model's line compares the model, and the lepcurve_ctrl lines come from its
routed database and its RTL. The corners are tt (3.3 V, 27 C), ss_cold
(ss, 1.7 V, -40 C), ff_hot (ff, 3.6 V, 125 C), and two crossings kept as
corners: ss_cold_hv (ss, 3.6 V, -40 C) and ff_rwcs_lv (ff devices with
high-ohmic rhigh, 1.7 V, 27 C). The worst value over the corners and both
ranges is given.

| figure | limit | result | where |
|---|---|---|---|
| VREF error, whole circuit from a ramp | +-10% | -0.88% at tt, -8.57% to +3.44% over the corners | function |
| VREF error with VDDD at 0 V | +-10% | -0.69% (tt, 0.6 V range) | function |
| VREF at 27 C, every corner, 1.7 and 3.6 V | +-10% | -8.68% (ff_rwcs_lv, 3.6 V) to +3.21% | vref |
| box TC at tt, 3.3 V | 80 ppm/C | 13.3 ppm/C (stretch goal 30 met) | tc |
| box TC, every corner and supply | 150 ppm/C | 109 ppm/C (ff_hot, 3.6 V) | tc |
| VREF mismatch at tt, 40 fixed seeds | sigma 3% | 1.35% (0.3 V), 1.13% (0.6 V) | vref |
| line regulation, 1.7 to 3.6 V | 2 %/V | 0.095 %/V | line |
| PSRR at 10 kHz | 30 dB (own row 40 dB) | 44.1 dB (ss_cold, 0.6 V, 100 us after the ramp with the filter's start-up bypass still closed) | psrr |
| smallest PSRR, 10 Hz to 10 MHz | 30 dB (own row) | 33.6 dB (ff_rwcs_lv, 0.3 V, at 1.1 MHz) | psrr |
| supply current at tt, 3.3 V | 25 uA | 15.0 uA (17.7 uA at 125 C) | idd |
| settling to 1% after a 10 us ramp | 100 us | 83.8 us (ss_cold, 0.6 V) | startup |
| settling after the ramp, ff_rwcs_lv at -40 C and 3.6 V | 100 us (own row) | 45.3 us | startup |
| highest VREF after the ramp over its final value | 10% (own row) | 4.58% (ss_cold_hv, 0.3 V) | startup |
| buffer phase margin, 2 to 20 pF | 45 deg | 57.1 deg (ff_hot, 20 pF) | stability |
| load step, 10 uA for 2 us, back within 0.1% | 5 us (own row) | 4.08 us (ff_rwcs_lv) | loadstep |
| load step droop | 150 mV (own row) | 99.9 mV (ff_rwcs_lv, 0.3 V), VREF never below 0.174 V | loadstep |
| 0.3 V supply step in 1 us, largest VREF deviation | 1% (own row) | 0.59% (ff_rwcs_lv, 0.3 V) | supply_step |
| the same, back within 0.1% | 20 us (own row) | 1.37 us | supply_step |
| 3.6 to 1.7 V and back in 1 us, VREF from 2 us after each edge | +-10% (own row) | 0.53% (ff_hot, 0.3 V) | supply_swing |
| the same, back within 1% | 20 us (own row) | 1.38 us | supply_swing |
| the same, lowest tap_full against its settled level | at least 50% (own row) | 74.4% (ss_cold) | supply_swing |
| VDD current in power-down, PD high for 100 us, 27 C | 10 nA (goal 1 nA) | 0.58 nA (ff_hot) | powerdown |
| VDD current in power-down, PD high for 150 us, at the corner's temperature | none (recorded) | 10.4 nA at 125 C (ff_hot), at most 0.10 nA elsewhere | powerdown |
| VDDD current of the level shifter | 1 nA | 0.0001 nA | powerdown |
| wake-up, PD falling to VREF within 1% | 100 us | 85.5 us (ss_cold, 0.6 V) | powerdown |
| PD rising to VREF below 10 mV | 10 us | 0.15 us | powerdown |
| PD held through the ramp, then released | 100 us | 84.1 us (ss_cold) | modes |
| 1 us PD pulse while running | 100 us | 72.4 us (ss_cold) | modes |
| RANGE changed while powered down | 100 us | 84.6 us (ss_cold) | modes |
| VDDD removed while PD is high | 100 us | 84.0 us (ss_cold) | modes |
| highest VREF after any release of PD | 10% | 4.00% (ss_cold_hv, 0.6 V) | modes |
| CTAT copy loop phase margin | 45 deg | 49.3 deg (ff_hot) | ctat_loop |
| model against the whole circuit, -40 to 125 C | 1.5 mV | 0.084 mV (ff_hot) | model |
| lepcurve_ctrl setup and recovery slack, slow view, 5% derate | at least 0 | 12.915 ns | ctrl_flow |
| lepcurve_ctrl hold and removal slack, fast view, 5% derate | at least 0 | 0.199 ns | ctrl_flow |
| lepcurve_ctrl DRC violations of the final route | 0 | 0 | ctrl_flow |
| lepcurve_ctrl leakage, typical view | 30 nA (architecture's budget) | 27.6 nA | ctrl_flow |
| lepcurve_ctrl testbench: failed checks, unknown outputs after RST_N | 0, 0 | 0, 0 (845 checks) | ctrl_tb |

`make signoff` (signoff/core.toml, then signoff/lepcurve.toml) ends in SIGNOFF PASS for both, with the planted faults caught. At tt the function row reads 0.29737 V and 0.59589 V at 14.8 and 15.0 uA (`make typ` runs the same
bench). The filter between the mux and the buffer (4 MOhm, 8 pF) and 1 pF
from pbias and pcas to VDD hold VREF through the supply steps (T1 to T3 in
doc/design_review.rst); a hold in the buffer keeps M5 off until its bias is
valid, which bounds the start-up peak (AB6). The start-up is slowest at
ss_cold, where the core itself takes some 80 us to settle; to 0.1% VREF takes
about 160 us there, because the filter follows the tap (a scratch copy of the
tc deck's ramp at ss_cold, 0.6 V range). The design review's
runs and the project's own rows are in doc/design_review.rst, the crossings
in doc/crossings.rst, and the failures met on the way in doc/failures.rst.

### Noise and supply rejection

benches/noise.sp runs a .noise analysis of the whole circuit at VREF, with a
10 pF load, from 0.1 Hz to 100 kHz, and benches/noise.py reads the spectra
that it writes. The 0.1 to 10 Hz peak to peak is taken as 6.6 times the rms of
that band. benches/psrr.sp sweeps the supply from 10 Hz to 10 MHz and gives the
rejection at 10 kHz and the smallest rejection over the sweep. The noise
figures are goals; the rms from 10 Hz to 100 kHz has a bound of 50 uV in the
0.3 V range and 100 uV in the 0.6 V range, judged at tt. The table below comes
from the whole run of `.ci/run` (benches noise and psrr of
signoff/lepcurve.toml), with the core extracted (C only) and the other blocks
on their schematics. Both decks take their operating point from a 100 us
transient after a 10 us supply ramp. At tt that is the settled operating
point. At ss_cold the filter's start-up bypass is still closed then, so RF is
shorted: the ss_cold columns were taken 100 us after the ramp with the
bypass closed, and they hold for the start-up, not for the settled reference.

| figure | tt, 0.3 V | tt, 0.6 V | ss_cold, 0.3 V | ss_cold, 0.6 V |
|---|---|---|---|---|
| noise density at 1 kHz (nV/sqrt(Hz)) | 481 | 749 | 434 | 793 |
| noise from 0.1 to 10 Hz, peak to peak (uV) | 185 | 327 | 191 | 351 |
| noise from 10 Hz to 100 kHz, rms (uV) | 44.9 | 63.4 | 67.8 | 99.7 |
| rhigh share of the 10 Hz to 100 kHz noise power | 24.4% | 17.6% | 16.8% | 15.1% |
| PSRR at 10 kHz (dB) | 66.6 | 59.1 | 48.6 | 44.1 |
| smallest PSRR from 10 Hz to 10 MHz (dB) | 34.8 at 1.6 MHz | 35.1 at 1.6 MHz | 34.8 at 1.6 MHz | 34.9 at 1.6 MHz |

The filter takes the 10 Hz to 100 kHz noise at tt from 91.3 and 168 uV
(before it) to 44.9 and 63.4 uV. Over all five corners the smallest rejection is 33.6 dB (ff_rwcs_lv,
0.3 V range, at 1.1 MHz), above the buffer's loop bandwidth, where the filter
has already taken out what the tap passes. Before the filter it was 19.6 dB
near 100 kHz (T3 in doc/design_review.rst).

At tt in the 0.3 V range the largest contributors are the buffer's M4 and M3
(12.0% and 11.9% of the 10 Hz to 100 kHz noise power); in the 0.6 V range and
at ss_cold it is M4 of the PTAT cell, the PMOS on the pbias side of the PTAT
mirror (x64 in the extraction), with 13 to 17%, followed by the units of the
CTAT cell's Mp mirror or by the CTAT loop's NMOS whose gate is on vr2. The extracted core has flat device
names, so the script prints each contributor's nets too.

The kit gives some fully-on MOS switches negative thermal noise, which would
make .noise read low. The on switches of the mux (MN3 in the 0.6 V range, MN4
in the 0.3 V range) read 3.6 and 3.5 uV rms from 10 Hz to 100 kHz at tt in
the run before the filter was added, both positive, and benches/noise.py refuses a spectrum with a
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
Magic, Icarus, Verilator, Yosys, OpenROAD with its stock flow at $FLOW_HOME,
and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` judges every row of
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
--corner tt` on a patched copy, with the buffer as it was before its
start-up hold; that run was not repeated since). The VREF errors in the table
are from the faults check of the whole run of `.ci/run`. Two other slips were tried, with the class-A buffer of the first
cut, and no row catches them. M7 drawn ten times wider (5u) moves the box TC
at tt from 15.4 to 74.7 ppm/C, under the 80 ppm/C of tc_typ, and improves ff_hot (56.6 ppm/C),
while the model's M7 term at 125 C grows from 0.91 to 8.26 mV. The start-up's
release device at 1.6u instead of 16u leaves VREF at tt unchanged.

A third planted fault is in the logic: tests/faults/ctrl_lsb_first.patch
fills lepcurve_ctrl's shift register from its MSB, so each word arrives with
its bit order reversed. The faults check applies it to a copy and runs the
logic's testbench again, and the row ctrl_tb_failures catches it (281 failed
checks in a scratch copy with the patch applied, `signoff sim
signoff/lepcurve.toml ctrl_tb`).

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
| `make flow` | lepcurve_ctrl through the stock OpenROAD flow into build/flow, with its slack, routing, leakage and area |
| `make ctrl-tb` | lepcurve_ctrl's testbench with the model, in Icarus and Verilator |
| `make trim-review` | the staged trimmed core's level codes at tt and ss_cold, outside CI |


## Datasheet

doc/datasheet.rst is generated by scripts/datasheet/generate.py and never
edited. Its tables come from build/signoff/lepcurve/spec/values.csv, which
only a whole `signoff run signoff/lepcurve.toml` writes, so run `make signoff`
first. Its plots come from runs of single benches at tt, made by `signoff sim`
into build/sim-datasheet/ (each folder keeps the command in a file of that
name). The curve without M7 comes from the tc_without_m7 bench, which make
derives from benches/tc.sp (build/derived/tc_without_m7.sp) by swapping its
top cell for one on the extracted core with M7 taken out
(build/derived/without_m7_extracted.spice). The lines of the tables and the
plots are listed in scripts/datasheet/figures.toml. A line whose row has no
value in values.csv, a missing run or a missing plot makes `make datasheet`
fail with a list of what is missing, and `make datasheet-draft` writes the
sheet with those marked.

The plots are drawn with matplotlib in $PYTHON_EXE, the Python that has the
klayout module (a variable of the Makefile, which the environment can set).
When that Python lacks matplotlib, make installs it there with pip before the
first plot, which needs the network once. After that, `make -j2 datasheet`
needs no network. It runs seven benches at tt, two at a time.

The test command is `make -j3 test`, which `.ci/run` calls after installing
what it needs and after `make typ`. In a clean clone on 8 cores with an empty
HOME, the whole of `.ci/run` took 15 min 30 s, and the spec check of `signoff
run signoff/lepcurve.toml` 14 min 26 s of it, with nothing else running on the
machine. The clean-clone run of the second phase took 30 min 9 s, with a run
of `make crossings` waiting beside it at the lowest priority. The simulated
circuit has not changed since, so that run beside it is the likely cause of
the difference, which was not measured on its own. The vref row's 80 mismatch runs, the stability bench's 30
points and the transient benches take most of the time. The logic's flow and
testbench add about a minute and a half and run beside the other benches.
The staged trim's benches (`make trim-review`) stay out of CI.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics: ptat, ctat, outleg and startup (the core), mux, filter, buffer (written by buffer_sch.py) and lshift, the PD level shifter; outleg_trim (written by outleg_trim_sch.py), the staged trimmed output leg |
| spice/ | `core` and `lepcurve`, hand-written SPICE above the cells, and `core_trim`, the core with the staged trim |
| benches/ | ngspice testbenches, one per figure, and the scripts that read the transient, noise, stress and model runs |
| signoff/ | the configurations (lepcurve, core), the copy of the locked limits, the pending list |
| rtl/ | lepcurve_ctrl, the trim's serial control logic, in SystemVerilog |
| flow/ | the OpenROAD flow's configuration and constraints for lepcurve_ctrl, and the script that runs it and reads its figures |
| layout/ | core.tcl, the Magic script that draws the core |
| review/ | the configurations of the crossings and of the staged trim, outside CI |
| scripts/ | sizing script and its input, the GDS fix-up, the layout picture, the layout rule script, M7's removal from the extracted core, and the datasheet's generator and plots (scripts/datasheet/) |
| tests/ | pytest tests, with inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design failures, crossings, the datasheet and its plots, and the layout picture |
