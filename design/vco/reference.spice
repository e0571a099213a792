* written from the VCO parameters (elltank 0.1.0)
* the reference current that the VCO is sized for, drawn by every bench
.param iref_design = 5e-05
