#!/usr/bin/env bash
# Kept out of CI: supply dips longer and slower than the brown-out rows, logged in build/dips.
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/dips
commit=$(git rev-parse --short HEAD)
corners=tt,ss_cold,ff_hot

run() {
  local log=$1; shift
  echo "== commit $commit: signoff sim $*" | tee -a "build/dips/$log.log"
  signoff sim signoff/stavra.toml brownout --corner "$corners" -j "${JOBS:-4}" --out "build/dips/$log" "$@" 2>&1 \
    | grep -v '^Not a sign-off' | tee -a "build/dips/$log.log"
}

rm -f build/dips/*.log

# LONG DIPS
run long --at vdip=0.8,0.9,1.0 --at t_low=100u,1m

# SLOW EDGES
run slow --at vdip=0.8,0.9,1.0,1.2 --at t_edge=20u
