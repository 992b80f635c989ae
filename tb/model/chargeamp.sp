model block run: charge amplifier offset, step and settling

.include header.spice
.include cells.spice
.include params.spice
.include spice/chargeamp.spice

* supply, vcm from the SoC through 1 kOhm
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k
xvcm_decap vcm 0 cap_cmim w=50u l=50u

* clock, counts 0, 0 and 16 in three read windows
vclk_source clk_source 0 pwl(0 0 5n 0 5.3n {vdd} 55n {vdd} 55.3n 0 105n 0 105.3n {vdd} 155n {vdd} 155.3n 0
+ 205n 0 205.3n {vdd} 255n {vdd} 255.3n 0)
rclk clk_source clk 1k
xclk_wire clk 0 cparasitic c=10f
vselect_source select_source 0 pwl(0 0 202n 0 202.3n {vdd} 261n {vdd} 261.3n 0)
rselect select_source select 1k
xselect_wire select 0 cparasitic c=10f

* phases, bias and amplifier as in the column
xphases clk 0 rst rstb az azb en enb xen wen cclk vdd 0 phases
xbias iref vdd 0 biasgen
xamp col vcm vout vout rst rstb az azb en enb iref vdd 0 chargeamp

* sixteen unit capacitors, their plates driven like the cells' product gates
xplate0 plate0 select xen vdd 0 sg13g2_and2_1
xplate1 plate1 select xen vdd 0 sg13g2_and2_1
xplate2 plate2 select xen vdd 0 sg13g2_and2_1
xplate3 plate3 select xen vdd 0 sg13g2_and2_1
xplate4 plate4 select xen vdd 0 sg13g2_and2_1
xplate5 plate5 select xen vdd 0 sg13g2_and2_1
xplate6 plate6 select xen vdd 0 sg13g2_and2_1
xplate7 plate7 select xen vdd 0 sg13g2_and2_1
xplate8 plate8 select xen vdd 0 sg13g2_and2_1
xplate9 plate9 select xen vdd 0 sg13g2_and2_1
xplate10 plate10 select xen vdd 0 sg13g2_and2_1
xplate11 plate11 select xen vdd 0 sg13g2_and2_1
xplate12 plate12 select xen vdd 0 sg13g2_and2_1
xplate13 plate13 select xen vdd 0 sg13g2_and2_1
xplate14 plate14 select xen vdd 0 sg13g2_and2_1
xplate15 plate15 select xen vdd 0 sg13g2_and2_1
xunit0 col plate0 cap_cmim w={cu_w} l={cu_l}
xunit1 col plate1 cap_cmim w={cu_w} l={cu_l}
xunit2 col plate2 cap_cmim w={cu_w} l={cu_l}
xunit3 col plate3 cap_cmim w={cu_w} l={cu_l}
xunit4 col plate4 cap_cmim w={cu_w} l={cu_l}
xunit5 col plate5 cap_cmim w={cu_w} l={cu_l}
xunit6 col plate6 cap_cmim w={cu_w} l={cu_l}
xunit7 col plate7 cap_cmim w={cu_w} l={cu_l}
xunit8 col plate8 cap_cmim w={cu_w} l={cu_l}
xunit9 col plate9 cap_cmim w={cu_w} l={cu_l}
xunit10 col plate10 cap_cmim w={cu_w} l={cu_l}
xunit11 col plate11 cap_cmim w={cu_w} l={cu_l}
xunit12 col plate12 cap_cmim w={cu_w} l={cu_l}
xunit13 col plate13 cap_cmim w={cu_w} l={cu_l}
xunit14 col plate14 cap_cmim w={cu_w} l={cu_l}
xunit15 col plate15 cap_cmim w={cu_w} l={cu_l}

* loads: column wire, comparator, vout wire and the next stage's 0.5 pF
xcol_wire col 0 cparasitic c=25f
xcomparator vout vcm cclk above vdd 0 strongarm
xvout_wire vout 0 cparasitic c=30f
xload vout 0 cap_cmim w=18u l=18u

.option method=gear klu reltol=1e-4 rshunt=1e12 itl1=1000
.control
save v(vout) v(vcm) v(xen) v(en)
tran 0.1n 300n
wrdata chargeamp.data v(vout) v(vcm) v(xen) v(en)
.endc
.end
