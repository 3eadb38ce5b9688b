#!/usr/bin/env bash
# LVS of a routed block: Magic extraction of the merged final GDS against the
# power-pin Verilog netlist OpenROAD writes from the final database, kit cells
# resolved from the kit SPICE and our cells (leaf cells, bank32) from their
# xschem netlists; netgen with the kit setup; the verdict by lvs_verdict.py
# (check lvs in the spec).
# usage: block_lvs.sh <results-dir> <top> <workdir> <cell.spice>...
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
res=$(readlink -f "$1"); top=$2; wd=$3; shift 3
mkdir -p "$wd"; wd=$(readlink -f "$wd")
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$res/6_final.gds" "$res/6_final.odb" "$@"; do [ -s "$f" ] || { echo "BLOCK FAIL LVS input missing: $f"; exit 1; }; done
rm -f "$wd"/*.spice "$wd"/*.v "$wd"/lvs.* "$wd"/*.ext
cat >"$wd/wv.tcl" <<TCL
read_db $res/6_final.odb
write_verilog -include_pwr_gnd $wd/${top}_pwr.v
TCL
openroad -no_init -no_splash -exit "$wd/wv.tcl" >"$wd/write_verilog.log" 2>&1 \
    && [ -s "$wd/${top}_pwr.v" ] || { echo "BLOCK FAIL write_verilog ($wd/write_verilog.log)"; exit 1; }
cat >"$wd/ext.tcl" <<TCL
gds readonly true
gds read $res/6_final.gds
load $top
select top cell
extract path $wd
extract do aliases
extract all
ext2spice lvs
ext2spice -p $wd -o $wd/${top}_ext.spice
quit -noprompt
TCL
( cd "$wd" && magic -dnull -noconsole -rcfile "$rc" "$wd/ext.tcl" </dev/null >"$wd/extract.log" 2>&1 )
[ -s "$wd/${top}_ext.spice" ] || { echo "BLOCK FAIL extraction wrote no netlist ($wd/extract.log)"; exit 1; }
{
    echo "set c1 [readnet spice $wd/${top}_ext.spice]"
    echo "set c2 [readnet verilog $wd/${top}_pwr.v]"
    echo "readnet spice $kit \$c2"
    for s in "$@"; do echo "readnet spice $(readlink -f "$s") \$c2"; done
    echo "lvs \"\$c1 $top\" \"\$c2 $top\" $setup $wd/lvs.txt -json"
} >"$wd/lvs.tcl"
( cd "$wd" && netgen -batch source "$wd/lvs.tcl" >"$wd/lvs.log" 2>&1 )
r=$wd/lvs.txt
[ -s "$r" ] || { echo "BLOCK FAIL netgen wrote no report ($wd/lvs.log)"; tail -20 "$wd/lvs.log"; exit 1; }
grep -E "^(Circuit|Number of (devices|nets))|Final result|match" "$r" | tail -12
# the verdict against the spec's lvs limits (scripts/checks/lvs_verdict.py)
python3 "$(dirname "$0")/lvs_verdict.py" "$top" "$r" || { echo "BLOCK FAIL LVS $top"; exit 1; }
echo "BLOCK LVS $top match"
