#!/usr/bin/env bash
# writes corner.spice and .spiceinit into the current folder for a design bench
# usage: corner.sh PROCESS VDD TEMP   (process tt, ss or ff)
set -euo pipefail
process=$1 vdd=$2 temp=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
[ -d "$models" ] || { echo "corner.sh: no kit models in $models" >&2; exit 1; }

case $process in
  tt) passive=typ diode=tt ;;
  ss) passive=wcs diode=ss ;;
  ff) passive=bcs diode=ff ;;
  *) echo "corner.sh: unknown process $process" >&2; exit 1 ;;
esac

cat > corner.spice <<END
* $process, $vdd V, $temp C
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$passive
.lib $models/cornerDIO.lib dio_$diode
.include $models/sg13g2_esd.lib
.temp $temp
.param vdd=$vdd
END

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set norefvalue"
  for file in "$osdi"/*.osdi; do echo "osdi $file"; done
} > .spiceinit
