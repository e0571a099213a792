* {{ header }}
* spiral cell: the inductor3 instance and its shunt branches (Cox, Rsi, Csi per port) at {{ stack.substrate_ohm_cm }} ohm cm
.subckt spiral la lc lb vss
XL1 la lc lb vss inductor3 w={{ g.width }}u s={{ g.spacing }}u d={{ g.inner }}u nr_r={{ g.turns }}
Coxa la sa {{ m.cox }}
Rsia sa vss {{ m.rsi }}
Csia sa vss {{ m.csi }}
Coxb lb sb {{ m.cox }}
Rsib sb vss {{ m.rsi }}
Csib sb vss {{ m.csi }}
.ends spiral
