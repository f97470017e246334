[metal
thickness_um = 2.0
