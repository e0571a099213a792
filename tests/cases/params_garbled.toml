# spiral parameters with a broken line
[spiral]
shape = "octagon"
turns = 2
width_um = 8.0
spacing_um = 2.1
inner_um = = 109.9
