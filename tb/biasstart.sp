biasgen start-up on a supply ramp

* ramp time; a row sets another with at = {ramp = ...}
.param ramp=10u

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vss vss 0 0

* bias core and the tile's four legs, their own supply sensed apart from the references
vidd vdd vddbias 0
xbias vn vcas vp vddbias vss biasgen
xleg0 iref0 vn vcas vp vddbias vss bias_leg
xleg1 iref1 vn vcas vp vddbias vss bias_leg
xleg2 iref2 vn vcas vp vddbias vss bias_leg
xleg3 iref3 vn vcas vp vddbias vss bias_leg

* each leg's wire to its column, nearest first
xiref0_wire iref0 vss cparasitic c=20f
xiref1_wire iref1 vss cparasitic c=40f
xiref2_wire iref2 vss cparasitic c=60f
xiref3_wire iref3 vss cparasitic c=80f

* bias enable, low first, 10 MHz and 50% duty
ven_source en_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
ren en_source en_in 1k
xen_wire en_in vss cparasitic c=10f
xen en en_in vdd vss sg13g2_buf_2
xenb enb en_in vdd vss sg13g2_inv_2
xen_load en vss cparasitic c=60f
xenb_load enb vss cparasitic c=60f

* replicas of the op-amp's local reference, xref to xcbp, with the gates of xpbn and xm8 on vbp
vleg0 leg0 iref0 0
xref0 dref0 vbp0 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref0 dref0 en leg0 vss sg13_lv_nmos w=2u l=0.13u
xdref0 dref0 en vbp0 vss sg13_lv_nmos w=1u l=0.13u
xdrefp0 dref0 enb vbp0 vdd sg13_lv_pmos w=1u l=0.13u
xcbp0 vbp0 vdd cap_cmim w=12u l=12u
xpbn0 vdd vbp0 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_0 vdd vbp0 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vleg1 leg1 iref1 0
xref1 dref1 vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref1 dref1 en leg1 vss sg13_lv_nmos w=2u l=0.13u
xdref1 dref1 en vbp1 vss sg13_lv_nmos w=1u l=0.13u
xdrefp1 dref1 enb vbp1 vdd sg13_lv_pmos w=1u l=0.13u
xcbp1 vbp1 vdd cap_cmim w=12u l=12u
xpbn1 vdd vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_1 vdd vbp1 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vleg2 leg2 iref2 0
xref2 dref2 vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref2 dref2 en leg2 vss sg13_lv_nmos w=2u l=0.13u
xdref2 dref2 en vbp2 vss sg13_lv_nmos w=1u l=0.13u
xdrefp2 dref2 enb vbp2 vdd sg13_lv_pmos w=1u l=0.13u
xcbp2 vbp2 vdd cap_cmim w=12u l=12u
xpbn2 vdd vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_2 vdd vbp2 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vleg3 leg3 iref3 0
xref3 dref3 vbp3 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref3 dref3 en leg3 vss sg13_lv_nmos w=2u l=0.13u
xdref3 dref3 en vbp3 vss sg13_lv_nmos w=1u l=0.13u
xdrefp3 dref3 enb vbp3 vdd sg13_lv_pmos w=1u l=0.13u
xcbp3 vbp3 vdd cap_cmim w=12u l=12u
xpbn3 vdd vbp3 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_3 vdd vbp3 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

.option method=gear reltol=1e-4 klu
.tran 5n {ramp + 8u}

.control
save i(vleg0) i(vleg1) i(vleg2) i(vleg3) i(vidd) v(iref3) v(en) v(vbp3) v(vdd) v(vn) v(vcas) v(xbias.vs)
run

* each leg's current late in each bias window, 45 ns after en rises
let period = 100n
let phase = 95n
let finish = time[length(time) - 1]
let cycles = floor(finish/period + 0.5)
let window = vector(cycles)*period + phase
let t_start_us = 0
let j = 0
while j lt 4
  let il = vector(cycles)
  let k = 0
  while k lt cycles
    let moment = window[k]
    let sample = 0
    meas tran sample find i(vleg$&j) at=$&moment > /dev/null
    let il[k] = sample*1e6
    let k = k + 1
  end

  * final value over the last ten cycles, and the first window whose current lies within 5% of it
  let final = mean(il[cycles-10,cycles-1])
  let inside = abs(il - final) le 0.05*final
  let start = vecmin(window + 1*(1 - inside))*1e6
  if start gt t_start_us
    let t_start_us = start
  end
  let j = j + 1
end

* figures: the latest of the four starts, and the final current of the far column's leg, the last one read
let leg_ua = final

* the generator's own current over the last 1 us
let tail_start = finish - 1u
meas tran charge integ i(vidd) from=$&tail_start to=$&finish > /dev/null
let idd_ua = charge/1u*1e6

echo "t_start_us = $&t_start_us"
echo "leg_ua = $&leg_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
