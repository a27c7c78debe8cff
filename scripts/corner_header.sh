#!/usr/bin/env bash
# Corner header for block benches
# Writes the kit's model includes for one corner of the specification, in the
# same order that signoff uses, so that a block bench sees the same models.
set -euo pipefail
corner=${1:?usage: corner_header.sh tt|ss_cold|ff_hot}
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit="$PDK_ROOT/sky130A/libs.tech/combined"

# Map corner to process, supply, temperature and passives
case "$corner" in
  tt)      process=tt; vdd=1.8;  temp=27;  rescap=res_typical__cap_typical; res=nom;  cap=nom ;;
  ss_cold) process=ss; vdd=1.62; temp=-40; rescap=res_high__cap_high;       res=high; cap=high ;;
  ff_hot)  process=ff; vdd=1.98; temp=85;  rescap=res_low__cap_low;         res=low;  cap=low ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
[ -d "$kit" ] || { echo "corner_header.sh: no kit at $kit" >&2; exit 2; }

cat <<HEADER
* corner $corner: $process, $vdd V, $temp C, res $res, cap $cap
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER
