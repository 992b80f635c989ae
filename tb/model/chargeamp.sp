model block run: charge amplifier offset, step and settling

.include header.spice
.include cells.spice
.include params.spice
.include spice/column_slice.spice

* supply, vcm from the SoC through 1 kOhm
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {0.75*vdd}
rcm vcm_source vcm 1k

* clock, counts 0, 0 and 16 in three read windows
vclk_source clk_source 0 pwl(0 0 5n 0 5.3n {vdd} 55n {vdd} 55.3n 0 105n 0 105.3n {vdd} 155n {vdd} 155.3n 0
+ 205n 0 205.3n {vdd} 255n {vdd} 255.3n 0)
rclk clk_source clk 1k
xclk_wire clk 0 cparasitic c=10f
vselect_source select_source 0 pwl(0 0 202n 0 202.3n {vdd} 261n {vdd} 261.3n 0)
rselect select_source select 1k
xselect_wire select 0 cparasitic c=10f

* phases and bias as in the column
xphases clk 0 rst rstb az azb en enb xen wen cclk vdd 0 phases
xbias vn vcas vp vdd 0 biasgen
xleg iref vn vcas vp vdd 0 bias_leg
xiref_wire iref 0 cparasitic c=20f

* the column's slice, every cell written to 1 in the first write window, rows selected together
xslice data vcm vcm vout above word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15 rst rstb az azb en enb cclk iref vdd 0 column_slice
vdata data_source 0 {vdd}
rdata data_source data 1k
vword_source word_source 0 pwl(0 0 62n 0 62.3n {vdd} 82n {vdd} 82.3n 0)
rword word_source word_input 1k
xrow0 xb0 select xen vdd 0 sg13g2_nand2_1
xword0 word0 word_input wen vdd 0 sg13g2_and2_1
xrow1 xb1 select xen vdd 0 sg13g2_nand2_1
xword1 word1 word_input wen vdd 0 sg13g2_and2_1
xrow2 xb2 select xen vdd 0 sg13g2_nand2_1
xword2 word2 word_input wen vdd 0 sg13g2_and2_1
xrow3 xb3 select xen vdd 0 sg13g2_nand2_1
xword3 word3 word_input wen vdd 0 sg13g2_and2_1
xrow4 xb4 select xen vdd 0 sg13g2_nand2_1
xword4 word4 word_input wen vdd 0 sg13g2_and2_1
xrow5 xb5 select xen vdd 0 sg13g2_nand2_1
xword5 word5 word_input wen vdd 0 sg13g2_and2_1
xrow6 xb6 select xen vdd 0 sg13g2_nand2_1
xword6 word6 word_input wen vdd 0 sg13g2_and2_1
xrow7 xb7 select xen vdd 0 sg13g2_nand2_1
xword7 word7 word_input wen vdd 0 sg13g2_and2_1
xrow8 xb8 select xen vdd 0 sg13g2_nand2_1
xword8 word8 word_input wen vdd 0 sg13g2_and2_1
xrow9 xb9 select xen vdd 0 sg13g2_nand2_1
xword9 word9 word_input wen vdd 0 sg13g2_and2_1
xrow10 xb10 select xen vdd 0 sg13g2_nand2_1
xword10 word10 word_input wen vdd 0 sg13g2_and2_1
xrow11 xb11 select xen vdd 0 sg13g2_nand2_1
xword11 word11 word_input wen vdd 0 sg13g2_and2_1
xrow12 xb12 select xen vdd 0 sg13g2_nand2_1
xword12 word12 word_input wen vdd 0 sg13g2_and2_1
xrow13 xb13 select xen vdd 0 sg13g2_nand2_1
xword13 word13 word_input wen vdd 0 sg13g2_and2_1
xrow14 xb14 select xen vdd 0 sg13g2_nand2_1
xword14 word14 word_input wen vdd 0 sg13g2_and2_1
xrow15 xb15 select xen vdd 0 sg13g2_nand2_1
xword15 word15 word_input wen vdd 0 sg13g2_and2_1

* loads: the column's estimated xen and wen wires and the next stage's 0.5 pF
xxen_wire xen 0 cparasitic c=25f
xwen_wire wen 0 cparasitic c=25f
xload vout 0 cap_cmim w=18u l=18u

.option method=gear klu reltol=1e-4 rshunt=1e11 itl1=1000
.control
save v(vout) v(xslice.vcm_local) v(xen) v(en)
tran 0.1n 300n
wrdata chargeamp.data v(vout) v(xslice.vcm_local) v(xen) v(en)
.endc
.end
