#!/usr/bin/env bash
# Install the Debian packages that otpole builds with
set -euo pipefail

packages=(cmake g++ make ccache libeigen3-dev libgtest-dev libtomlplusplus-dev zlib1g-dev gnuplot-nox)

# list what is missing
missing=()
for package in "${packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done

# install it once
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: root is needed to install packages" >&2
    exit 1
  fi
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
else
  echo "setup: every package is installed"
fi

# check the tools that come with the machine
for tool in ngspice magic netgen sta yosys signoff gnuplot; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH" >&2
    exit 1
  fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "setup: the sky130A kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi
echo "setup: tools and kit found"
