set -e
run() { tag=$1; shift; echo "== $tag $*"; python3 explore.py "$tag" "$@"; }
run vH MN1='[3,0.5]' MN2='[3,0.5]' MNC1='[8,8]' MNC2='[12,8]'
run vI MN1='[3,0.5]' MN2='[3,0.5]' MNC1='[6,4]' MNC2='[10,4]'
run vJ MNC1='[8,8]' MNC2='[12,8]'
run vK MN1='[3,0.5]' MN2='[3,0.5]' K=8 MNC1='[6,4]' MNC2='[10,4]'
