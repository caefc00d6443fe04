startup bias loops from a supply ramp and from forced loop nodes
* ----------------------------------------------------------------------
* startup.sp   Gain loop recovery, ramp and forced nodes
* ----------------------------------------------------------------------
.option num_threads=1

* supply, ramped from zero when kramp = 1
bvdd vdd 0 v = {vdd}*(1 - v(kramp)*max(0, 1 - time/1u))
vkr  kramp 0 dc 0
ren  vdd en 50

* reference ladder, trim at mid code 16
vrefp refp_src 0 {vcm + vref/2}
vrefn refn_src 0 {vcm - vref/2}
rrefp refp_src refp 10
rrefn refn_src refn 10
vtrlo trim_lo  0 0
rtrhi vdd     trim_hi 50
xl   refp refn en trim_lo trim_lo trim_lo trim_lo trim_hi l15 l25 l35 l45 l55 l65
+    vcmi rip rin tgtp tgtn vdd 0 ladder

* sampling array top plates
rinp vcmi inp 1k
rinn vcmi inn 1k
cinp inp 0 0.85p
cinn inn 0 0.85p

* next-stage load
clp  vresp 0 0.5p
cln  vresn 0 0.5p

xa   inp inn vresp vresn rip rin rop ron rcm tail casc cmg vdd 0 vdd 0 amp_core
xg   rop ron tgtp tgtn tail nb pb pcas en enb vdd 0 gain_ota
xc   rcm vcmo cmg nb pb pcas en vdd 0 cm_amp
xb   en enb nb pb pcas casc vcmo vdd 0 bias

* ----------------------------------------------------------------------
* Node forcing
* ----------------------------------------------------------------------
* A switch holds one node at frc (VSS, or VDD when khigh = 1) until 1 us. A switch takes part when its
* own select source is 0; a select of 1 keeps it open throughout.

bfrc frc 0 v = {vdd}*v(khigh)
vkh  khigh 0 dc 0
vrel rel 0 pwl(0 1 1u 1 1.001u 0)
vk1  k1 0 dc 1
vk2  k2 0 dc 1
vk3  k3 0 dc 1
vk4  k4 0 dc 1
s1   tail  frc rel k1 force
s2   xg.x  frc rel k2 force
s3   xg.y  frc rel k3 force
s4   cmg   frc rel k4 force
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
let worst = 0

* the ramp first, then each node at each rail
foreach k 1 2 3 4 5 6 7 8 9
  alter vkr dc = 0
  alter vk1 dc = 1
  alter vk2 dc = 1
  alter vk3 dc = 1
  alter vk4 dc = 1
  alter vkh dc = 0
  if $k = 1
    set cname = ramp
    alter vkr dc = 1
  end
  if $k = 2
    set cname = tail_low
    alter vk1 dc = 0
  end
  if $k = 3
    set cname = tail_high
    alter vk1 dc = 0
    alter vkh dc = 1
  end
  if $k = 4
    set cname = x_low
    alter vk2 dc = 0
  end
  if $k = 5
    set cname = x_high
    alter vk2 dc = 0
    alter vkh dc = 1
  end
  if $k = 6
    set cname = y_low
    alter vk3 dc = 0
  end
  if $k = 7
    set cname = y_high
    alter vk3 dc = 0
    alter vkh dc = 1
  end
  if $k = 8
    set cname = cmg_low
    alter vk4 dc = 0
  end
  if $k = 9
    set cname = cmg_high
    alter vk4 dc = 0
    alter vkh dc = 1
  end
  tran 2n 6u 0 5n

* last instant the gain is more than 1% off its final value
  let g = (v(rop) - v(ron))/(v(rip) - v(rin))
  let gfinal = g[length(g) - 1]
  let outside = abs(g - gfinal) gt 0.01*abs(gfinal)
  let tlast = vecmax(time*outside)
  let settle = 0
  if tlast > 1u
    let settle = (tlast - 1u)*1e6
  end
  echo "case_{$cname}_us = $&settle"
  echo "case_{$cname}_gain = $&gfinal"
  if settle > worst
    let worst = settle
  end
  destroy all
end
echo "time_us = $&worst"
.endc
.end
