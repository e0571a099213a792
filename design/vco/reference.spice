* written by `elltank vco-size --out design/vco --limits signoff/vco.limits.toml --tank design/tank/params.toml`
* the reference current that the VCO is sized for, drawn by every bench
.param iref_design = 5e-05
