#!/usr/bin/env bash
# Model lines of the kit for ngspice runs outside signoff: kit_header.sh tt|slow_cold|slow_hot|fast_cold [mismatch]
set -euo pipefail
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
corner=${1:-tt}
suffix=${2:+_mismatch}

case "$corner" in
  tt)        process=tt; passive=typ; vdd=2.5;   vddd=1.2;  temp=27 ;;
  slow_cold) process=ss; passive=wcs; vdd=2.375; vddd=1.14; temp=-40 ;;
  slow_hot)  process=ss; passive=wcs; vdd=2.375; vddd=1.14; temp=105 ;;
  fast_cold) process=ff; passive=bcs; vdd=2.625; vddd=1.26; temp=-40 ;;
  *) echo "kit_header.sh: unknown corner $corner" >&2; exit 2 ;;
esac

dio=$process
[ "$dio" = tt ] || [ "$dio" = ss ] || [ "$dio" = ff ] || dio=tt
cat <<LINES
.lib $models/cornerMOSlv.lib mos_$process$suffix
.lib $models/cornerMOShv.lib mos_$process$suffix
.lib $models/cornerRES.lib res_$passive$suffix
.lib $models/cornerCAP.lib cap_$passive$suffix
.lib $models/cornerHBT.lib hbt_$passive$suffix
.lib $models/cornerDIO.lib dio_$dio
.include $models/sg13g2_bondpad.lib
.temp $temp
.param vdd=$vdd vddd=$vddd
LINES
