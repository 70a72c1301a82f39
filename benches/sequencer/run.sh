#!/bin/sh
# Icarus runs of the sequencer bench: the RTL, then the synthesised netlist on the kit's cell models.
set -eu
out=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$out"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

iverilog -g2012 -o "$out/rtl.vvp" rtl/volant_sequencer.sv benches/sequencer/volant_sequencer_tb.sv
vvp -n "$out/rtl.vvp" > "$out/rtl.log"

iverilog -g2012 -gno-specify -o "$out/gates.vvp" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  build/syn/volant_sequencer.v benches/sequencer/volant_sequencer_tb.sv 2> "$out/gates.build.log"
vvp -n "$out/gates.vvp" > "$out/gates.log"

# each run must end with its count; a run that stopped early counts as failing
total=0
for run in rtl gates; do
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$run.log")
  if [ -z "$count" ]; then
    echo "sequencer $run bench ended without a failure count" >&2
    exit 1
  fi
  grep '^FAIL' "$out/$run.log" >&2 || true
  total=$((total + count))
done
echo "failures = $total"
