#!/usr/bin/env bash
# Installs what the project uses on a fresh machine of the chip kind: Debian packages that may be
# missing, and the Python environment in .venv. The EDA tools and the kit come with the image.
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages
missing=()
command -v make >/dev/null || missing+=(make)
command -v stdbuf >/dev/null || missing+=(coreutils)
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Tools of the image
for tool in ngspice klayout magic netgen signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH; it comes with the chip machine image and cannot be installed here" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice" ]; then
    echo "setup: the kit ihp-sg13g2 is not under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# Python environment
python3 -m venv .venv
.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
