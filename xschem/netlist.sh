#!/usr/bin/env bash
# Leaf cell netlister
set -euo pipefail

declare -A PORTS=(
  [vtoi]="vctrl iref vbn tailb boost park parkb vdd vss"
  [replica_bias]="vbn iref vbp vbpo rep repf park parkb vdd vss"
  [delay_cell]="inp inn outp outn vbn vbp park parkb vdd vss"
  [gm_cell]="inp inn sum dump vbn vbp iref parkb vdd vss"
  [combiner]="sum dump ref iref parkb vdd vss"
  [current_amp]="sum dump ref a b iref parkb vdd vss"
  [i2cmos]="a b clk iref park parkb vdd vss"
  [park_delay]="pd park parkb boost vdd vss"
  [duty_loop]="clk a b iref park parkb vdd vss"
)

fail() {
  echo "netlist.sh: $*" >&2
  exit 1
}

# check arguments
[[ $# -eq 2 ]] || fail "usage: netlist.sh CELL OUTPUT_FOLDER"
cell=$1
[[ -n ${PORTS[$cell]+set} ]] || fail "unknown cell '$cell' (known: ${!PORTS[*]})"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
schematic=$here/$cell.sch
[[ -f $schematic ]] || fail "schematic $schematic not found"

# check tools and kit
command -v xschem > /dev/null || fail "xschem not found on PATH"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[[ -f $rcfile ]] || fail "kit xschemrc $rcfile not found"

# prepare folders
mkdir -p "$HOME/.xschem" "$2"
outdir=$(cd "$2" && pwd)
netlist=$outdir/$cell.spice
rm -f "$netlist"

# run xschem
# The kit's xschemrc sources files from $PDK_ROOT/$PDK, and a wrong PDK makes it stop half read
# while xschem still exits 0, so PDK is pinned here. Only the last --tcl option is applied, so
# both settings share one.
echo "netlisting $cell"
if ! log=$(PDK=ihp-sg13g2 xschem --pipe -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$outdir" -N "$cell.spice" "$schematic" < /dev/null 2>&1); then
  echo "$log" >&2
  fail "xschem failed on $cell"
fi
if grep -qi "error" <<< "$log"; then
  echo "$log" >&2
  fail "xschem reported an error on $cell"
fi

# check the netlist
[[ -s $netlist ]] || fail "netlist $netlist is missing or empty"
if grep -q "IS MISSING" "$netlist"; then
  fail "$cell has a missing symbol"
fi
header=$(grep -i -m 1 "^\.subckt " "$netlist") || fail "$cell netlist has no .subckt line"
read -r -a words <<< "${header,,}"
[[ ${words[1]} == "$cell" ]] || fail "$cell netlist defines '${words[1]}'"
ports="${words[*]:2}"
[[ $ports == "${PORTS[$cell]}" ]] || fail "$cell ports are '$ports', expected '${PORTS[$cell]}'"
grep -qi "^\.ends" "$netlist" || fail "$cell netlist has no .ends line"
devices=$(grep -ci "^x" "$netlist" || true)
echo "$cell: $devices devices, ports $ports"
echo "wrote $netlist"
