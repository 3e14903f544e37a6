#!/usr/bin/env bash
# model header for the block benches: tools/header.sh CORNER [TEMP]
# corners follow signoff/andonreset.limits.toml and signoff/andonreset_skew.toml; signoff builds its own header for sign-off runs
set -euo pipefail
kit=$PDK_ROOT/sky130A/libs.tech/combined
case $1 in
    tt)      process=tt; res=typical; cap=typical; temp=27; vdd=1.8 ;;
    ss_cold) process=ss; res=high;    cap=high;    temp=0;  vdd=1.62 ;;
    ff_hot)  process=ff; res=low;     cap=low;     temp=70; vdd=1.98 ;;
    sf_rchigh) process=sf; res=high;  cap=high;    temp=27; vdd=1.8 ;;
    sf_rclow)  process=sf; res=low;   cap=low;     temp=27; vdd=1.8 ;;
    fs_rchigh) process=fs; res=high;  cap=high;    temp=27; vdd=1.8 ;;
    fs_rclow)  process=fs; res=low;   cap=low;     temp=27; vdd=1.8 ;;
    *) echo "unknown corner $1" >&2; exit 1 ;;
esac
temp=${2:-$temp}
fet=$process
[ "$res" = typical ] && rpar=nom || rpar=$res
[ "$cap" = typical ] && cpar=nom || cpar=$cap
cat <<H
* $1 $temp C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$rpar.spice
.include $kit/continuous/parameters_cap_$cpar.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/res_${res}__cap_${cap}.spice
.include $kit/rescap/res_${res}__cap_${cap}__lin.spice
.temp $temp
.param vdd=$vdd
H
