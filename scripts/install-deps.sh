#!/usr/bin/env bash
# Install the Debian packages that the build and the tests use, where missing
set -euo pipefail

packages=(cmake g++ make pkg-config rsync libgtest-dev libeigen3-dev nlohmann-json3-dev
          libtomlplusplus-dev libcli11-dev zlib1g-dev gnuplot-nox ccache)

missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if [ ${#missing[@]} -gt 0 ]; then
  echo "install: ${missing[*]}"
  sudo_cmd=""
  [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
  $sudo_cmd apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo_cmd apt-get install -y -qq "${missing[@]}"
else
  echo "install: all packages present"
fi

# tools found on the machine, not installed here
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/asap7" ] || { echo "install: PDK_ROOT does not hold asap7" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/asap7" ] || { echo "install: FLOW_HOME does not hold the asap7 platform" >&2; exit 1; }
