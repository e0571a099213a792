* written from the VCO parameters (elltank 0.1.0)
* vco: vco_core with the tank's spiral cell, centre tap at vdd
.subckt vco vdd vss en iref b0 b1 b2 b3 outp outn
XCORE la lb vdd vss en iref b0 b1 b2 b3 outp outn vco_core
XL la vdd lb vss spiral
.ends vco
