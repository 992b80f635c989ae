charge amplifier output noise in the amplify phase, from .noise

.include spice/chargeamp.spice

* supply, vcm from the SoC through 1 kOhm, bias from the generator
vdd vdd 0 {vdd}
vcm_source vcm_source 0 dc {0.75*vdd} ac 1
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
xbias iref vdd 0 biasgen

* phases held in the amplify phase: bias on, reset and auto-zero open
vrst rst 0 0
vrstb rstb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
xamp col vcm out out rst rstb az azb vdd 0 iref vdd 0 chargeamp

* the column's 16 cells with their plates low, and the wire
xcell0 0 bl blb vdd col vdd 0 cim_cell
xcell1 0 bl blb vdd col vdd 0 cim_cell
xcell2 0 bl blb vdd col vdd 0 cim_cell
xcell3 0 bl blb vdd col vdd 0 cim_cell
xcell4 0 bl blb vdd col vdd 0 cim_cell
xcell5 0 bl blb vdd col vdd 0 cim_cell
xcell6 0 bl blb vdd col vdd 0 cim_cell
xcell7 0 bl blb vdd col vdd 0 cim_cell
xcell8 0 bl blb vdd col vdd 0 cim_cell
xcell9 0 bl blb vdd col vdd 0 cim_cell
xcell10 0 bl blb vdd col vdd 0 cim_cell
xcell11 0 bl blb vdd col vdd 0 cim_cell
xcell12 0 bl blb vdd col vdd 0 cim_cell
xcell13 0 bl blb vdd col vdd 0 cim_cell
xcell14 0 bl blb vdd col vdd 0 cim_cell
xcell15 0 bl blb vdd col vdd 0 cim_cell
rbl bl 0 1k
rblb blb vdd 1k
xcol_wire col 0 cparasitic c=25f

* vout: comparator input, wire and the next stage's 0.5 pF
xcomparator out vcm 0 above vdd 0 strongarm
xout_wire out 0 cparasitic c=30f
xload out 0 cap_cmim w=18u l=18u

* 1 GOhm sets the operating point that auto-zero leaves; it is noiseless here, because in the
* circuit the column floats during the amplify phase
rdc out col 1e9 noisy=0
.nodeset v(out)={0.75*vdd} v(col)={0.75*vdd}

* no klu, which breaks .noise
.option method=gear reltol=1e-4
.control
noise v(out) vcm_source dec 20 1k 10g
setplot noise2
let band_uv = 1e6*onoise_total
echo "output_noise_uv = $&band_uv"
setplot noise1
noise v(out) vcm_source dec 20 1meg 10g
setplot noise4
let wide_uv = 1e6*onoise_total
echo "output_noise_1meg_uv = $&wide_uv"
setplot noise3
wrdata noise.data onoise_spectrum
.endc
.end
