#!/usr/bin/env bash
# Kept out of CI, so its logs in build/crossings back doc/crossings.rst only.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/crossings
commit=$(git rev-parse --short HEAD)
crossings=ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc,ss_hot_high_vdd,sf,fs

run() {
  local log=$1; shift
  echo "== commit $commit: signoff sim $*" | tee -a "build/crossings/$log.log"
  signoff sim "$@" 2>&1 | grep -v '^Not a sign-off' | tee -a "build/crossings/$log.log"
}

rm -f build/crossings/*.log

# BLOCKS AT THE CROSSINGS
for bench in bias_start core_alone core_loop ladder_alone psrr trim; do
  run "$bench" crossings/stavra_crossings.toml "$bench" --corner "$crossings" -j 2
done
run stability crossings/stavra_crossings.toml stability --corner "$crossings" -j 2 --at iload=0,10u,100u --at cload=1p,20p

# MODEL AGAINST THE TRANSISTORS
run model crossings/stavra_crossings.toml model --corner "$crossings" -j 2

# UNTRIMMED LEVEL AND TRIM RANGE
run untrimmed crossings/stavra_crossings.toml untrimmed --corner "$crossings,sf_high_rc" -j 2

# START-UP RAMPS
for ramp in 1u 1m; do
  run startup signoff/stavra.toml startup --corner tt,ss_cold,ff_hot -j 2 --at t_ramp=$ramp
done

# TEST AT FOUR PHASES OF CLK
# CLK rises at multiples of 10 us, so 580u lands TEST on a rising edge.
run trim_test_phase signoff/stavra.toml trim --corner tt,ss_cold,ff_hot -j 2 --samples 0 --at t_test=580u,582.5u,585u,587u

# HIGHEST FORCED LEVEL
run trim_high crossings/stavra_crossings.toml trim --corner ss_cold_low_rc,ss_cold_high_rc -j 2 --at vforce=0.65
