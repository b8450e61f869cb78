#!/usr/bin/env bash
# Builds the d_cosim library of the Lomvar logic with ngspice's own recipe, `ngspice vlnggen`
# (which runs Verilator twice and links the shim that ships with ngspice), into
# build/rtl/cosim/lomvar_cosim_vlng.so. One core: vlnggen's make runs with -j 1.
#
# The top is rtl/cosim/lomvar_cosim_vlng.v (ports cut to <= 31 bits for ngspice 45's shim; see
# that file). After the build this script checks that the generated port lists (inputs.h,
# outputs.h) hold exactly the expected words in the expected order, since a deck's node order
# depends on it, and fails otherwise.
#
# Usage: rtl/cosim/build.sh            (from anywhere; prints the library's path)
#        COSIM_OUT=DIR rtl/cosim/build.sh   builds into DIR instead, so a bench that loads the
#        library from build/rtl/cosim never sees it rebuilt under it
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT="${COSIM_OUT:-$ROOT/build/rtl/cosim}"   # COSIM_OUT: another folder (the unit checks use their own)
mkdir -p "$OUT"
cd "$OUT"
rm -rf lomvar_cosim_vlng_obj_dir lomvar_cosim_vlng.so inputs.h outputs.h inouts.h

# vlnggen names the library after the first argument ending in ".v"; "--" keeps the Verilator
# options away from ngspice.
ngspice vlnggen -- --top-module lomvar_cosim_vlng -Wno-fatal \
    "$ROOT"/rtl/*.sv "$ROOT/rtl/cosim/lomvar_cosim.sv" "$ROOT/rtl/cosim/lomvar_cosim_vlng.v" > vlnggen.log 2>&1 || true

if [ ! -f lomvar_cosim_vlng.so ]; then
    echo "build.sh: vlnggen did not make lomvar_cosim_vlng.so (see $OUT/vlnggen.log)" >&2
    exit 1
fi

want_in=$'VL_DATA(,vi0,20,0)\nVL_DATA(,vi1,19,0)'
want_out=$'VL_DATA(,vo0,30,0)\nVL_DATA(,vo1,30,0)\nVL_DATA(,vo2,30,0)'
got_in=$(grep '^VL_DATA' lomvar_cosim_vlng_obj_dir/inputs.h || true)
got_out=$(grep '^VL_DATA' lomvar_cosim_vlng_obj_dir/outputs.h || true)
got_io=$(grep -c '^VL_DATA' lomvar_cosim_vlng_obj_dir/inouts.h || true)
if [ "$got_in" != "$want_in" ] || [ "$got_out" != "$want_out" ] || [ "$got_io" != 0 ]; then
    echo "build.sh: unexpected port words; inputs.h:" >&2
    echo "$got_in" >&2
    echo "outputs.h:" >&2
    echo "$got_out" >&2
    rm -f lomvar_cosim_vlng.so
    exit 1
fi
echo "$OUT/lomvar_cosim_vlng.so"
