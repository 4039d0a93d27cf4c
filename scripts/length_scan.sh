#!/usr/bin/env bash
# Probe the long-channel sizes at which ngspice aborts on the kit's 1.8 V models, under signoff's
# .spiceinit with the model check on. Prints one ABORT line for each device, corner, temperature,
# width and length that ngspice refuses, and stops on any run that neither ran nor aborted.
set -euo pipefail
work=${1:-build/length_scan}
python=${PYTHON:-.venv/bin/python}

# TOOLS AND KIT
command -v ngspice >/dev/null || { echo "length_scan: ngspice is not on PATH" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "length_scan: PDK_ROOT is not set" >&2; exit 1; }
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$library" ] || { echo "length_scan: kit library missing: $library" >&2; exit 1; }
mkdir -p "$work"
"$python" -c 'from isoplate import models; print(models.spiceinit(model_check=True), end="")' > "$work/.spiceinit" \
  || { echo "length_scan: $python cannot import isoplate" >&2; exit 1; }

# ngspice leaves bsim4v5.out where a model check fails, so run inside the work folder
cd "$work"
export SPICE_USERINIT_DIR=$PWD
for device in nfet pfet; do
  for corner in ss ff tt sf fs; do
    for temp in -40 125; do
      for width in 0.42 1 5; do
        for length in 16 16.5 17 18 19 20 20.2; do
          deck="${device}_${corner}_${temp}_${width}_${length}.sp"
          cat > "$deck" <<DECK
* length scan ${device} ${corner} ${temp} C w=${width} l=${length}
.lib $library ${corner}
.temp ${temp}
X1 d g 0 0 sky130_fd_pr__${device}_01v8 w=${width} l=${length}
Vd d 0 0.1
Vg g 0 1.62
.control
op
print i(Vd)
.endc
.end
DECK
          output=$(ngspice -b "$deck" 2>&1 || true)
          if grep -qE "Fatal|could not find a valid modelname" <<<"$output"; then
            echo "ABORT $device $corner T=$temp W=$width L=$length"
          elif ! grep -q "i(vd) = " <<<"$output"; then
            echo "length_scan: $deck neither ran nor aborted:" >&2
            tail -n 20 <<<"$output" >&2
            exit 1
          fi
        done
      done
    done
  done
done
