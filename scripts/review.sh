#!/usr/bin/env bash
# Design review runs on the schematic, outside CI. Each result is kept in OUT/NAME.txt.
# Device figures are read by name, which only the schematic keeps.
set -uo pipefail
out=${1:-build/review}
config=review/atril_review.toml
mkdir -p "$out"
status=0

run() {
  local name=$1; shift
  echo "== $name: signoff sim $config $*" | tee "$out/$name.txt"
  signoff sim "$config" "$@" --schematic 2>&1 | grep -v '^Not a sign-off' | tee -a "$out/$name.txt"
  [ "${PIPESTATUS[0]}" -eq 0 ] || status=1
}

# summing stage headroom at the crossings of supply and load
run dr1_ss_cold ffdev --corner ss_cold --at vdd=1.65 --at iload=0.02
run dr1_ff_hot_1v75 ffdev --corner ff_hot --at vdd=1.75 --at iload=0.001,0.02
run dr1_ff_hot_noload ffdev --corner ff_hot --at vdd=1.95 --at iload=0

# pass device g_ds/g_m and the 10 kHz rows at their worst corners
run dr3_pass passop --corner ss_cold
run dr3_pass_ff passop --corner ff_hot
run dr3_psr_ss psr --corner ss_cold --at vdd=1.75 --at iload=0.02 --at esr=0.01
run dr3_psr_ff psr --corner ff_hot --at vdd=1.95 --at iload=0.001 --at esr=0.01

# error amplifier gain, pole and supply ripple at every corner
for corner in tt ss_cold ff_hot; do
  run dr4_ea_$corner ea --corner $corner
done

# bias levels and their supply ripple
for corner in tt ss_cold ff_hot; do
  run bias_$corner biasop --corner $corner
done

# mode change and fast power-up at the hot corner
run dr8_pass_off mode --corner ff_hot --at ramp=0 --at iload=0,0.001
run dr8_ramp mode --corner ff_hot --at ramp=1 --at iload=0,0.001

# feed-forward zero capacitor and trim switches over the input range
for corner in tt ss_cold ff_hot; do
  for vdd in 1.65 1.8 1.95; do
    run zerocap_${corner}_${vdd/./v} zerocap --corner $corner --at vdd=$vdd
  done
done

exit $status
