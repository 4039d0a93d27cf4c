#!/usr/bin/env bash
# Probe the long-channel sizes at which ngspice aborts on the kit's 1.8 V models.
# Prints one ABORT line for each device, corner, temperature, width and length that fails.
set -u
work=${1:-build/length_scan}
mkdir -p "$work"

# ngspice leaves bsim4v5.out where a model check fails, so run inside the work folder
cd "$work"
for device in nfet pfet; do
  for corner in ss ff tt sf fs; do
    for temp in -40 125; do
      for width in 0.42 1 5; do
        for length in 16 16.5 17 18 19 20.2; do
          deck="${device}_${corner}_${temp}_${width}_${length}.sp"
          cat > "$deck" <<DECK
* length scan ${device} ${corner} ${temp} C w=${width} l=${length}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ${corner}
.temp ${temp}
X1 d g 0 0 sky130_fd_pr__${device}_01v8 w=${width} l=${length}
Vd d 0 0.1
Vg g 0 1.62
.control
set num_threads=1
op
print i(Vd)
.endc
.end
DECK
          if ngspice -b "$deck" 2>&1 | grep -q Fatal; then
            echo "ABORT $device $corner T=$temp W=$width L=$length"
          fi
        done
      done
    done
  done
done
