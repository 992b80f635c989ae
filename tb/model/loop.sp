model block run: charge amplifier loop gain at low frequency

.include header.spice
.include cells.spice
.include params.spice
.include spice/chargeamp.spice

* supply and vcm
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
xbias iref vdd 0 biasgen

* phases held in the amplify phase: bias on, reset and auto-zero open
vrst rst 0 0
vrstb rstb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}

* amplifier with a Tian probe between drive and out
xamp col vcm drive out rst rstb az azb vdd 0 iref vdd 0 chargeamp
vprobe out drive dc 0 ac 1
iprobe 0 out dc 0 ac 0

* sixteen unit capacitors with their plates low, and the loads
xunit0 col 0 cap_cmim w={cu_w} l={cu_l}
xunit1 col 0 cap_cmim w={cu_w} l={cu_l}
xunit2 col 0 cap_cmim w={cu_w} l={cu_l}
xunit3 col 0 cap_cmim w={cu_w} l={cu_l}
xunit4 col 0 cap_cmim w={cu_w} l={cu_l}
xunit5 col 0 cap_cmim w={cu_w} l={cu_l}
xunit6 col 0 cap_cmim w={cu_w} l={cu_l}
xunit7 col 0 cap_cmim w={cu_w} l={cu_l}
xunit8 col 0 cap_cmim w={cu_w} l={cu_l}
xunit9 col 0 cap_cmim w={cu_w} l={cu_l}
xunit10 col 0 cap_cmim w={cu_w} l={cu_l}
xunit11 col 0 cap_cmim w={cu_w} l={cu_l}
xunit12 col 0 cap_cmim w={cu_w} l={cu_l}
xunit13 col 0 cap_cmim w={cu_w} l={cu_l}
xunit14 col 0 cap_cmim w={cu_w} l={cu_l}
xunit15 col 0 cap_cmim w={cu_w} l={cu_l}
xcol_wire col 0 cparasitic c=25f
xcomparator out vcm 0 above vdd 0 strongarm
xout_wire out 0 cparasitic c=30f
xload out 0 cap_cmim w=18u l=18u

* the column node has no dc path in the amplify phase; 1 GOhm sets the operating point that
* auto-zero leaves against the switches' leakage, and its zero with cf near 0.4 kHz lies below the
* 2 kHz read-out, which lies below the op-amp's first pole
rdc out col 1e9
.nodeset v(out)={0.75*vdd} v(drive)={0.75*vdd} v(col)={0.75*vdd}

* the 1 TOhm node shunt of the transient benches; without it the operating point at ss_cold
* settled with out at the rail and col 0.1 V below vcm
.option method=gear reltol=1e-4 rshunt=1e12
.control
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 10 100 10k
let vx = v(out)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 10 100 10k
let loop = -1/(1-1/(2*(ac1.ix*v(out) - ac1.vx*i(vprobe)) + ac1.vx + i(vprobe)))
let gain_db = db(loop)
meas ac loop_gain_db find gain_db at=2k
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
