#!/bin/bash
# Runs benches/dev/dll_cp_tb.sp at the given corners (default: tt ss_hot ff_cold), one after the other.
set -e
here=$(cd "$(dirname "$0")" && pwd)
run=${RUN_DIR:-/tmp/run_dll_cp}
pdk=${PDK_ROOT:-/opt/pdk}
corners=${*:-tt ss_hot ff_cold}

for corner in $corners; do
  dir=$run/$corner
  mkdir -p "$dir"
  cd "$dir"
  echo "osdi $pdk/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

  case $corner in
    tt)      models=7nm_TT.pm; temp=25;  params="vdd=0.7   res_scale=1.0 cap_scale=1.0 wire_scale=1.0 vt_sigma=0.01" ;;
    ss_hot)  models=7nm_SS.pm; temp=125; params="vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1.0 vt_sigma=0.01" ;;
    ff_cold) models=7nm_FF.pm; temp=-40; params="vdd=0.735 res_scale=0.8 cap_scale=0.8 wire_scale=1.0 vt_sigma=0.01" ;;
    *) echo "Error: unknown corner $corner" >&2; exit 1 ;;
  esac
  printf '.include %s\n.temp %s\n.param %s\n' "$pdk/asap7/models/ngspice/$models" "$temp" "$params" > header.sp

  # kit buffer for the OSDI models: devices renamed to N..., no W=
  # The extracted 1e-05 ohm resistors are raised to 10 mohm, because they stall the operating point and
  # shrink the transient step to femtoseconds.
  awk 'BEGIN{IGNORECASE=1} /^\.subckt/{p=($2 ~ /BUFx2_ASAP7_75t_R/)} p{print} /^\.ends/{p=0}' \
    "$pdk/asap7/netlist/asap7sc7p5t_28_R.sp" \
    | sed -E '/^[mM]/{s/^([mM])/N\1/; s/ W=[^ ]+//}' \
    | sed -E '/^[rR]/s/ 1e-05( |$)/ 0.01\1/' > kit.sp

  ngspice -b "$here/dll_cp_tb.sp" > log.txt 2>&1 || { echo "Error: ngspice failed at $corner, see $dir/log.txt"; exit 1; }
  if grep -qiE "timestep too small|simulation\(s\) aborted|could not|no such vector|^Error" log.txt; then
    echo "Error: failed analysis at $corner, see $dir/log.txt"
    exit 1
  fi
  echo "* corner $corner"
  grep -E "^[a-z_0-9]+ = " log.txt
done
