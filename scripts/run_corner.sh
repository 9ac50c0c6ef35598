#!/usr/bin/env bash
# one bench at one process corner, temperature and supply, through signoff sim
set -euo pipefail
bench=$1 process=$2 temp=$3 vdd=$4
case "$process" in
    tt) corner=tt ;;
    ss) corner=ss_cold ;;
    ff) corner=ff_hot ;;
    *) echo "unknown process corner $process (tt, ss or ff)" >&2; exit 2 ;;
esac
cd "$(dirname "$0")/.."
exec signoff sim "${CONFIG:-signoff/kitwienfll.toml}" "$bench" --corner "$corner" --at "temp=$temp" --at "vdd=$vdd"
