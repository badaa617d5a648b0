[temperature]
nominal = 27
min = -40
max = 125

[rhigh
unit_ohm = 13.27e3 kohm
tc1 = "-2300e-6
