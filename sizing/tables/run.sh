#!/bin/sh
# Runs the table decks at every corner, one ngspice at a time, and writes one raw table per corner and device to $1.
set -e
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: run.sh TABLE_DIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/run" "$out"/*.txt
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
test -f "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" || { echo "no .spiceinit under PDK_ROOT=$PDK_ROOT"; exit 1; }

corners=$(python3 "$here/../../check/config.py" corners) || { echo "cannot read the corners"; exit 1; }

# simulate DECK CORNER TEMP PROCESS RES CAP DEVICE: one run in its own folder
simulate() {
  deck=$1 corner=$2 temp=$3 process=$4 res=$5 cap=$6 device=$7
  folder="$out/run/$corner/${deck}_$device"
  mkdir -p "$folder"
  cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
  echo "set num_threads=1" >> "$folder/.spiceinit"
  model=sg13_hv_nmos pol=1
  [ "$device" = pmos ] && model=sg13_hv_pmos pol=-1
  sed -e "s/mos_tt/mos_$process/" -e "s/res_typ/res_$res/" -e "s/cap_typ/cap_$cap/" \
    -e "s/^\.temp 27\$/.temp $temp/" -e "s/sg13_hv_nmos/$model/g" -e "s/^\.param pol=1\$/.param pol=$pol/" \
    "$here/$deck.cir" > "$folder/$deck.cir"
  if ! (cd "$folder" && ngspice -b "$deck.cir" < /dev/null > ngspice.log 2>&1); then
    echo "ngspice failed on $folder/$deck.cir"; tail -n 5 "$folder/ngspice.log"; exit 1
  fi

  # ngspice reports failed control commands but still exits 0
  if grep -q -i 'error' "$folder/ngspice.log"; then
    echo "errors in $folder/ngspice.log"; grep -i 'error' "$folder/ngspice.log" | head -n 5; exit 1
  fi
}

# header LIBRARY: first lines of a raw table
header() {
  printf 'corner %s\ntemp %s\nlib %s\n' "$name" "$temp" "$1"
}

while read -r name process temp res cap; do
  echo "tables at $name"

  for device in nmos pmos; do
    for deck in mos_dc mos_gds mos_caps; do
      simulate $deck "$name" "$temp" "$process" "$res" "$cap" $device
    done
  done
  simulate follower "$name" "$temp" "$process" "$res" "$cap" both
  simulate passives "$name" "$temp" "$process" "$res" "$cap" both

  # raw tables
  run="$out/run/$name"
  for device in nmos pmos; do
    { header "mos_$process"
      echo "device sg13_hv_$device"
      cat "$run/mos_dc_$device/idvg.txt" "$run/mos_gds_$device/gds.txt" \
        "$run/mos_caps_$device/caps.txt" "$run/follower_both/follower_$device.txt"
    } > "$out/${name}_$device.txt"
  done
  { header "res_$res"; echo "device rppd"; cat "$run/passives_both/rppd.txt"; } > "$out/${name}_rppd.txt"
  { header "cap_$cap"; echo "device cap_cmim"; cat "$run/passives_both/cmim.txt"; } > "$out/${name}_cmim.txt"
done <<EOF
$corners
EOF
