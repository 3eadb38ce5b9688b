#!/bin/bash
# Schematic-level bench runner for a sky130_ulvls up-shifter (design exploration;
# the sign-off checks run on the extracted netlists in make test).
#   usage: scripts/sim/sch_bench.sh <cell> [quick]
#   quick = skip the minimum-VDDL sweep; REUSE=1 = keep runs whose result file exists (re-evaluate only).
#   Output goes to build/<cell>/sim/.
# Netlists the cell's .sch with xschem (LVS flavour to check the pin list; simulation flavour, which adds
# the ad/as/pd/ps junction geometry, for the benches), fills in cells/<cell>/<cell>_tb.spice and runs:
#   tt 25C VDDH 1.80 VDDL 0.30 and ss 25C VDDH 1.60 VDDL 0.27, input slew 1 us (10-90 %), 4 x hd inv_1 load;
#   feedback-cut mutants: the feedback device's gate tied to VGND / VPWR instead of its driver;
#   FO4 reference (hd inv_1 FO4 at VDDL); VDDL sweep 0.30 -> 0.15 V in 10 mV steps at tt (400 us phases).
# The per-cell bounds and the feedback device are in cells/<cell>/<cell>_sch_bench.conf.
# Exit 1 if the good cell breaks a bound or a mutant passes all of them.
set -u
CELL=${1:?usage: sch_bench.sh <cell> [quick]}
QUICK=${2:-}
CONF=$(dirname "$(readlink -f "$0")")/../../cells/$CELL/${CELL}_sch_bench.conf
[ -f "$CONF" ] || { echo "sch_bench: unknown cell '$CELL' (no $CONF)" >&2; exit 2; }
. "$CONF"
SLEW=1u; T1=20u                      # input 10-90 % slew, first edge
ROOT=$(readlink -f "$(dirname "$(readlink -f "$0")")/../..")
# phase length per corner, as the post-extraction check (a cell's _tran.limits may set its own)
eval "$(python3 "$ROOT/scripts/sim/spice.py" phases "$CELL")" || exit 2
HERE=$ROOT/cells/$CELL
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
OUT=$ROOT/build/$CELL/sim
mkdir -p "$OUT/net_lvs" "$OUT/net_sim" "$OUT/runs"
python3 "$ROOT/scripts/sim/spice.py" spiceinit "$OUT/runs" || exit 2   # kit spinit + one thread per ngspice
RC=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
TMPL=$HERE/${CELL}_tb.spice
FAIL=0
xschem -n -s -q -x -r --rcfile $RC -o "$OUT/net_lvs" --tcl "set top_is_subckt 1; set lvs_netlist 1" "$HERE/$CELL.sch" >"$OUT/xschem_lvs.log" 2>&1
xschem -n -s -q -x -r --rcfile $RC -o "$OUT/net_sim" --tcl "set top_is_subckt 1" "$HERE/$CELL.sch" >"$OUT/xschem_sim.log" 2>&1
NET=$OUT/net_sim/$CELL.spice
grep -q "^.subckt $CELL A X VDDL VPWR VGND VPB VNB$" "$OUT/net_lvs/$CELL.spice" || { echo "FAIL pin list: $(grep '^.subckt' "$OUT/net_lvs/$CELL.spice")"; FAIL=1; }
echo "netlist (LVS flavour):"; grep -E '^(X|\.subckt)' "$OUT/net_lvs/$CELL.spice" | sed 's/^/  /'
# feedback-cut mutants
sed "s/$FB_FROM/$FB_TO_VGND/" "$NET" > "$OUT/net_sim/mut_vgnd.spice"
sed "s/$FB_FROM/$FB_TO_VPWR/" "$NET" > "$OUT/net_sim/mut_vpwr.spice"
for m in vgnd vpwr; do cmp -s "$NET" "$OUT/net_sim/mut_$m.spice" && { echo "FAIL: mutant $m not created"; FAIL=1; }; done

mk() { # name netlist corner VH VL phase [tstep]
  sed -e "s#@PDK_ROOT@#$PDK_ROOT#g; s#@TMAX@#${7:-1n}#g; s#@NETLIST@#$2#; s#@CELL@#$CELL#g; s#@CORNER@#$3#g; s#@VH@#$4#g; s#@VL@#$5#g; s#@TH@#$6#g; s#@TL@#$6#g; s#@SLEW@#$SLEW#g; s#@T1@#$T1#g; s#@VARIANT@#$1#" "$TMPL" > "$OUT/runs/$1.spice"
}
run() { [ -n "${REUSE:-}" ] && [ -s "$OUT/runs/$1.res" ] && return 0   # REUSE=1: keep finished runs
  ( cd "$OUT/runs" && ngspice -b "$1.spice" > "$1.log" 2>&1; grep '^RES' "$1.log" | tr '\n' ' ' > "$1.res" ) & }
mk good_tt "$NET" tt 1.80 0.30 $PH_tt;  run good_tt
mk good_ss "$NET" ss 1.60 0.27 $PH_ss;  run good_ss
for m in vgnd vpwr; do
  mk mut_${m}_tt "$OUT/net_sim/mut_$m.spice" tt 1.80 0.30 $PH_tt; run mut_${m}_tt
  mk mut_${m}_ss "$OUT/net_sim/mut_$m.spice" ss 1.60 0.27 $PH_ss; run mut_${m}_ss
done
# FO4 reference: sky130_fd_sc_hd__inv_1 driving 4 inv_1, driven by an inv_1 FO4 stage, on VDDL
for c in "tt 0.30 2m 2.001m 4m 200n" "ss 0.27 20m 20.001m 40m 2u"; do set -- $c
cat > "$OUT/runs/fo4_$1.spice" <<EOT
* FO4 reference: hd inv_1 -> inv_1 (x4 load) chain at VDDL=$2, corner $1, 25C; delay = avg(tpHL,tpLH) of stage 3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.temp 25
V1 v 0 $2
VIN in 0 PWL(0 0 100u 0 101u $2 $3 $2 $4 0)
X1 in 0 0 v v n1 sky130_fd_sc_hd__inv_1
X1b n1 0 0 v v d1 sky130_fd_sc_hd__inv_1
X1c n1 0 0 v v d2 sky130_fd_sc_hd__inv_1
X1d n1 0 0 v v d3 sky130_fd_sc_hd__inv_1
X2 n1 0 0 v v n2 sky130_fd_sc_hd__inv_1
X2b n2 0 0 v v e1 sky130_fd_sc_hd__inv_1
X2c n2 0 0 v v e2 sky130_fd_sc_hd__inv_1
X2d n2 0 0 v v e3 sky130_fd_sc_hd__inv_1
X3 n2 0 0 v v n3 sky130_fd_sc_hd__inv_1
X3b n3 0 0 v v f1 sky130_fd_sc_hd__inv_1
X3c n3 0 0 v v f2 sky130_fd_sc_hd__inv_1
X3d n3 0 0 v v f3 sky130_fd_sc_hd__inv_1
X4 n3 0 0 v v n4 sky130_fd_sc_hd__inv_1
.control
tran 50n $5 0 $6
meas tran a trig v(n2) val=$2/2 fall=1 targ v(n3) val=$2/2 rise=1
meas tran b trig v(n2) val=$2/2 rise=1 targ v(n3) val=$2/2 fall=1
meas tran sr trig v(n2) val={0.1*$2} rise=1 targ v(n2) val={0.9*$2} rise=1
echo "RES fo4= \$&a \$&b slew10_90_rise= \$&sr"
.endc
.end
EOT
run fo4_$1; done
# minimum VDDL at tt (10 mV steps), longer phases
if [ "$QUICK" != quick ]; then
  for v in 0.30 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.20 0.19 0.18 0.17 0.16 0.15; do
    mk vmin_$v "$NET" tt 1.80 $v 400u 10n; run vmin_$v
    while [ $(pgrep -c -P $$) -ge 6 ]; do sleep 2; done
  done
fi
wait
val() { sed -n "s/.*$2= \([^ ]*\).*/\1/p" "$OUT/runs/$1.res" | head -1; }
chk() { # run corner -> prints metrics, returns violations as text
  local r=$1 c=$2 VH=$3
  awk -v vh=$VH -v tplh="$(val $r tplh)" -v tphl="$(val $r tphl)" -v xh="$(val $r Xhi)" -v xl="$(val $r Xlo)" \
      -v x0="$(val $r Xmax0)" -v xml="$(val $r Xmaxlo)" -v xmh="$(val $r Xminhi)" -v nah="$(val $r NAhi)" \
      -v ihh="$(val $r IHhi)" -v ihl="$(val $r IHlo)" -v imax="$4" -v ilmax="$5" -v tmax="$6" -v thmax="$7" -v dmax=$DROP_MAX '
  function num(s){ return (s ~ /^[-+0-9.eE]+$/) ? s+0 : 1e99 }
  BEGIN{ v="";
    if (num(xh) < 0.99*vh || num(xl) > 0.01*vh) v=v" swing";
    if (num(x0) > 0.01*vh || num(xml) > 0.01*vh || num(xmh) < 0.99*vh) v=v" glitch";
    if (vh-num(nah) > dmax) v=v" drop";
    if (-num(ihh) > imax || num(ihh)==1e99) v=v" IHhi";
    if (-num(ihl) > ilmax || num(ihl)==1e99) v=v" IHlo";
    if (num(tplh) > tmax || num(tplh) <= 0) v=v" tplh";
    if (num(tphl) > thmax || num(tphl) <= 0) v=v" tphl";
    printf "%s", v }'
}
printf "\n%-12s %9s %9s %8s %8s %8s %7s %10s %10s %10s %10s %8s %8s %8s  %s\n" run tpLH tpHL Xhi Xlo NAhi drop_mV NBhi IVDDH_A1 IVDDH_A0 IVDDL_A1 E_H_fJ E_L_fJ Etr_fJ violations
for r in good_tt good_ss mut_vgnd_tt mut_vgnd_ss mut_vpwr_tt mut_vpwr_ss; do
  c=${r##*_}; VH=1.80; [ $c = ss ] && VH=1.60
  eval imax=\$IHHI_MAX_$c ilmax=\$IHLO_MAX_$c tmax=\$TPLH_MAX_$c thmax=\$TPHL_MAX_$c
  viol=$(chk $r $c $VH $imax $ilmax $tmax $thmax)
  awk -v r=$r -v vh=$VH -v viol="$viol" -v s="$(cat $OUT/runs/$r.res)" 'BEGIN{ n=split(s,a," "); for(i=1;i<n;i++) if (a[i] ~ /=$/) { k=a[i]; sub("=","",k); m[k]=a[i+1] }
    printf "%-12s %8.3fu %8.3fu %8.4f %8.4f %8.4f %7.1f %10.4f %9.3gA %9.3gA %9.3gA %8.1f %8.2f %8.1f  %s\n", r, m["tplh"]*1e6, m["tphl"]*1e6, m["Xhi"], m["Xlo"], m["NAhi"], (vh-m["NAhi"])*1e3, m["NBhi"], -m["IHhi"], -m["IHlo"], -m["ILhi"], (m["EHr"]+m["EHf"])/2*1e15, (m["ELr"]+m["ELf"])/2*1e15, m["Etr"]*1e15, (viol==""?"none":viol) }'
  case $r in good*) [ -n "$viol" ] && { echo "FAIL: good cell violates:$viol ($r)"; FAIL=1; } ;;
             mut*)  [ -z "${viol//drop/}" ] && { echo "FAIL: mutant $r not detected (drop alone does not count)"; FAIL=1; } ;; esac
done
echo "settled low state (A=0):"
for r in good_tt good_ss; do echo "  $r NAlo=$(val $r NAlo) NBlo=$(val $r NBlo) IVDDL_A0=$(val $r ILlo)"; done
echo "FO4 reference (tpHL tpLH, s): tt $(cat $OUT/runs/fo4_tt.res)  ss $(cat $OUT/runs/fo4_ss.res)"
if [ "$QUICK" != quick ]; then
  vmin=none
  for v in 0.30 0.29 0.28 0.27 0.26 0.25 0.24 0.23 0.22 0.21 0.20 0.19 0.18 0.17 0.16 0.15; do
    viol=$(chk vmin_$v tt 1.80 1 1 1 1)
    printf "  VDDL=%s tpLH=%s tpHL=%s Xhi=%s Xlo=%s NAhi=%s %s\n" $v "$(val vmin_$v tplh)" "$(val vmin_$v tphl)" "$(val vmin_$v Xhi)" "$(val vmin_$v Xlo)" "$(val vmin_$v NAhi)" "${viol:-ok}"
    [ -z "$viol" ] && vmin=$v || break
  done
  echo "minimum VDDL (tt, 25C, VDDH 1.80, full swing + no drop + no glitch, 400 us phases): $vmin"
fi
[ $FAIL = 0 ] && echo "RESULT: PASS" || echo "RESULT: FAIL"
exit $FAIL
