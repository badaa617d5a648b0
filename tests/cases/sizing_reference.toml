# Sizing input of an earlier plan (R1 of 8 units of 13.27 kohm), kept for hand-worked test values

[temperature]
nominal = 27
min = -40
max = 125

[rhigh]
# ngspice op, tt, 27 C, rhigh w=0.5u l=4u b=0, 1 V across
unit_ohm = 13.27e3
# kit model card (res_typ), matches op runs of the same unit at -40 and 125 C
tc1 = -2300e-6
tc2 = 2.1e-6

[nmos]
# ngspice dc, tt, sg13_hv_nmos W=20u L=2u, VDS = 1 V, VGS swept 0 to 1.5 V, at each temperature.
# n is taken at the peak of gm/Id. Vth0 is VGS where gm/Id falls to 2/3 of the peak,
# which is i_f = 3 in the UICM, and I_sq is a third of the current there per square.
temperature = [-40, 27, 125]
vth0 = [0.6399, 0.6041, 0.5328]
slope_factor = [1.3112, 1.3555, 1.4302]
isq = [37.57e-9, 61.40e-9, 95.57e-9]

[pmos]
# ngspice dc, tt, 27 C, sg13_hv_pmos W=20u L=2u, VSD = 1 V, VSG swept 0 to 1.5 V, peak gm/Id
slope_factor = 1.5322

[core]
np = 8
r1_units = 8
r3_units = 30
tap_half_units = 15
target = 0.6
# offset at nominal allowed before trim
tolerance = 0.01
alpha_m = 1
# near the smallest linear box, and the hot end still rises for M7 to pull down
inversion = 10
max_mirror_units = 8
max_r2_units = 80

[buffer]
tail_units = 2
# 40 dB of loop gain at 10 kHz for the PSRR row
gbw = 1e6
load = 20e-12
pole_ratio = 2
stage2_inversion = 1
