Model block runs: noise of V/I N and its ring at zero input

${circuit}

.control
* Default solver: KLU gives wrong noise densities.
alterparam btrim=${btrim}
reset

* driver's common mode held at vcm's operating point
op
let common = v(vcm)
set common_v = "$&common"
alterparam common_mode = $common_v
reset
echo "bp: common_mode = $common_v"

* the input-referred noise integrated over the band, as a mean density; the points lie
* evenly on a log scale, so the integral follows the 1/f noise at the band's low end
noise v(rail_n) vsig dec ${points_per_decade} ${start} ${stop}
setplot noise2
let density = inoise_total * inoise_total / (${stop} - ${start})
echo "bp: input_density = $&density"
.endc
.end
