#!/bin/sh
# Runs every review deck, one ngspice at a time, with logs in $1 (default /tmp/nave-ladder-review).
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-/tmp/nave-ladder-review}
mkdir -p "$work"
cd "$work"

# kit set-up
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
echo "set num_threads=1" >> .spiceinit
cp "$here/quads.inc" .
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

corners=$(python3 "$here/../../check/config.py" corners) || { echo "cannot read the corners"; exit 1; }

# case 1, transconductor at tt and ss_cold, follower at every corner
ngspice -b "$here/case1_transconductor.cir" > case1_transconductor_tt.log 2>&1
set -- $(echo "$corners" | grep '^ss_cold ')
[ "$1" = ss_cold ] || { echo "no corner ss_cold"; exit 1; }
sed -e "s/mos_tt/mos_$2/" -e "s/^\.temp 27/.temp $3/" \
  "$here/case1_transconductor.cir" > transconductor_ss_cold.cir
ngspice -b transconductor_ss_cold.cir > case1_transconductor_ss_cold.log 2>&1
while read -r name process temp res cap; do
  sed -e "s/mos_tt/mos_$process/" -e "s/^\.temp 27/.temp $temp/" \
    "$here/case1_follower.cir" > "follower_$name.cir"
  ngspice -b "follower_$name.cir" < /dev/null > "case1_follower_$name.log" 2>&1
done <<EOF
$corners
EOF

# case 2, passives at each corner section, then the ladder
for section in typ wcs bcs; do
  sed -e "s/res_typ/res_$section/" -e "s/cap_typ/cap_$section/" \
    "$here/case2_passives.cir" > "passives_$section.cir"
  ngspice -b "passives_$section.cir" > "case2_passives_$section.log" 2>&1
done
ngspice -b "$here/case2_ladder.cir" > case2_ladder.log 2>&1

# case 3
ngspice -b "$here/case3_differentiator.cir" > case3_differentiator.log 2>&1
