#!/usr/bin/env bash
# Install the Debian packages that Pifan builds and tests with, and check the EDA tools
set -euo pipefail

packages=(cmake g++ ninja-build make ccache libeigen3-dev libtomlplusplus-dev libcli11-dev catch2
          nlohmann-json3-dev zlib1g-dev libssl-dev libnlopt-dev libsuitesparse-dev gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done

if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: apt-get needs root to install ${missing[*]}" >&2
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q --no-install-recommends "${missing[@]}"
else
    echo "setup: every Debian package is installed"
fi

# Tools that the machine provides outside Debian's packages
for tool in ngspice sta yosys signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done

# Kit locations
for variable in PDK_ROOT FLOW_HOME; do
    if [ -z "${!variable:-}" ] || [ ! -d "${!variable}" ]; then
        echo "setup: \$$variable must name the kit folder" >&2
        exit 1
    fi
done
echo "setup: ngspice, sta, yosys and signoff found; PDK_ROOT and FLOW_HOME set"
