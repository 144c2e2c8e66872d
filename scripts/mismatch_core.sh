#!/usr/bin/env bash
# 20 fixed-seed mismatch samples of pa_core alone: replica-to-output current ratio error at tt
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/mismatch_core"
mkdir -p "$run"
cp "$root/scripts/spiceinit" "$run/.spiceinit"
result="$run/ratio_error.csv"
echo "seed,iq_out_ma,iq_rep_ma,ratio_error_pct" > "$result"

for seed in $(seq 1 20); do
  {
    echo "* core_mismatch sample $seed"
    "$root/scripts/kit_header.sh" tt mismatch
    echo ".option seed=$seed"
    sed -e '1d' -e "s|spice/|$root/spice/|" "$root/benches/core_mismatch.sp"
  } > "$run/sample_$seed.sp"
  (cd "$run" && ngspice -b "sample_$seed.sp" > "sample_$seed.log" 2>&1) || { echo "sample $seed: ngspice failed" >&2; exit 1; }
  line=$(grep -E '^(iq_out_ma|iq_rep_ma|ratio_error_pct) = ' "$run/sample_$seed.log" | awk '{print $3}' | paste -sd,)
  [ "$(echo "$line" | awk -F, '{print NF}')" = 3 ] || { echo "sample $seed: figures missing in $run/sample_$seed.log" >&2; exit 1; }
  echo "$seed,$line" >> "$result"
done

python3 - "$result" <<'PY'
import sys
import numpy as np
data = np.genfromtxt(sys.argv[1], delimiter=",", names=True)
error = data["ratio_error_pct"]
print(f"samples {error.size}: replica-to-output error mean {error.mean():+.2f} %, sigma {error.std(ddof=1):.2f} %, worst {error[np.argmax(abs(error))]:+.2f} %")
PY
