set -e
run() { tag=$1; shift; echo "== $tag $*"; python3 explore.py "$tag" "$@"; }
run vP MNC1='[6,2]' MNC2='[10,2]' MP1='[5,4]' MP2='[5,4]' MPC1='[32,0.5]' MPC2='[32,0.5]'
run vQ MNC1='[6,2]' MNC2='[10,2]' MP1='[5,4]' MP2='[5,4]'
run vR MNC1='[6,2]' MNC2='[8,2]' MP1='[5,4]' MP2='[5,4]' MPC1='[32,0.5]' MPC2='[32,0.5]'
