#!/usr/bin/env bash
# ============================================================
# run_sta.sh  Check written Liberty loads cleanly in OpenSTA
# ============================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
log_dir=${CUPRING_STA_DIR:-$root/build/sta}
log=$log_dir/read_liberty.log

# Liberty files
if [[ $# -eq 0 ]]; then
  echo "run_sta.sh: no Liberty files given" >&2
  exit 1
fi
for library in "$@"; do
  if [[ ! -f $library ]]; then
    echo "run_sta.sh: missing Liberty file $library" >&2
    exit 1
  fi
done

# Timing run
mkdir -p "$log_dir"
status=0
CUPRING_LIBS="$*" "${STA:-sta}" -no_init -no_splash -exit "$root/sta/read_liberty.tcl" \
  >"$log" 2>&1 || status=$?
cat "$log"

# Log checks
failures=0
if [[ $status -ne 0 ]]; then
  echo "run_sta.sh: FAIL sta exited with status $status"
  failures=$((failures + 1))
fi
if grep -q -i -E 'warning|error' "$log"; then
  echo "run_sta.sh: FAIL warnings or errors in $log:"
  grep -n -i -E 'warning|error' "$log"
  failures=$((failures + 1))
fi
if ! grep -q '^cupring: path delay = ' "$log"; then
  echo "run_sta.sh: FAIL no 'cupring: path delay =' line in $log"
  failures=$((failures + 1))
fi

if [[ $failures -ne 0 ]]; then
  exit 1
fi
echo "run_sta.sh: PASS $(grep '^cupring: path delay = ' "$log")"
