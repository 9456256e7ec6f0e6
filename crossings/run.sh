#!/usr/bin/env bash
# Crossing runs
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/estra-crossings.toml
corners="fast_hot_low_supply slow_devices_low_passives fast_devices_high_passives"
benches="opamp_gain trim startup startup_dead stability hd3 noise"
summary=build/crossings/summary.txt

# stretch rows and rows of fewer corners are printed but gate nothing here
informational=$(python3 -c '
import tomllib
limits = tomllib.load(open("signoff/estra.limits.toml", "rb"))
print("|".join(row["name"] for row in limits["spec"] if row.get("stretch") or "corners" in row))')
mkdir -p build/crossings
: > "$summary"
status=0

# run the crossings side by side, one process each, each bench after another within it
run_corner() {
  local corner=$1 part=build/crossings/summary-$1.txt bad=0
  : > "$part"
  for bench in $benches; do
    echo "crossings: $bench at $corner" >&2
    out=build/crossings/$bench-$corner
    # signoff sim exits 1 when any printed row misses, stretch rows and rows of fewer corners too,
    # so a run is judged by its rows below: none printed, or one not measured, fails
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$out" > "$out.txt" 2>&1 || true
    grep -E '^row ' "$out.txt" | sed "s/^/$bench: /" >> "$part"
    grep -qE '^row ' "$out.txt" || { echo "$bench: no row printed at $corner" >> "$part"; bad=1; }
  done
  return $bad
}

# HD3 with codes 0 and 15 where the switches are weakest and strongest
run_codes() {
  local corner=$1 part=build/crossings/summary-hd3_code-$1.txt bad=0
  : > "$part"
  echo "crossings: hd3 at codes 0 and 15, $corner" >&2
  out=build/crossings/hd3_code-$corner
  signoff sim "$config" hd3_code --corner "$corner" --at code=0,15 -j 1 --out "$out" > "$out.txt" 2>&1 || bad=1
  grep -E '^hd3_code ' "$out.txt" | awk '!seen[$0]++' >> "$part" || { echo "hd3_code: no figure at $corner" >> "$part"; bad=1; }
  awk '/^hd3_code /{for(i=1;i<=NF;i++) if($i ~ /^hd3_dbc=/){split($i,a,"=");v=a[2]+0; if(v>-66) bad=1}} END{exit bad}' "$out.txt" || { echo "hd3_code: missed -66 dBc at $corner" >> "$part"; bad=1; }
  return $bad
}

pids=()
for corner in $corners; do run_corner "$corner" & pids+=($!); done
for corner in slow_cold fast_hot; do run_codes "$corner" & pids+=($!); done
for pid in "${pids[@]}"; do wait "$pid" || status=1; done

# the summary in a fixed order, whatever order the processes ended in
for corner in $corners; do cat "build/crossings/summary-$corner.txt" >> "$summary"; done
for corner in slow_cold fast_hot; do cat "build/crossings/summary-hd3_code-$corner.txt" >> "$summary"; done

# show every miss, then judge the binding rows alone
misses=$(grep -E 'missed|not measured|no row|no figure' "$summary" || true)
binding=$(printf '%s\n' "$misses" | grep -vE "row ($informational)," | grep -v '^$' || true)
printf '%s\n' "$misses" | grep -v '^$' | sed 's/^/  /' || true
grep -cE 'met on' "$summary" | sed 's/^/rows met: /'
if [ -n "$binding" ]; then
  echo "binding rows missed at a crossing:"
  printf '%s\n' "$binding"
  status=1
else
  echo "every binding row met at every crossing; the misses above are stretch rows or rows of fewer corners"
fi
exit $status
