set -e
run() { tag=$1; shift; echo "== $tag $*"; python3 explore.py "$tag" "$@"; }
run vB MN1='[3,0.5]' MN2='[3,0.5]'
run vC MN1='[2,0.5]' MN2='[2,0.5]' K=8
run vD MP1='[6,4]' MP2='[6,4]'
run vE MPC1='[32,0.5]' MPC2='[32,0.5]'
run vF MNC1='[12,1]'
run vG MNC1='[8,2]'
