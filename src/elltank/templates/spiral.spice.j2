* {{ header }}
.subckt spiral la lc lb vss
XL1 la lc lb vss inductor3 w={{ g.width }}u s={{ g.spacing }}u d={{ g.inner }}u nr_r={{ g.turns }}
.ends spiral
