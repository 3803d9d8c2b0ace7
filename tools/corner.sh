#!/usr/bin/env bash
# writes corner.spice and .spiceinit into the current folder for a design bench
# usage: corner.sh PROCESS VDD TEMP [PASSIVE]
#   PROCESS is tt, ss or ff, PASSIVE typ, wcs or bcs (by default typ with tt, wcs with ss, bcs with ff)
set -euo pipefail
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: corner.sh PROCESS VDD TEMP [PASSIVE]" >&2; exit 1; }
process=$1 vdd=$2 temp=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
[ -d "$models" ] || { echo "corner.sh: no kit models in $models" >&2; exit 1; }

case $process in
  tt) passive=typ ;;
  ss) passive=wcs ;;
  ff) passive=bcs ;;
  *) echo "corner.sh: unknown process $process" >&2; exit 1 ;;
esac
passive=${4:-$passive}
case $passive in
  typ|wcs|bcs) ;;
  *) echo "corner.sh: unknown passive corner $passive" >&2; exit 1 ;;
esac

# diodes follow the devices, and rppd, cap_cmim and hbt the passive corner
cat > corner.spice <<END
* $process, passives $passive, $vdd V, $temp C
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerMOShv.lib mos_$process
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.lib $models/cornerHBT.lib hbt_$passive
.lib $models/cornerDIO.lib dio_$process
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
