#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

work=build/slips
rm -rf "$work"
mkdir -p "$work"
[ $# -gt 0 ] || { echo "no slip patches given" >&2; exit 1; }

# Each slip runs on its own copy of the logic and its benches. A slip is caught when the bench prints a
# failure or an unknown output. A copy that will not patch, or a bench that stops without its figures, stops
# the run, because neither says anything about the bench.
printf '| slip | result | failures | wrong code, CLIP or DONE | protocol errors | unknown outputs |\n' > "$work/table.md"
printf '|---|---|---|---|---|---|\n' >> "$work/table.md"
missed=0
for patch in "$@"; do
    name=$(basename "$patch" .patch)
    copy=$work/$name
    mkdir -p "$copy/benches"
    cp -r rtl "$copy/"
    cp -r benches/logic "$copy/benches/"
    patch -s -p1 -d "$copy" < "$patch" || { echo "$patch does not apply" >&2; exit 1; }

    env -u SIGNOFF_DIR bash "$copy/benches/logic/run.sh" > "$copy/run.log" 2>&1
    if [ "$(grep -cE '^(failures|unknown_outputs) = [0-9]+$' "$copy/run.log")" -ne 3 ]; then
        tail -n 20 "$copy/run.log"
        echo "the bench stopped without its figures on $name" >&2
        exit 1
    fi
    failures=$(grep -E '^failures = [0-9]+$' "$copy/run.log" | awk '{sum += $3} END {print sum + 0}')
    unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$copy/run.log" | awk '{sum += $3} END {print sum + 0}')
    results=$(grep -cE '^FAIL gain [0-9.]+, .*: (CODE|DONE|CLIP) ' "$copy/run.log")
    protocol=$(grep -E '^FAIL gain [0-9.]+, [0-9]+ protocol errors$' "$copy/run.log" | awk '{sum += $4} END {print sum + 0}')
    if [ "$failures" -gt 0 ] || [ "$unknown" -gt 0 ]; then
        result=caught
    else
        result=missed
        missed=$((missed + 1))
    fi
    printf '| %s | %s | %s | %s | %s | %s |\n' "$name" "$result" "$failures" "$results" "$protocol" "$unknown" \
        >> "$work/table.md"
done
cat "$work/table.md"
echo "slips missed = $missed"
