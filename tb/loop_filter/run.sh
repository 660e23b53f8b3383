#!/usr/bin/env bash
# usage: run.sh [build_dir] [loop_filter | lock_logic]
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
build="${1:-$(mktemp -d)}"
bench="${2:-loop_filter}"
mkdir -p "$build"

case "$bench" in
  loop_filter) sources=("$root/rtl/pll_pkg.sv" "$here/tb_loop_filter.sv" "$root/rtl/loop_filter.sv") ;;
  lock_logic)  sources=("$root/rtl/pll_pkg.sv" "$here/tb_lock_logic.sv" "$root/tb/cosim/lock_logic.sv" "$root/rtl/loop_filter.sv") ;;
  *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

# the rtl has no timescale of its own and takes the bench's
iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_$bench.vvp" "${sources[@]}"

cd "$build"
vvp -n "tb_$bench.vvp"
