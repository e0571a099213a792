* tank ac bench: single-ended and differential Q of the extracted spiral

* single-ended: port 2 and the centre tap's far side at the substrate, centre tap open
Xse sa cse 0 0 spiral
Ise 0 sa dc 0 ac 1

* differential: a floating source between the ports
Xd da cd db 0 spiral
Id db da dc 0 ac 1
* the differential island has no DC path to ground without this
Rdc da 0 1e12

.control
ac dec 400 0.1G 100G
let zse = v(sa)
let zd = v(da) - v(db)
let qse = imag(zse) / real(zse)
let qd = imag(zd) / real(zd)
let qgain = qd - qse
let xse = imag(zse)
let xd = imag(zd)
meas ac srf_se_hz when xse=0 fall=1
meas ac srf_diff_hz when xd=0 fall=1
meas ac q_gain_min min qgain from=0.5e9 to=$&srf_se_hz
meas ac q_diff_5g2 find qd at=5.2e9
meas ac q_se_5g2 find qse at=5.2e9
let q_gain_5g2_pct = 100 * (q_diff_5g2 - q_se_5g2) / q_se_5g2
let srf_diff_ghz = srf_diff_hz / 1e9
echo "q_gain_5g2_pct = $&q_gain_5g2_pct"
echo "srf_diff_ghz = $&srf_diff_ghz"
.endc
.end
