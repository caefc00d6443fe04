taps replica target through the trim mux at every TRIM code
* ----------------------------------------------------------------------
* taps.sp   Replica target ratio at every TRIM code
* ----------------------------------------------------------------------
.option num_threads=1

* supply, enable and references
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vrefp refp  0 {vcm + vref/2}
vrefn refn  0 {vcm - vref/2}

* trim bits, 0 or 1 from the control loop, scaled to the supply
vs0   sel0  0 0
vs1   sel1  0 0
vs2   sel2  0 0
vs3   sel3  0 0
vs4   sel4  0 0
bt0   trim0 0 v = v(vdd) * v(sel0)
bt1   trim1 0 v = v(vdd) * v(sel1)
bt2   trim2 0 v = v(vdd) * v(sel2)
bt3   trim3 0 v = v(vdd) * v(sel3)
bt4   trim4 0 v = v(vdd) * v(sel4)

xl    refp refn en trim0 trim1 trim2 trim3 trim4 l15 l25 l35 l45 l55 l65
+     vcmi rip rin tgtp tgtn vdd 0 ladder

.control
set num_threads=1
echo "" > taps_ratios.txt

* Each code's bits come from floor division, because the control
* language has no integer operators.
let code = 0
while code < 32
  let rest = code
  let level0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let level4 = rest - 2*floor(rest/2)
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  alter vs3 dc = $&level3
  alter vs4 dc = $&level4
  op
  let ratio = (v(tgtp) - v(tgtn)) / (v(rip) - v(rin))
  echo "target_ratio$&code $&ratio" >> taps_ratios.txt
  destroy all
  let code = code + 1
end
.endc
.end
