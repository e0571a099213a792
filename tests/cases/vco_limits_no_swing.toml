# test input: the VCO specification without its swing row
# VCO specification: cross-coupled npn13G2 core, sg13_lv_nmos tail and bias mirrors, 4-bit
# cap_cmim bank, symmetric spiral and output buffer, supplied at 1.2 V
# Breakdown figures are the minimum values of SG13G2 Process Specification, section 3.1.
# Corner parameters are those of the tank specification, since the spiral model is part of
# every extracted netlist here. Each output of the buffer drives cload to ground.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {rs_tm2 = 0.011, rs_tm1 = 0.018}

[[corner]]
name = "slow_hot"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 1.14
temp = 125
params = {rs_tm2 = 0.0145, rs_tm1 = 0.021}

[[corner]]
name = "fast_cold"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 1.26
temp = -40
params = {rs_tm2 = 0.0075, rs_tm1 = 0.015}

# Tuning

[[spec]]
name = "f_low"
figure = "tune.f_low_ghz"
max = 4.8
unit = "GHz"
at = {cload = 1e-13}
about = "Lowest oscillation frequency of the 16 bank codes"

[[spec]]
name = "f_high"
figure = "tune.f_high_ghz"
min = 5.6
unit = "GHz"
at = {cload = 1e-13}
about = "Highest oscillation frequency of the 16 bank codes"

[[spec]]
name = "reversals"
figure = "tune.reversals"
max = 0
at = {cload = 1e-13}
about = "Neighbouring codes (c, c + 1) whose frequency does not fall, since the band search needs a monotonic bank"

[[spec]]
name = "gap_max"
figure = "tune.gap_max_mhz"
max = 150
unit = "MHz"
stretch = true
at = {cload = 1e-13}
about = "Largest step between neighbouring codes"

# Supply and swing

[[spec]]
name = "core_current"
figure = "tune.core_current_ma"
max = 4.0
unit = "mA"
at = {cload = 1e-13}
about = "Mean current from VDD into the core (pair, tail and bias mirrors, buffer excluded) at the worst code"

[[spec]]
name = "buffer_current"
figure = "tune.buffer_current_ma"
max = 4.0
unit = "mA"
stretch = true
at = {cload = 1e-13}
about = "Mean current from VDD into the output buffer at the worst code"

[[spec]]
name = "vce_peak"
figure = "tune.vce_peak_v"
max = 1.4
unit = "V"
at = {cload = 1e-13}
about = "Highest collector-emitter voltage of any npn13G2 over a cycle, held to BVCEO (1.4 V at least, open base)"

[[spec]]
name = "vcb_peak"
figure = "tune.vcb_peak_v"
max = 2.5
unit = "V"
at = {cload = 1e-13}
about = "Highest reverse collector-base voltage of any npn13G2, two thirds of BVCBO (3.8 V at least)"

[[spec]]
name = "veb_peak"
figure = "tune.veb_peak_v"
max = 0.5
unit = "V"
at = {cload = 1e-13}
about = "Highest reverse emitter-base voltage of any npn13G2, half of BVEBO (1.0 V at least)"

[[spec]]
name = "lv_stress"
figure = "tune.lv_stress_v"
max = 1.32
unit = "V"
at = {cload = 1e-13}
about = "Largest voltage between any two terminals of any sg13_lv device over a cycle, 10% above the 1.2 V of the thin oxide"

# Start-up and pushing

[[spec]]
name = "startup"
figure = "startup.t_osc_ns"
max = 20
unit = "ns"
at = {cload = 1e-13}
about = "From the 50% point of enable to the first cycle with 400 mVpp differential at the buffer, lowest and highest code; the only start stimulus is a repeatable random differential current (trrandom) whose density is at most the thermal noise of the tank's own loss"

[[spec]]
name = "startup_mismatch"
figure = "startup.t_osc_ns"
max = 20
unit = "ns"
samples = 5
at = {cload = 1e-13}
about = "The startup row under device mismatch"

[[spec]]
name = "pushing"
figure = "push.pushing_mhz_per_v"
max = 50
unit = "MHz/V"
at = {cload = 1e-13}
about = "Magnitude of df/dVDD between VDD - 50 mV and VDD + 50 mV at the lowest, middle and highest code"

# Band search

[[spec]]
name = "band_search"
figure = "bandsel.code_error"
max = 1
at = {cload = 1e-13, ftarget = [4.9e9, 5.2e9, 5.5e9]}
corners = ["tt"]
reason = "the search is logic, and the tune rows hold its analog input at every corner"
about = "Codes between the one that the band-select logic settles on and the one nearest the target frequency"

# Area

[[spec]]
name = "area"
figure = "vco.area_um2"
max = 250000
unit = "um2"
about = "Bounding box of the whole VCO layout, spiral included"

# Phase noise

[[spec]]
name = "phase_noise"
figure = "pnoise.pn_1mhz_dbc"
max = -110
unit = "dBc/Hz"
stretch = true
at = {cload = 1e-13}
corners = ["tt"]
about = "Phase noise at 1 MHz offset at the middle code, from a transient with trnoise sources sized from .noise"

[[spec]]
name = "leeson"
figure = "pnoise.leeson_1mhz_dbc"
unit = "dBc/Hz"
stretch = true
at = {cload = 1e-13}
corners = ["tt"]
about = "Leeson estimate at 1 MHz offset from the tank Q that elltank computes, printed beside phase_noise"

[[spec]]
name = "fom"
figure = "pnoise.fom_dbc"
max = -182
unit = "dBc/Hz"
stretch = true
at = {cload = 1e-13}
corners = ["tt"]
about = "L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with P the core power"
