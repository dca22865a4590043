Model block runs: V/I N and its ring at held inputs

${circuit}
${ring_start}

.control
set wr_singlescale
set wr_vecnames
${btrim_search}

* fit levels at 27 C and 1.8 V for the correction, where the corner differs
if ${production_run} > 0
  alterparam vdd=1.8
  reset
  option temp=27
  save ${vectors} vsupvi#branch
  ${production_transient}
  let ivi = -vsupvi#branch
  wrdata model_production.txt ${vectors} ivi
end

* every level at the corner
alterparam vdd=${vdd}
reset
option temp=${temp}
save ${vectors} vsupvi#branch
${corner_transient}
let ivi = -vsupvi#branch
wrdata model_corner.txt ${vectors} ivi
echo "bp: held = 1"
.endc
.end
