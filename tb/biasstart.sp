biasgen start-up on a supply ramp

* ramp time; a row sets another with at = {ramp = ...}
.param ramp=10u

* supply ramp
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vss vss 0 0

* biasgen, its own supply sensed apart from the leg
vidd vdd vddbias 0
xbias iref vddbias vss biasgen
xwire iref vss cparasitic c=20f

* bias enable, low first, 10 MHz and 50% duty
ven_source en_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
ren en_source en_in 1k
xen_wire en_in vss cparasitic c=10f
xen en en_in vdd vss sg13g2_buf_2
xenb enb en_in vdd vss sg13g2_inv_2
xen_load en vss cparasitic c=15f
xenb_load enb vss cparasitic c=15f

* replica of the op-amp's local reference, xref to xcbp
vleg leg iref 0
xref dref vbp vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref dref en leg vss sg13_lv_nmos w=2u l=0.13u
xdref dref en vbp vss sg13_lv_nmos w=1u l=0.13u
xdrefp dref enb vbp vdd sg13_lv_pmos w=1u l=0.13u
xcbp vbp vdd cap_cmim w=12u l=12u

* gates that vbp drives in the op-amp, xpbn and xm8
xpbn_gate vdd vbp vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_gate vdd vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

.option method=gear reltol=1e-4 klu
.tran 5n {ramp + 20u}

.control
save i(vleg) i(vidd) v(iref) v(en) v(vbp) v(vdd) v(xbias.vn) v(xbias.vcas) v(xbias.vs)
run

* leg current late in each bias window, 45 ns after en rises
let period = 100n
let phase = 95n
let finish = time[length(time) - 1]
let cycles = floor(finish/period + 0.5)
let il = vector(cycles)
let k = 0
while k lt cycles
  let moment = k*period + phase
  let sample = 0
  meas tran sample find i(vleg) at=$&moment > /dev/null
  let il[k] = sample*1e6
  let k = k + 1
end

* final values over the last ten cycles
let leg_ua = mean(il[cycles-10,cycles-1])
let tail_start = finish - 1u
meas tran charge integ i(vidd) from=$&tail_start to=$&finish > /dev/null
let idd_ua = charge/1u*1e6

* first window whose leg current lies within 5% of the final value
let inside = abs(il - leg_ua) le 0.05*leg_ua
let window = vector(cycles)*period + phase
let t_start_us = vecmin(window + 1*(1 - inside))*1e6

echo "t_start_us = $&t_start_us"
echo "leg_ua = $&leg_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
