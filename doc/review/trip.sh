#!/bin/bash
# trip point of the latch at the given corner and preset, by bisection on vid
corner=$1; temp=$2; vsup=$3; preset=$4; deck=${5:-latch_preset.sp}; tag=${6:-base}
lo=-0.03; hi=0.03
h=$(awk -v v=$vsup 'BEGIN{print v/2}')
if [ $preset = hi ]; then pp=$vsup; pn=0; else pp=0; pn=$vsup; fi
for i in $(seq 1 13); do
  mid=$(awk -v a=$lo -v b=$hi 'BEGIN{printf "%.7f", (a+b)/2}')
  f=trip_${tag}_${corner}_${temp}_${preset}.sp
  sed -e "s/CORNER/$corner/g" -e "s/TEMP/$temp/g" -e "s/VSUP/$vsup/g" -e "s/VID/$mid/g" -e "s/HALF/$h/g" -e "s/PRESETP/$pp/" -e "s/PRESETN/$pn/" $deck > $f
  line=$(timeout 120 ngspice -b $f 2>&1 | grep RESULT)
  # y wins means the input is above the trip point
  if echo "$line" | grep -q "y_at=[0-9]"; then hi=$mid; else lo=$mid; fi
done
echo "TRIP $tag $corner $temp $vsup preset_outp=$preset trip_mV=$(awk -v a=$lo -v b=$hi 'BEGIN{printf "%.3f", (a+b)/2*1000}')"
