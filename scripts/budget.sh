#!/usr/bin/env bash
# ============================================================
# budget.sh  Wall time of each CI step, from a clean build
# ============================================================
# usage: bash scripts/budget.sh   (in a fresh clone; prints a table for doc/budget.rst)
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/budget
rm -rf build
mkdir -p "$out"

step() {
  local name=$1
  shift
  local start=$(date +%s.%N)
  "$@" > "$out/$name.txt" 2>&1
  local end=$(date +%s.%N)
  awk -v name="$name" -v start="$start" -v end="$end" 'BEGIN { printf "%-28s %8.1f s\n", name, end - start }' |
    tee -a "$out/steps.txt"
}

step build     make build
step lib       build/cmake/cupring flows/characterise.tcl tt config/cells.ci
step ctest     ctest --test-dir build/cmake -j 2
step signoff   signoff run signoff/cupring.toml

# Decks of the characterisation
grep -E 'done in' "$out/lib.txt" | sed 's/^ *//'
echo "commit $(git rev-parse --short HEAD), $(nproc) cores visible, $(ngspice -v 2>&1 | grep -m1 -o 'ngspice-[0-9]*')"
