Poly resistor noise in .noise
.param vdd=1.8

* A res_high_po unit and an ideal resistor of the same measured value, each fed by a noiseless
* current source. The poly resistor must make the same 4kTR noise as the ideal one.
ipoly 0 poly dc 1u ac 0
xpoly poly 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
iideal 0 ideal dc 1u ac 0
rideal ideal 0 10k

.control
op
let r_poly = v(poly) / 1u
echo "r_poly_ohm = $&r_poly"
alter rideal = r_poly
noise v(poly) ipoly lin 2 1k 2k
noise v(ideal) iideal lin 2 1k 2k
let res_noise_ratio = noise1.onoise_spectrum[0] / noise3.onoise_spectrum[0]
echo "res_noise_ratio = $&res_noise_ratio"
.endc
.end
