#!/bin/sh
# run_logic_bench: tests/logic_bench.sv on rtl/petac_sar.sv in Icarus
# Figures only from a run that finished; output in $SIGNOFF_DIR, else build/logic/.

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

if ! iverilog -g2012 -Wall -s logic_bench -o "$out/logic_bench.vvp" \
        rtl/petac_sar.sv tests/logic_bench.sv > "$out/logic_bench_compile.log" 2>&1; then
    cat "$out/logic_bench_compile.log" >&2
    echo "logic bench: compile failed" >&2
    exit 1
fi

if ! vvp -n "$out/logic_bench.vvp" > "$out/logic_bench.log" 2>&1; then
    tail -n 20 "$out/logic_bench.log" >&2
    echo "logic bench: vvp failed" >&2
    exit 1
fi

# the figures are the last two lines, and nothing may follow them
if ! tail -n 2 "$out/logic_bench.log" | head -n 1 | grep -q '^failures = [0-9][0-9]*$' ||
   ! tail -n 1 "$out/logic_bench.log" | grep -q '^checks = [0-9][0-9]*$'; then
    tail -n 20 "$out/logic_bench.log" >&2
    echo "logic bench: the run did not end with its figures" >&2
    exit 1
fi

cat "$out/logic_bench.log"
