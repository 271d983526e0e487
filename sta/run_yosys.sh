#!/usr/bin/env bash
# ============================================================
# run_yosys.sh  Check Yosys maps a design onto written Liberty
# ============================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${CUPRING_STA_DIR:-$root/build/sta}
script=$work/map_design.ys
log=$work/map_design.log
netlist=$work/small_design.mapped.v
cells=(sky130_fd_sc_hd__inv_2 sky130_fd_io__top_gpiov2)

# Set TMPDIR to /tmp to avoid an ABC hang seen in this environment.
export TMPDIR=/tmp

# Liberty files
if [[ $# -eq 0 ]]; then
  echo "run_yosys.sh: no Liberty files given" >&2
  exit 1
fi
libraries=()
for library in "$@"; do
  if [[ ! -f $library ]]; then
    echo "run_yosys.sh: missing Liberty file $library" >&2
    exit 1
  fi
  libraries+=("$(cd "$(dirname "$library")" && pwd)/$(basename "$library")")
done

# Script from template
liberty_files="${libraries[*]}"
liberty_args=""
for library in "${libraries[@]}"; do
  liberty_args+=" -liberty $library"
done
liberty_args=${liberty_args# }
mkdir -p "$work"
rm -f "$netlist"
template=$(<"$root/sta/map_design.ys")
template=${template//@LIBERTY_FILES@/"$liberty_files"}
template=${template//@LIBERTY_ARGS@/"$liberty_args"}
template=${template//@NETLIST@/"$netlist"}
printf '%s\n' "$template" >"$script"

# Mapping run
status=0
(cd "$root" && "${YOSYS:-yosys}" -q -l "$log" -s "$script") || status=$?

# Netlist checks
failures=0
if [[ $status -ne 0 ]]; then
  echo "run_yosys.sh: FAIL yosys exited with status $status, see $log"
  failures=$((failures + 1))
fi
if [[ ! -f $netlist ]]; then
  echo "run_yosys.sh: FAIL no mapped netlist $netlist"
  exit 1
fi
for cell in "${cells[@]}"; do
  count=$(grep -c -E "^[[:space:]]*$cell[[:space:]]" "$netlist" || true)
  if [[ $count -eq 0 ]]; then
    echo "run_yosys.sh: FAIL $netlist has no $cell instance"
    failures=$((failures + 1))
  fi
done
if grep -q -F '\$' "$netlist"; then
  echo "run_yosys.sh: FAIL generic cells left unmapped in $netlist:"
  grep -n -F '\$' "$netlist"
  failures=$((failures + 1))
fi
if grep -q -E '^[[:space:]]*cupring_padding_' "$netlist"; then
  echo "run_yosys.sh: FAIL ABC padding cells used in $netlist:"
  grep -n -E '^[[:space:]]*cupring_padding_' "$netlist"
  failures=$((failures + 1))
fi

if [[ $failures -ne 0 ]]; then
  exit 1
fi
echo "run_yosys.sh: PASS ${cells[*]} instantiated in $netlist"
