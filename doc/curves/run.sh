#!/usr/bin/env bash
# Kept out of CI. The runs land in build/curves, which doc/plot_curves.py reads.
set -euo pipefail
cd "$(dirname "$0")/../.."
config=doc/curves/stavra_curves.toml
corners=tt,ss_cold,ff_hot

run() {
  local bench=$1; shift
  echo "== signoff sim $config $bench $* -j 2 --out build/curves/$bench" | tee "build/curves/$bench.log"
  signoff sim "$config" "$bench" "$@" -j 2 --out "build/curves/$bench" 2>&1 | tee -a "build/curves/$bench.log"
}

rm -rf build/curves
mkdir -p build/curves
git describe --always --dirty > build/curves/commit

run model --corner "$corners"
run supply --corner "$corners"
run trim_transfer --corner tt
run startup --corner "$corners"
run stability --corner "$corners" --at iload=0,10u,100u --at cload=1p,20p,100p
run psrr_ac --corner "$corners" --at cload=1p,20p
run supply_step --corner "$corners" --at cload=1p,20p
run load_step --corner "$corners" --at cload=1p,20p
run noise --corner tt
run wake --corner "$corners"
run brownout --corner tt --at vdip=0,0.8,1.2,1.4,1.45,1.5,1.6
run modes --corner "$corners"
