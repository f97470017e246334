[metal]
thickness_um = 2.0
resistivity_ohm_m = 2.65e-8   # bulk aluminium at 20 C

[oxide]
t_ox_um = 5.0
t_ox12_um = 1.0
permittivity = 3.9            # silicon dioxide

[substrate]
resistivity_ohm_m = 0.1       # 10 ohm cm
permittivity = 11.9           # silicon
depth_um = -5.0
c_sub_f_per_um2 = 1.05365e-18 # eps_0 * 11.9 / 100 um
g_sub_s_per_um2 = 1.0e-7      # 1 / (0.1 ohm m * 100 um)

[ranges]
w_min_um = 1.0
s_min_um = 1.0
