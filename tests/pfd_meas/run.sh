#!/bin/bash
# Known-answer test of the pfd bench's measurements: the bench runs at tt with the transistor detector
# and an ideal pump stand-in whose currents are set per case.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/pfd_meas
work=$root/build/tests/pfd_meas
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
mkdir -p "$work"
for f in continuous/parameters_fet_tt.spice corners/tt.spice rescap/res_typical__cap_typical.spice; do
  [ -f "$kit/$f" ] || { echo "FAIL: kit file $kit/$f missing"; exit 1; }
done

failures=0

# deck: kit header, detector, stand-in pumps, then the bench without its own includes
make_deck() {
  local name=$1 iup=$2 idn=$3
  {
    echo "* pfd measurement test: $name"
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for f in continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
             continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
             continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice \
             corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice \
             rescap/res_typical__cap_typical__lin.spice; do
      echo ".include $kit/$f"
    done
    echo ".option seed=1 method=trap"
    echo ".temp 27"
    echo ".param vdd=1.8 iup=$iup idn=$idn"
    echo ".include $root/cells/pfd.spice"
    echo ".include $here/standin.spice"
    sed -n '2,$p' "$root/bench/pfd.sp" | grep -v '^\.include cells/'
  } > "$work/$name.sp"
}

# run one case; prints the figures into $work/NAME.log
run_case() {
  local name=$1
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

figure() {
  sed -n "s/^$2 = \([-0-9.e+]*\)$/\1/p" "$work/$1.log" | tail -1
}

check() {
  local name=$1 expr=$2 text=$3
  if awk "BEGIN { exit !($expr) }"; then
    echo "ok   $name: $text"
  else
    echo "FAIL $name: $text"
    failures=$((failures + 1))
  fi
}

# equal currents: slope at I, charge rises at every step
make_deck equal 20u 20u
if run_case equal; then
  err=$(figure equal slope_err_pct); mono=$(figure equal deadzone_monotonic); slope=$(figure equal slope_int_ua)
  check equal "${err:-99} < 2 && ${mono:-0} == 1 && ${slope:-0} > 19.4 && ${slope:-0} < 20.6" \
    "slope ${slope:-none} uA, error ${err:-none} %, monotonic ${mono:-none}"
else
  check equal "0" "bench exited non-zero"
fi

# half the current: a factor of 2 shows as 50 %
make_deck half 10u 10u
if run_case half; then
  err=$(figure half slope_err_pct)
  check half "${err:-0} > 47 && ${err:-0} < 53" "slope error ${err:-none} % (expected 50)"
else
  check half "0" "bench exited non-zero"
fi

# up 10 % strong, dn 10 % weak: the loop must settle with divin early by about 0.2 x the reset pulse
make_deck strong_up 22u 18u
if run_case strong_up; then
  off=$(figure strong_up static_offset_ps); reset=$(figure strong_up reset_ps)
  width=$(figure strong_up offset_ps); slope=$(figure strong_up slope_int_ua)
  expect=$(awk "BEGIN { w = $reset; d = $width; print -(22*(w + d/2) - 18*(w - d/2))/$slope }")
  check strong_up "${off:-0} < 0 && (${off:-0} - $expect)^2 < (0.1*$expect)^2" \
    "static offset ${off:-none} ps (expected $expect)"
else
  check strong_up "0" "bench exited non-zero"
fi

# mirror image: dn strong, so the offset changes sign
make_deck strong_dn 18u 22u
if run_case strong_dn; then
  off=$(figure strong_dn static_offset_ps)
  check strong_dn "${off:-0} > 0" "static offset ${off:-none} ps (positive)"
else
  check strong_dn "0" "bench exited non-zero"
fi

# no pump current reaches out: the bench must fail, not print a figure
make_deck dead 0 0
if run_case dead; then
  check dead "0" "bench passed with no pump current"
else
  check dead "1" "bench exited non-zero"
fi

echo "$failures failure(s)"
[ "$failures" -eq 0 ]
