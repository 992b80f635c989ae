phases bench

vsupply vdd 0 {vdd}

* clock and test mode
* tm falls at 180 and pulses low at 385 to 395 while cclk is high, and rises at 259.5 just before clk falls in a tm-0 cycle
vclk clk_source 0 pwl(0 0 10n 0 10.2n {vdd} 60n {vdd} 60.2n 0 110n 0 110.2n {vdd} 160n {vdd} 160.2n 0
+ 210n 0 210.2n {vdd} 260n {vdd} 260.2n 0 310n 0 310.2n {vdd} 360n {vdd} 360.2n 0
+ 410n 0 410.2n {vdd} 460n {vdd} 460.2n 0 510n 0 510.2n {vdd} 560n {vdd} 560.2n 0)
vtm tm_source 0 pwl(0 {vdd} 180n {vdd} 180.2n 0 259.5n 0 259.7n {vdd} 385n {vdd} 385.2n 0 395n 0 395.2n {vdd}
+ 470n {vdd} 470.2n 0 540n 0 540.2n {vdd})
xclk_buffer clk clk_source vdd 0 sg13g2_buf_2
xtm_buffer tm tm_source vdd 0 sg13g2_buf_1

xdut clk tm rst rstb az azb en enb xen wen cclk vdd 0 phases

* column loads
* rst, rstb, az and azb drive the column's own array (its reset and auto-zero switches), en and
* enb the op-amp's switch gates, cclk its strongarm, and xen and wen the b inputs of its 16 row
* nand2_1 and 16 word-line and2_1, each net outside the array with the column's estimated wire
xamp vcm col vout en enb iref vdd 0 opamp
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd col vout vcm rst rstb az azb vdd 0 cim_array
rbl bl 0 1k
rblb blb vdd 1k
xcomparator vout vth cclk above vdd 0 strongarm
xen_wire en 0 cparasitic c=15f
xenb_wire enb 0 cparasitic c=15f
xxen_wire xen 0 cparasitic c=25f
xwen_wire wen 0 cparasitic c=25f

* row and word-line gate inputs
* one 16-finger device stands for each input's 16 cells, which doubled the run time; it leaves
* out the miller charge of the cells' outputs, about 10 ps on xen at ff_hot
xrow_n 0 xen 0 0 sg13_lv_nmos w=11.84u l=0.13u ng=16
xrow_p vdd xen vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=16
xword_n 0 wen 0 0 sg13_lv_nmos w=10.24u l=0.13u ng=16
xword_p vdd wen vdd vdd sg13_lv_pmos w=13.44u l=0.13u ng=16

* the charge amplifier's surroundings in the column
xbias iref vdd 0 biasgen
xvout_wire vout 0 cparasitic c=30f
xvout_load vout 0 cap_cmim w=18u l=18u

* references through the source's 1 kOhm, decoupled as in the column
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
vth_source vth_source 0 {0.75*vdd}
rth vth_source vth 1k
xvth_decap vth 0 cap_cmim w=18u l=18u

* klu, because the default sparse solver reaches NaN in the operating point at ss_cold
* a shunt on every node gives the op-amp's inner nodes, which float while en is low, a dc path;
* without it the operating point at ss_cold fails, and with fast passives at -40 C and 1.08 V it
* also needs itl1=1000; with the drawn array that crossing converges at 500 GOhm and not at 1 TOhm
.option method=gear reltol=1e-4 klu rshunt=5e11 itl1=1000

.control
save v(vdd) v(clk) v(tm) v(rst) v(rstb) v(az) v(azb) v(en) v(enb) v(xen) v(wen) v(cclk)
tran 0.5n 605n

let half = v(vdd)[0]/2
let cycles = 6
let stop = 605n
* tm as sampled on each clk rise
let sampled = vector(6)
let sampled[0] = 1
let sampled[1] = 1
let sampled[2] = 0
let sampled[3] = 1
let sampled[4] = 1
let sampled[5] = 0

let errors = 0
let gap_wen_rst = 1
let gap_rst_en = 1
let gap_az_xen = 1
let gap_en_rst = 1
let gap_az_en = 1
let gap_xen_az = 1
let gap_xen_wen = 1
let az_min = 1
let az_max = 0
let after_cclk = 1
let after_clk = 1
let skew = 0
let en_high = 0
let xen_after_en = 0
let decision = 1
let valid = 1

* edges of each cycle
let k = 0
while k lt cycles
  let n = k + 1
  meas tran t_rise when v(clk)=$&half rise=$&n > /dev/null
  meas tran t_fall when v(clk)=$&half fall=$&n > /dev/null
  if k lt (cycles - 1)
    let m = n + 1
    meas tran t_next when v(clk)=$&half rise=$&m > /dev/null
  else
    let t_next = stop
  end

  * each edge starts at zero, so a missing one counts as out of order
  * the measures print nothing, which leaves the figures below as the bench's only output
  let wen_fall = 0
  let rst_fall = 0
  let rstb_rise = 0
  let en_rise = 0
  let enb_fall = 0
  let az_fall = 0
  let azb_rise = 0
  let xen_rise = 0
  let en_fall = 0
  let enb_rise = 0
  let rst_rise = 0
  let rstb_fall = 0
  let az_rise = 0
  let azb_fall = 0
  let xen_fall = 0
  let wen_rise = 0
  meas tran wen_fall when v(wen)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran rst_fall when v(rst)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran rstb_rise when v(rstb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran en_rise when v(en)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran enb_fall when v(enb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran az_fall when v(az)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran azb_rise when v(azb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran xen_rise when v(xen)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran en_fall when v(en)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran enb_rise when v(enb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran rst_rise when v(rst)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran rstb_fall when v(rstb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran az_rise when v(az)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran azb_fall when v(azb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran xen_fall when v(xen)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran wen_rise when v(wen)=$&half rise=1 td=$&t_rise > /dev/null

  * order, each edge inside its own cycle
  if wen_fall le t_rise
    let errors = errors + 1
  end
  if rst_fall le wen_fall
    let errors = errors + 1
  end
  if en_rise le rst_fall
    let errors = errors + 1
  end
  if az_fall le en_rise
    let errors = errors + 1
  end
  if xen_rise le az_fall
    let errors = errors + 1
  end
  if en_fall le t_fall
    let errors = errors + 1
  end
  if en_fall le xen_rise
    let errors = errors + 1
  end
  if rst_rise le en_fall
    let errors = errors + 1
  end
  if en_fall le az_rise
    let errors = errors + 1
  end
  if az_rise le xen_fall
    let errors = errors + 1
  end
  if xen_fall le t_fall
    let errors = errors + 1
  end
  if wen_rise le xen_fall
    let errors = errors + 1
  end
  if wen_rise ge t_next
    let errors = errors + 1
  end

  * gaps between dependent edges
  let gap = rst_fall - wen_fall
  if gap lt gap_wen_rst
    let gap_wen_rst = gap
  end
  let gap = en_rise - rst_fall
  if gap lt gap_rst_en
    let gap_rst_en = gap
  end
  let gap = xen_rise - az_fall
  if gap lt gap_az_xen
    let gap_az_xen = gap
  end
  let gap = rst_rise - en_fall
  if gap lt gap_en_rst
    let gap_en_rst = gap
  end
  let gap = en_fall - az_rise
  if gap lt gap_az_en
    let gap_az_en = gap
  end
  let gap = az_rise - xen_fall
  if gap lt gap_xen_az
    let gap_xen_az = gap
  end
  let gap = wen_rise - xen_fall
  if gap lt gap_xen_wen
    let gap_xen_wen = gap
  end
  let delay = az_fall - en_rise
  if delay lt az_min
    let az_min = delay
  end
  if delay gt az_max
    let az_max = delay
  end
  let delay = xen_rise - en_rise
  if delay gt xen_after_en
    let xen_after_en = delay
  end
  let delay = en_fall - en_rise
  if delay gt en_high
    let en_high = delay
  end
  * an en that never falls reads as a window of a second
  if en_fall le en_rise
    let en_high = 1
  end
  let delay = xen_fall - en_rise
  if delay lt valid
    let valid = delay
  end

  * complementary pairs
  let worst = abs(rstb_rise - rst_fall)
  let others = abs(rstb_fall - rst_rise)
  let worst = worst gt others ? worst : others
  let others = abs(enb_fall - en_rise)
  let worst = worst gt others ? worst : others
  let others = abs(enb_rise - en_fall)
  let worst = worst gt others ? worst : others
  let others = abs(azb_rise - az_fall)
  let worst = worst gt others ? worst : others
  let others = abs(azb_fall - az_rise)
  let worst = worst gt others ? worst : others
  if worst gt skew
    let skew = worst
  end

  * comparator clock, present only in tm-1 cycles
  if sampled[k] gt 0.5
    let cclk_rise = 0
    let cclk_fall = 0
    meas tran cclk_rise when v(cclk)=$&half rise=1 td=$&t_rise > /dev/null
    if cclk_rise le t_fall
      let errors = errors + 1
    end
    if xen_fall le cclk_rise
      let errors = errors + 1
    end
    let delay = xen_fall - cclk_rise
    if delay lt after_cclk
      let after_cclk = delay
    end
    let delay = cclk_rise - en_rise
    if delay lt decision
      let decision = delay
    end
    if k lt (cycles - 1)
      meas tran cclk_fall when v(cclk)=$&half fall=1 td=$&t_fall > /dev/null
      if cclk_fall lt t_next
        let errors = errors + 1
      end
      if (cclk_fall - cclk_rise) lt 45n
        let errors = errors + 1
      end
    end
  else
    let delay = xen_fall - t_fall
    if delay lt after_clk
      let after_clk = delay
    end
  end
  let k = k + 1
end

* edge counts, which catch glitches and runt pulses
let steps = length(time)
let later = time[1,steps-1] gt 5n
let started = time[1,steps-1] gt 12n
let level = v(cclk) gt half
let change = level[1,steps-1] - level[0,steps-2]
let count = mean((change gt 0.5) * started) * (steps - 1)
let expected = mean(sampled) * cycles
let errors = errors + abs(count - expected)
let count = mean((change lt -0.5) * started) * (steps - 1)
let errors = errors + abs(count - expected)
foreach signal rst rstb az azb en enb xen wen
  let level = v($signal) gt half
  let change = level[1,steps-1] - level[0,steps-2]
  let count = mean((change gt 0.5) * later) * (steps - 1)
  let errors = errors + abs(count - cycles)
  let count = mean((change lt -0.5) * later) * (steps - 1)
  let errors = errors + abs(count - cycles)
end

* figures
let least = gap_wen_rst
let least = gap_rst_en lt least ? gap_rst_en : least
let least = gap_az_xen lt least ? gap_az_xen : least
let least = gap_en_rst lt least ? gap_en_rst : least
let least = gap_az_en lt least ? gap_az_en : least
let least = gap_xen_az lt least ? gap_xen_az : least
let least = gap_xen_wen lt least ? gap_xen_wen : least
let least = after_cclk lt least ? after_cclk : least
let least = az_min lt least ? az_min : least
let min_gap_ns = 1e9 * least
let errors = floor(errors + 0.5)
let az_min_ns = 1e9 * az_min
let az_max_ns = 1e9 * az_max
* az_ns is the extreme farther from 8.5 ns, the middle of the auto-zero window
let az_ns = (az_max_ns - 8.5) gt (8.5 - az_min_ns) ? az_max_ns : az_min_ns
let hold_after_cclk_ns = 1e9 * after_cclk
let hold_after_clk_ns = 1e9 * after_clk
let pair_skew_ns = 1e9 * skew
let xen_after_en_ns = 1e9 * xen_after_en
let en_high_ns = 1e9 * en_high
let decision_ns = 1e9 * decision
let valid_ns = 1e9 * valid
let gap_wen_rst_ns = 1e9 * gap_wen_rst
let gap_rst_en_ns = 1e9 * gap_rst_en
let gap_az_xen_ns = 1e9 * gap_az_xen
let gap_en_rst_ns = 1e9 * gap_en_rst
let gap_az_en_ns = 1e9 * gap_az_en
let gap_xen_az_ns = 1e9 * gap_xen_az
let gap_xen_wen_ns = 1e9 * gap_xen_wen
echo "min_gap_ns = $&min_gap_ns"
echo "az_ns = $&az_ns"
echo "hold_after_cclk_ns = $&hold_after_cclk_ns"
echo "errors = $&errors"
echo "az_min_ns = $&az_min_ns"
echo "az_max_ns = $&az_max_ns"
echo "hold_after_clk_ns = $&hold_after_clk_ns"
echo "pair_skew_ns = $&pair_skew_ns"
echo "xen_after_en_ns = $&xen_after_en_ns"
echo "en_high_ns = $&en_high_ns"
echo "decision_ns = $&decision_ns"
echo "valid_ns = $&valid_ns"
echo "gap_wen_rst_ns = $&gap_wen_rst_ns"
echo "gap_rst_en_ns = $&gap_rst_en_ns"
echo "gap_az_xen_ns = $&gap_az_xen_ns"
echo "gap_en_rst_ns = $&gap_en_rst_ns"
echo "gap_az_en_ns = $&gap_az_en_ns"
echo "gap_xen_az_ns = $&gap_xen_az_ns"
echo "gap_xen_wen_ns = $&gap_xen_wen_ns"
.endc

.end
