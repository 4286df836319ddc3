#!/usr/bin/env bash
# Second review, case 5: altr_tap_1 in row 1 under the kit's tap cell in the flipped row 2, and two
# controls; Magic extracts each and reports which node each n+ tap lands on. Runs in build/case5.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
PYTHONPATH="$root/src" python3 -m altrow.cli build --templates src --cells altr_tap_1 --no-mag
mkdir -p build/case5
cd build/case5
ROOT="$root" python3 "$root/doc/case5/place.py"
rc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
magic -dnull -noconsole -rcfile "$rc" "$root/doc/case5/extract.tcl" > extract.log 2>&1
magic -dnull -noconsole -rcfile "$rc" "$root/doc/case5/probe.tcl" > probe.log 2>&1
grep -h '^\.subckt' case5_*_hier.spice
grep '^PROBE' probe.log
grep -h 'electrically shorted' extract.log | sort -u
