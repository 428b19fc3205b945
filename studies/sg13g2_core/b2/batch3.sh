set -e
run() { tag=$1; shift; echo "== $tag $*"; python3 explore.py "$tag" "$@"; }
run vL MNC1='[6,2]' MNC2='[10,2]'
run vM MNC1='[12,4]' MNC2='[20,4]'
run vN MNC1='[16,8]' MNC2='[24,8]'
run vO MNC1='[8,2]' MNC2='[12,2]'
