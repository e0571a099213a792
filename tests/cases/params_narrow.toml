# spiral parameters with a spacing under the PCell's minimum
[spiral]
shape = "octagon"
turns = 2
width_um = 8.0
spacing_um = 2.0
inner_um = 109.9
