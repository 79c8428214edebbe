#!/bin/sh
# Logic testbench refusals of missing and wrong corner sets
# usage: test_logic_bench_files.sh BENCH MODEL_CASES
bench=$1
cases=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Expect an exit status and no figures on stdout
expect() {
  want=$1
  what=$2
  shift 2
  "$@" >"$work/out" 2>"$work/err"
  status=$?
  if [ "$status" -eq "$want" ] && ! grep -q ' = ' "$work/out"; then
    echo "logic_bench_files: ok   $what (status $status: $(tail -n 1 "$work/err"))"
  else
    echo "logic_bench_files: FAIL $what (status $status, want $want and no figures)"
    failed=1
  fi
}

expect 1 "no corner sets" "$bench" --params-dir "$work/none"

# Two corner sets present, ff_cold missing
mkdir -p "$work/two"
for corner in tt ss_hot; do
  sed "s/^corner = .*/corner = $corner/" "$cases/synthetic.params" >"$work/two/params_$corner.txt"
done
expect 1 "ff_cold set missing" "$bench" --params-dir "$work/two"

# A set whose corner key names another corner
cp "$work/two/params_tt.txt" "$work/two/params_ff_cold.txt"
expect 1 "ff_cold file holding the tt set" "$bench" --params-dir "$work/two"

# A garbled line
sed "s/^corner = .*/corner = ff_cold/; s/^pfd_reset_s = .*/pfd_reset_s = fast/" "$cases/synthetic.params" >"$work/two/params_ff_cold.txt"
expect 1 "ff_cold set with a garbled value" "$bench" --params-dir "$work/two"

expect 2 "unknown option" "$bench" --corner tt

exit $failed
