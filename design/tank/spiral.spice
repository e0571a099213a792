* written by `elltank tank-size` (elltank 0.1.0)
.subckt spiral la lc lb vss
XL1 la lc lb vss inductor3 w=8.0u s=2.1u d=112.3u nr_r=2
.ends spiral
