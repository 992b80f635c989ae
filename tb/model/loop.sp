model block run: charge amplifier loop gain at low frequency

.include header.spice
.include cells.spice
.include params.spice

* supply and vcm
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
xbias vn vcas vp vdd 0 biasgen
xleg iref vn vcas vp vdd 0 bias_leg

* phases held in the amplify phase: bias on, reset and auto-zero open
vrst rst 0 0
vrstb rstb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}

* amplifier with a Tian probe between drive and out
xamp vcm col drive vdd 0 iref vdd 0 opamp
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd col out vcm rst rstb az azb vdd 0 cim_array
rbl bl 0 1k
rblb blb vdd 1k
vprobe out drive dc 0 ac 1
iprobe 0 out dc 0 ac 0

* the array with its word lines and plates low, and the loads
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
