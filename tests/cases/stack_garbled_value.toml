[metal]
thickness_um = "2 um"
resistivity_ohm_m = 2.65e-8

[oxide]
t_ox_um = 5.0
t_ox12_um = 1.0
permittivity = 3.9

[substrate]
c_sub_f_per_um2 = 1.05365e-18
g_sub_s_per_um2 = 1.0e-7

[ranges]
w_min_um = 1.0
s_min_um = 1.0
