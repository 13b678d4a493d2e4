#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh  compiles and runs one sequencer testbench in Icarus
# ------------------------------------------------------------------------------
set -eu

# SEQ_MODEL_DIR points at another copy of the model, for runs outside the tree.
bench=$1
model_dir=${SEQ_MODEL_DIR:-model}
work=${SIGNOFF_DIR:-build/seq}
clock_gate=build/rtl/sg13g2_slgcp_1.v

mkdir -p "$work"
make -s rtl >&2
[ -f "$clock_gate" ] || { echo "missing $clock_gate" >&2; exit 1; }

case $bench in
    seq)
        top=seq_tb
        iverilog -g2012 -I "$model_dir" -s $top -o "$work/$top.vvp" \
            benches/seq/$top.sv rtl/rx_sequencer.sv "$clock_gate" "$model_dir/rx_model.sv" ;;
    seqreset)
        top=seq_reset_tb
        iverilog -g2012 -s $top -o "$work/$top.vvp" \
            benches/seq/$top.sv rtl/rx_sequencer.sv "$clock_gate" ;;
    *)
        echo "unknown bench $bench" >&2; exit 1 ;;
esac

vvp -n "$work/$top.vvp"
