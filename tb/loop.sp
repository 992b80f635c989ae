charge amplifier loop gain, amplify and auto-zero, through a Tian probe at the op-amp output

* supply, vcm from the SoC through 1 kOhm, bias from the generator
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
xbias vn vcas vp vdd 0 biasgen
xleg iref vn vcas vp vdd 0 bias_leg

* phases held: bias on, reset open, auto-zero set by vaz
vrst rst 0 0
vrstb rstb 0 {vdd}
vaz az 0 {closed*vdd}
vazb azb 0 {(1-closed)*vdd}
.param closed=0

* amplifier with its probe between drive and out
xamp vcm col drive vdd 0 iref vdd 0 opamp
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd col out vcm rst rstb az azb vdd 0 cim_array
vprobe out drive dc 0 ac 1
iprobe 0 out dc 0 ac 0

* the array's bit lines held, with the cells' word lines low and plates low
rbl bl 0 1k
rblb blb vdd 1k

* vout: comparator input, wire and the next stage's 0.5 pF
xcomparator out vcm 0 above vdd 0 strongarm
xout_wire out 0 cparasitic c=30f
xload out 0 cap_cmim w=18u l=18u

* in the amplify phase the column node has no dc path; 1 MOhm stands for the operating point
* that auto-zero leaves, and its zero with cf lies near 0.4 MHz, far below the crossover
rdc out col 1meg
.nodeset v(out)={0.75*vdd} v(drive)={0.75*vdd} v(col)={0.75*vdd}

.option method=gear reltol=1e-4 rshunt=1e12
.control
* amplify phase
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10k 3g
let vx = v(out)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 3g
let loop = -1/(1-1/(2*(ac1.ix*v(out) - ac1.vx*i(vprobe)) + ac1.vx + i(vprobe)))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac crossing when gain_db=0 fall=1
meas ac phase_at find phase_deg at=crossing
let pm_deg = 180 + phase_at
meas ac last_crossing when gain_db=0 fall=last
meas ac phase_last find phase_deg at=last_crossing
let pm_last_deg = 180 + phase_last
meas ac turn when phase_deg=-180 fall=1
meas ac gain_at_turn find gain_db at=turn
let gm_db = -gain_at_turn
let ugf_mhz = crossing/1e6
echo "pm_deg = $&pm_deg"
echo "pm_last_deg = $&pm_last_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"
wrdata loop.data gain_db phase_deg

* auto-zero phase, unity gain through the az switch
alterparam closed=1
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10k 3g
let vx = v(out)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 3g
let loop = -1/(1-1/(2*(ac3.ix*v(out) - ac3.vx*i(vprobe)) + ac3.vx + i(vprobe)))
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac crossing_az when gain_db=0 fall=1
meas ac phase_at_az find phase_deg at=crossing_az
let pm_az_deg = 180 + phase_at_az
meas ac last_crossing_az when gain_db=0 fall=last
meas ac phase_last_az find phase_deg at=last_crossing_az
let pm_az_last_deg = 180 + phase_last_az
meas ac turn_az when phase_deg=-180 fall=1
meas ac gain_at_turn_az find gain_db at=turn_az
let gm_az_db = -gain_at_turn_az
let ugf_az_mhz = crossing_az/1e6
echo "pm_az_deg = $&pm_az_deg"
echo "pm_az_last_deg = $&pm_az_last_deg"
echo "gm_az_db = $&gm_az_db"
echo "ugf_az_mhz = $&ugf_az_mhz"
.endc
.end
