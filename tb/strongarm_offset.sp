strongarm trip point over the input range

.param level=0.75 difference=0

vdd vdd 0 {vdd}

* clock low at the operating point, so each decision starts from reset
vclock_source clock_drive 0 pwl(0 0 0.2n 0 0.3n {vdd})
xclock_buffer clk clock_drive vdd 0 sg13g2_buf_2
xclock_wire clk 0 cparasitic c=10f

* vout on inp held at the level, the tester's vth on inn moved by the difference
vinp_source inp_drive 0 {level*vdd}
vinn_source inn_drive 0 {level*vdd-difference}

* source impedance and the 0.5 pF load of vout, the same on vth
rinp inp_drive inp 1k
xinp_load inp 0 cap_cmim w=18.3u l=18.3u
xinp_wire inp 0 cparasitic c=20f
rinn inn_drive inn 1k
xinn_load inn 0 cap_cmim w=18.3u l=18.3u
xinn_wire inn 0 cparasitic c=20f

xdut inp inn clk out vdd 0 strongarm

* output load
xout_wire out 0 cparasitic c=20f
xout_load out_bar out vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.control
save v(vdd) v(out) v(xdut.decide_n) v(xdut.decide_p)

* search windows
* 0.75 vdd is searched over the wide window. each lower level starts in the narrow window
* around the trip point just found, and falls back to the wide one if its bit does not
* change there. both leave a bracket of 0.125 mV.
* the wide window is moved by a quarter of that bracket so that no probe sits at exactly
* zero, where the nominal comparator is balanced and decides only from numerical noise.
let wide_span = 64m
let nudge = 31.25u
let wide_steps = 10
let narrow_span = 8m
let narrow_steps = 7

let failures = 0
let center = 0
let reference = 0
let shift = 0
let first = 1

foreach tag 075 065 055 045 035
  let level = $tag/100
  alterparam level = $&level
  let attempt = first
  let found = 0
  let undecided = 0
  while attempt lt 2
    if attempt eq 0
      let low = center - narrow_span
      let high = center + narrow_span
      let steps = narrow_steps
    else
      let low = nudge - wide_span
      let high = nudge + wide_span
      let steps = wide_steps
    end
    let seen_low = 0
    let seen_high = 0
    let k = 0
    while k lt steps
      let middle = (low + high)/2
      alterparam difference = $&middle
      reset
      tran 100p 4n
      let supply = v(vdd)[0]
      let last = length(v(out)) - 1
      let bit_level = v(out)[last]
      let split = abs(v(xdut.decide_n)[last] - v(xdut.decide_p)[last])

      * a bit counts only with the output at a rail and the latch fully split
      if split lt 0.8*supply
        let undecided = undecided + 1
      else
        if bit_level gt 0.9*supply
          let high = middle
          let seen_high = 1
        end
        if bit_level lt 0.1*supply
          let low = middle
          let seen_low = 1
        end
        if abs(bit_level - supply/2) lt 0.4*supply
          let undecided = undecided + 1
        end
      end
      let k = k + 1
    end
    if seen_low*seen_high gt 0.5
      let found = 1
      break
    end
    let attempt = attempt + 1
  end

  if found*(undecided eq 0) gt 0.5
    let offset_mv = floor(1e7*(low + high)/2 + 0.5)/1e4
    echo "offset_{$tag}_mv = $&offset_mv"
    let center = (low + high)/2
    if first eq 1
      let reference = offset_mv
    end
    let distance = offset_mv - reference
    if first eq 0
      echo "shift_{$tag}_mv = $&distance"
    end
    if abs(distance) gt shift
      let shift = abs(distance)
    end
  else
    echo "error: no trip point at $&level vdd, $&undecided undecided decisions"
    let failures = failures + 1
  end
  let first = 0
end

echo "search_failures = $&failures"
if failures eq 0
  echo "offset_shift_mv = $&shift"
end
.endc
.end
