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

noise v(rail_n) vsig lin ${points} ${start} ${stop}
setplot noise1
let density = mean(inoise_spectrum * inoise_spectrum)
echo "bp: input_density = $&density"
.endc
.end
