#!/usr/bin/env bash
# Runs the logic bench on each mutant of rtl/pdh_cal.sv in tests/mutants; every mutant must fail it.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$root/build/mutants
rm -rf "$work"
mkdir -p "$work"

survivors=0
errors=0
printf '%-20s %-10s %s\n' mutant result "bench figures"
for patch in "$root"/tests/mutants/*.patch; do
  name=$(basename "$patch" .patch)
  copy=$work/$name
  mkdir -p "$copy"
  cp -r "$root/rtl" "$root/benches" "$root/model" "$copy/"
  if ! patch -s -p1 -d "$copy" < "$patch"; then
    echo "mutants: $name does not apply" >&2
    exit 1
  fi
  if bash "$copy/benches/logic_bench.sh" > "$copy/bench.out" 2>&1; then
    status=0
  else
    status=$?
  fi
  failures=$(sed -n 's/^failures = //p' "$copy/bench.out")
  unknown=$(sed -n 's/^unknown_outputs = //p' "$copy/bench.out")
  # A mutant is caught only by the bench's own figures; a bench that printed none did not run.
  if [ -z "$failures" ] || [ -z "$unknown" ]; then
    result=ERROR
    errors=$((errors + 1))
  elif [ "$failures" != 0 ] || [ "$unknown" != 0 ]; then
    result=caught
  else
    result=SURVIVED
    survivors=$((survivors + 1))
  fi
  printf '%-20s %-10s failures %s, unknown outputs %s, exit %s\n' "$name" "$result" "${failures:--}" "${unknown:--}" "$status"
done
echo "surviving mutants = $survivors, mutants whose bench did not run = $errors"
[ "$survivors" -eq 0 ] && [ "$errors" -eq 0 ]
