charge amplifier output noise in the amplify phase, from .noise

* supply, vcm from the SoC through 1 kOhm, bias from the generator
vdd vdd 0 {vdd}
vcm_source vcm_source 0 dc {0.75*vdd} ac 1
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u
xbias vn vcas vp vdd 0 biasgen
xleg iref vn vcas vp vdd 0 bias_leg

* phases held in the amplify phase: bias on, reset and auto-zero open
vrst rst 0 0
vrstb rstb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
xamp vcm col out vdd 0 iref vdd 0 opamp
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd col out vcm rst rstb az azb vdd 0 cim_array

* the array's bit lines held, with the cells' word lines low and plates low
rbl bl 0 1k
rblb blb vdd 1k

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
