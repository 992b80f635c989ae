"""The phase generator's figures, measured in ngspice's control language from the saved phase lines."""

FIGURES = """\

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
  meas tran wen_fall when v({prefix}wen)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran rst_fall when v({prefix}rst)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran rstb_rise when v({prefix}rstb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran en_rise when v({prefix}en)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran enb_fall when v({prefix}enb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran az_fall when v({prefix}az)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran azb_rise when v({prefix}azb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran xen_rise when v({prefix}xen)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran en_fall when v({prefix}en)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran enb_rise when v({prefix}enb)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran rst_rise when v({prefix}rst)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran rstb_fall when v({prefix}rstb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran az_rise when v({prefix}az)=$&half rise=1 td=$&t_rise > /dev/null
  meas tran azb_fall when v({prefix}azb)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran xen_fall when v({prefix}xen)=$&half fall=1 td=$&t_rise > /dev/null
  meas tran wen_rise when v({prefix}wen)=$&half rise=1 td=$&t_rise > /dev/null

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
    meas tran cclk_rise when v({prefix}cclk)=$&half rise=1 td=$&t_rise > /dev/null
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
      meas tran cclk_fall when v({prefix}cclk)=$&half fall=1 td=$&t_fall > /dev/null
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
let later = time[1,steps-1] gt {later}n
let started = time[1,steps-1] gt {started}n
let level = v({prefix}cclk) gt half
let change = level[1,steps-1] - level[0,steps-2]
let count = mean((change gt 0.5) * started) * (steps - 1)
let expected = mean(sampled) * cycles
let errors = errors + abs(count - expected)
* a cclk pulse of the last cycle falls at the next clk rise, after the run
let count = mean((change lt -0.5) * started) * (steps - 1)
let errors = errors + abs(count - expected + sampled[cycles - 1])
foreach signal rst rstb az azb en enb xen wen
  let level = v({prefix}$signal) gt half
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
"""


def phase_figures(sampled: list[int], stop_ns: float, prefix: str = "", first_rise_ns: float = 10.0) -> list[str]:
    """Control lines that print the phase figures of a run whose clk rises once a cycle from first_rise_ns.

    sampled holds tm as the phase generator samples it on each clk rise; the phase lines are v(PREFIX rst) and so on."""
    lines = [
        "let half = v(vdd)[0]/2",
        f"let cycles = {len(sampled)}",
        f"let stop = {stop_ns:g}n",
        "* tm as sampled on each clk rise",
        f"let sampled = vector({len(sampled)})",
    ]
    lines += [f"let sampled[{k}] = {bit}" for k, bit in enumerate(sampled)]
    text = FIGURES.format(prefix=prefix, later=f"{first_rise_ns - 5:g}", started=f"{first_rise_ns + 2:g}")
    return lines + text.splitlines()
