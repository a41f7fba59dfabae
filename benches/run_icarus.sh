#!/usr/bin/env bash
# usage: bash benches/run_icarus.sh BENCH, from the project's root with SIGNOFF_DIR set
set -euo pipefail

bench=${1:?usage: run_icarus.sh BENCH}
run_dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
limit=${ICARUS_TIME_LIMIT:-900}

case $bench in
    seq_reset)
        sources=(rtl/daylong_sequencer.sv)
        figures=(unknown_outputs x_bits z_bits) ;;
    seq_bench)
        sources=(rtl/daylong_sequencer.sv rtl/daylong_model.sv)
        figures=(failures max_refresh_interval_us reads_checked) ;;
    *)
        echo "run_icarus.sh: no bench named $bench" >&2
        exit 2 ;;
esac

mkdir -p "$run_dir"
log=$run_dir/vvp.log

# compile
if ! iverilog -g2012 -Wall -Wno-timescale -s "$bench" -o "$run_dir/$bench.vvp" \
        "benches/$bench.sv" "${sources[@]}" 2> "$run_dir/iverilog.log"; then
    cat "$run_dir/iverilog.log" >&2
    echo "run_icarus.sh: $bench did not compile" >&2
    exit 1
fi
cat "$run_dir/iverilog.log" >&2

# run; -n turns a $stop into the end of the run, which the checks below then fail
status=0
(cd "$run_dir" && timeout "$limit" vvp -n "$bench.vvp" < /dev/null) > "$log" 2>&1 || status=$?
cat "$log"

if [ "$status" -eq 124 ]; then
    echo "run_icarus.sh: $bench timed out after $limit s" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "run_icarus.sh: vvp exited with $status" >&2
    exit 1
fi
if grep -Eq '^(ERROR|FATAL)|^.*: \$stop called' "$log"; then
    echo "run_icarus.sh: $bench reported an error" >&2
    exit 1
fi
if ! grep -Eq '\$finish called' "$log"; then
    echo "run_icarus.sh: $bench ended without \$finish" >&2
    exit 1
fi

# every figure exactly once, as a plain number
for figure in "${figures[@]}"; do
    count=$(grep -Ec "^$figure = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?\$" "$log" || true)
    if [ "$count" -ne 1 ]; then
        echo "run_icarus.sh: figure $figure printed $count times, expected once" >&2
        exit 1
    fi
done
