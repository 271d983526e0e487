#!/usr/bin/env bash
# ============================================================
# install-deps.sh  Debian packages the build and tests use
# ============================================================
set -euo pipefail

packages=(cmake g++ make ccache libeigen3-dev libgtest-dev tcl-dev nlohmann-json3-dev libssl-dev gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if ((${#missing[@]})); then
  echo "installing: ${missing[*]}"
  sudo_cmd=()
  [[ $(id -u) -eq 0 ]] || sudo_cmd=(sudo)
  "${sudo_cmd[@]}" apt-get update -qq
  DEBIAN_FRONTEND=noninteractive "${sudo_cmd[@]}" apt-get install -y -qq "${missing[@]}"
fi

# Tools of the machine, not from apt
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
