Model block runs: noise of V/I N and its ring at zero input

@circuit@

.control
* Default solver: KLU gives wrong noise densities.
alterparam btrim=@btrim@
reset
noise v(rail_n) vsig lin @points@ @start@ @stop@
setplot noise1
let density = mean(inoise_spectrum * inoise_spectrum)
echo "bp: input_density = $&density"
.endc
.end
