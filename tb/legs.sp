bias legs of the tile on one core, switched by the phase generator

vsupply vdd 0 {vdd}

* the phase generator powers up first, so its loops and latches take no operating point; the clock
* starts 600 ns later, once the core's lines have recovered from the legs' clamps closing at power-up
vphases_supply vdd_phases 0 pwl(0 0 2n {vdd})

* clock and test mode
vclk clk_source 0 pulse(0 {vdd} 600n 0.2n 0.2n 49.8n 100n)

* the tester's 1 kOhm into 10 fF of wire ahead of the buffer, as in the column's benches; driven
* straight from the source, the buffer's inner node stopped a mismatch sample at sf_cold
rclk clk_source clk_in 1k
xclk_wire clk_in 0 cparasitic c=10f
xclk_buffer clk clk_in vdd_phases 0 sg13g2_buf_2
vtm tm 0 0

xphases clk tm rst rstb az azb en enb xen wen cclk vdd_phases 0 phases

* phase lines of four columns
* a column loads en with 68 fF and enb with 91 fF of op-amp gates besides its replica's, the array's
* switches, the comparator's clock and the slice's wires; xen and wen reach the tile's 16 row gates
xen_load en 0 cparasitic c=320f
xenb_load enb 0 cparasitic c=420f
xrst_load rst 0 cparasitic c=84f
xrstb_load rstb 0 cparasitic c=92f
xaz_load az 0 cparasitic c=84f
xazb_load azb 0 cparasitic c=100f
xcclk_load cclk 0 cparasitic c=130f
xxen_load xen 0 cparasitic c=140f
xwen_load wen 0 cparasitic c=140f

* bias core and four legs, each metered at its output
xbias vn vcas vp vdd 0 biasgen
xleg0 out0 vn vcas vp vdd 0 bias_leg
vleg0 out0 iref0 0
xleg1 out1 vn vcas vp vdd 0 bias_leg
vleg1 out1 iref1 0
xleg2 out2 vn vcas vp vdd 0 bias_leg
vleg2 out2 iref2 0
xleg3 out3 vn vcas vp vdd 0 bias_leg
vleg3 out3 iref3 0

* each leg's wire to its column, nearest first
xiref0_wire iref0 0 cparasitic c=20f
xiref1_wire iref1 0 cparasitic c=40f
xiref2_wire iref2 0 cparasitic c=60f
xiref3_wire iref3 0 cparasitic c=80f

* replicas of the op-amp's local reference, xref to xcbp, with the gates of xpbn and xm8 on vbp,
* each metered where its wire arrives
vref0 iref0 leg0 0
xref0 dref0 vbp0 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref0 dref0 en leg0 0 sg13_lv_nmos w=2u l=0.13u
xdref0 dref0 en vbp0 0 sg13_lv_nmos w=1u l=0.13u
xdrefp0 dref0 enb vbp0 vdd sg13_lv_pmos w=1u l=0.13u
xcbp0 vbp0 vdd cap_cmim w=12u l=12u
xpbn0 vdd vbp0 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_0 vdd vbp0 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vref1 iref1 leg1 0
xref1 dref1 vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref1 dref1 en leg1 0 sg13_lv_nmos w=2u l=0.13u
xdref1 dref1 en vbp1 0 sg13_lv_nmos w=1u l=0.13u
xdrefp1 dref1 enb vbp1 vdd sg13_lv_pmos w=1u l=0.13u
xcbp1 vbp1 vdd cap_cmim w=12u l=12u
xpbn1 vdd vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_1 vdd vbp1 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vref2 iref2 leg2 0
xref2 dref2 vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref2 dref2 en leg2 0 sg13_lv_nmos w=2u l=0.13u
xdref2 dref2 en vbp2 0 sg13_lv_nmos w=1u l=0.13u
xdrefp2 dref2 enb vbp2 vdd sg13_lv_pmos w=1u l=0.13u
xcbp2 vbp2 vdd cap_cmim w=12u l=12u
xpbn2 vdd vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_2 vdd vbp2 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

vref3 iref3 leg3 0
xref3 dref3 vbp3 vdd vdd sg13_lv_pmos w=10u l=0.5u
xsref3 dref3 en leg3 0 sg13_lv_nmos w=2u l=0.13u
xdref3 dref3 en vbp3 0 sg13_lv_nmos w=1u l=0.13u
xdrefp3 dref3 enb vbp3 vdd sg13_lv_pmos w=1u l=0.13u
xcbp3 vbp3 vdd cap_cmim w=12u l=12u
xpbn3 vdd vbp3 vdd vdd sg13_lv_pmos w=10u l=0.5u
xm8_3 vdd vbp3 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3

* the phases bench's options; trtol=14 saves a fifth of the run and moves the figures by 0.02 points
.option method=gear reltol=1e-4 trtol=14 klu rshunt=5e11 itl1=1000

.control
save v(vdd) v(clk) v(en) v(az) i(vleg0) i(vleg1) i(vleg2) i(vleg3) i(vref0) i(vref1) i(vref2) i(vref3)
let cycles = 2
let stop = 600n + cycles*100n - 20n
tran 2n $&stop

let half = v(vdd)[0]/2

* each leg's current 2 ns after en rises and when az opens, against its value 45 ns in
let edge = vector(4)*0
let opening = vector(4)*0
let settled = vector(4)*0
let arrival = vector(4)*0
let k = 1
while k lt cycles
  let n = k + 1
  meas tran t_clk when v(clk)=$&half rise=$&n > /dev/null
  meas tran t_en when v(en)=$&half rise=1 td=$&t_clk > /dev/null
  meas tran t_az when v(az)=$&half fall=1 td=$&t_en > /dev/null
  let t_edge = t_en + 2n
  let t_settled = t_en + 45n
  let j = 0
  while j lt 4
    meas tran i_edge find i(vleg$&j) at=$&t_edge > /dev/null
    meas tran i_az find i(vleg$&j) at=$&t_az > /dev/null
    meas tran i_settled find i(vleg$&j) at=$&t_settled > /dev/null
    let deviation = 100*abs(i_edge/i_settled - 1)
    if deviation gt edge[j]
      let edge[j] = deviation
    end
    meas tran r_edge find i(vref$&j) at=$&t_edge > /dev/null
    meas tran r_settled find i(vref$&j) at=$&t_settled > /dev/null
    let deviation = 100*abs(r_edge/r_settled - 1)
    if deviation gt arrival[j]
      let arrival[j] = deviation
    end
    let deviation = 100*abs(i_az/i_settled - 1)
    if deviation gt opening[j]
      let opening[j] = deviation
    end
    let settled[j] = i_settled
    let j = j + 1
  end
  let k = k + 1
end

* spread of the last window's settled currents about their mean
let leg_mean_ua = mean(settled)*1e6
let leg_spread_pct = 100*vecmax(abs(settled/mean(settled) - 1))
let leg_edge_pct = vecmax(edge)
let leg_az_pct = vecmax(opening)

let leg0 = edge[0]
let leg1 = edge[1]
let leg2 = edge[2]
let leg3 = edge[3]
echo "leg0_edge_pct = $&leg0"
echo "leg1_edge_pct = $&leg1"
echo "leg2_edge_pct = $&leg2"
echo "leg3_edge_pct = $&leg3"
let leg0 = opening[0]
let leg1 = opening[1]
let leg2 = opening[2]
let leg3 = opening[3]
echo "leg0_az_pct = $&leg0"
echo "leg1_az_pct = $&leg1"
echo "leg2_az_pct = $&leg2"
echo "leg3_az_pct = $&leg3"
echo "leg_edge_pct = $&leg_edge_pct"
let reference_edge_pct = vecmax(arrival)
echo "reference_edge_pct = $&reference_edge_pct"
echo "leg_az_pct = $&leg_az_pct"
echo "leg_mean_ua = $&leg_mean_ua"
echo "leg_spread_pct = $&leg_spread_pct"
.endc
.end
