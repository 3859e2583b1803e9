#!/usr/bin/env bash
# Writes the OpenSTA chain samples of this folder from the chain netlists and constraints that
# rovit check-chain study/ci.toml leaves in build/checks/chain, at tt_1p20V_25C. The *_good samples
# read the kit's typical library in place, the *_written_tt samples the library that rovit
# characterize wrote, and the live-side sample the xor2 chain with B as a port instead of a constant.
set -euo pipefail
cd "$(dirname "$0")/../../.."
chain=build/checks/chain
out=tests/cases/sta
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
written=build/lib/tt_1p20V_25C/rovit_tt_1p20V_25C.lib

declare -A pins=([sg13g2_nand3_1]="A Y" [sg13g2_xor2_1]="A X" [sg13g2_mux2_1]="A0 X" [sg13g2_o21ai_1]="A1 Y")

capture() {
  local cell=$1 liberty=$2 verilog=$3 target=$4
  read -r pin output <<< "${pins[$cell]}"
  ROVIT_LIBERTY=$liberty ROVIT_VERILOG=$verilog ROVIT_SDC=$chain/tt_1p20V_25C_$cell.sdc \
    ROVIT_NETS="n1 n2 n3 n4 n5 n6 n7 n8" ROVIT_FIRST=stage2/$output ROVIT_LAST=stage7/$output \
    ROVIT_CELL=$cell ROVIT_PIN=$pin ROVIT_OUTPUT=$output \
    sta -no_init -exit sta/chain.tcl | grep -E '^(ARCS|NET|PATH|POINT|END)\|' > "$out/$target"
}

capture sg13g2_nand3_1 "$kit" $chain/sg13g2_nand3_1.v chain_nand3_good.txt
capture sg13g2_xor2_1 "$kit" $chain/sg13g2_xor2_1.v chain_xor2_good.txt
for cell in sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_o21ai_1; do
  short=${cell#sg13g2_}
  capture $cell "$written" $chain/$cell.v "chain_${short%_1}_written_tt.txt"
done

live=$(mktemp)
sed -e 's/module rovit_chain (n0, out);/module rovit_chain (n0, b, out);\n  input b;/' -e "s/\.B(1'b0)/.B(b)/g" \
  $chain/sg13g2_xor2_1.v > "$live"
capture sg13g2_xor2_1 "$kit" "$live" chain_xor2_live_side.txt
rm -f "$live"
