[metal]
thickness_um = 2.0
resistivity_ohm_m = 2.65e-8

[oxide]
t_ox_um = 5.0
t_ox12_um = 1.0
permittivity = 3.9

[ranges]
w_min_um = 1.0
s_min_um = 1.0
