#!/bin/sh
# Usage: benches/rate/run.sh [typ|slow|fast] [deck ...], from the project root after make netlists
set -e
corner=${1:-typ}
[ $# -gt 0 ] && shift
decks=${*:-core_lp shifted_lp core_hr shifted_hr reltol_lp reltol_hr}
root=$(pwd)
run=$root/build/rate/$corner
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
mkdir -p "$run"

case $corner in
  typ)  mos=mos_tt; pas=typ; temp=27;  vdd=1.20 ;;
  slow) mos=mos_ss; pas=wcs; temp=-40; vdd=1.08 ;;
  fast) mos=mos_ff; pas=bcs; temp=85;  vdd=1.32 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac

cat > "$run/header.sp" <<HEADER
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerRES.lib res_$pas
.lib $models/cornerCAP.lib cap_$pas
.temp $temp
.param vdd=$vdd
.param vddd=$vdd
.include cells.spice
.include $root/spice/vco_core.sp
HEADER

# cells without their .end lines
for cell in ring follower cascode lvlshift; do
  sed -e '/^\.end$/d' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' "$root/build/cells/$cell.spice"
done > "$run/cells.spice"

cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
cp "$root"/benches/rate/*.inc "$run/"

status=0
for deck in $decks; do
  cp "$root/benches/rate/$deck.sp" "$run/"
  if (cd "$run" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
     && ! grep -q -i -e "error" -e "too small" "$run/$deck.log"; then
    echo "$deck ($corner):"
  else
    echo "$deck ($corner): FAILED, see $run/$deck.log"
    status=1
  fi
  grep -e "^sim_us" -e "^vring_p_v =" -e "_ring_mhz =" -e "^Total iterations" -e "^Transient iterations" \
       -e "^Transient timepoints" -e "^Transient analysis time" "$run/$deck.log" | sed 's/^/  /'
done
exit $status
