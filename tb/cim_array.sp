cim_array step and row-line coupling bench

* supplies and references
vdd vdd 0 {vdd}
vcm_source vcm_drive 0 {0.75*vdd}
rcm vcm_drive vcm 1k

* write data: ones until 55 ns, then zeros
vdata data_drive 0 pwl(0 {vdd} 55n {vdd} 55.25n 0)
rdata data_drive data 1k
xbl_driver  bl  data vdd 0 sg13g2_buf_2
xblb_driver blb data vdd 0 sg13g2_inv_2

* word lines, one write of all sixteen cells in each half
vword word_drive 0 pwl(0 0 2n 0 2.25n {vdd} 12n {vdd} 12.25n 0 62n 0 62.25n {vdd} 72n {vdd} 72.25n 0)
rword0 word_drive word0 1k
rword1 word_drive word1 1k
rword2 word_drive word2 1k
rword3 word_drive word3 1k
rword4 word_drive word4 1k
rword5 word_drive word5 1k
rword6 word_drive word6 1k
rword7 word_drive word7 1k
rword8 word_drive word8 1k
rword9 word_drive word9 1k
rword10 word_drive word10 1k
rword11 word_drive word11 1k
rword12 word_drive word12 1k
rword13 word_drive word13 1k
rword14 word_drive word14 1k
rword15 word_drive word15 1k

* row lines fall together at 30 ns (plates rise) and at 105 ns (plates stay low)
vrow row_drive 0 pwl(0 {vdd} 30n {vdd} 30.25n 0 58n 0 58.25n {vdd} 105n {vdd} 105.25n 0)
rrow0 row_drive xb0 1k
rrow1 row_drive xb1 1k
rrow2 row_drive xb2 1k
rrow3 row_drive xb3 1k
rrow4 row_drive xb4 1k
rrow5 row_drive xb5 1k
rrow6 row_drive xb6 1k
rrow7 row_drive xb7 1k
rrow8 row_drive xb8 1k
rrow9 row_drive xb9 1k
rrow10 row_drive xb10 1k
rrow11 row_drive xb11 1k
rrow12 row_drive xb12 1k
rrow13 row_drive xb13 1k
rrow14 row_drive xb14 1k
rrow15 row_drive xb15 1k

* reset and auto-zero closed until 20 ns and again from 75 to 95 ns
vrst rst_drive 0 pwl(0 {vdd} 20n {vdd} 20.25n 0 75n 0 75.25n {vdd} 95n {vdd} 95.25n 0)
vrstb rstb_drive 0 pwl(0 0 20n 0 20.25n {vdd} 75n {vdd} 75.25n 0 95n 0 95.25n {vdd})
rrst rst_drive rst 1k
rrstb rstb_drive rstb 1k
raz rst_drive az 1k
razb rstb_drive azb 1k

* out held at vcm as the op-amp would hold it, stepped down at 45 ns
* the op-amp's input capacitance on col would scale both col responses alike, so their ratio needs no op-amp
.param out_step = -0.3
vout_source out_drive 0 pwl(0 {0.75*vdd} 45n {0.75*vdd} 45.25n {0.75*vdd+out_step} 75n {0.75*vdd+out_step} 75.25n {0.75*vdd})
rout out_drive out 1k

xarray word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 bl blb
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 xb15 col out vcm rst rstb az azb vdd 0 cim_array

.option method=gear reltol=1e-4
.control
save v(vdd) v(col) v(out)
tran 0.5n 125n

let supply = v(vdd)[0]

* col change from the plates, all sixteen cells at 1
meas tran col_before_plates find v(col) at=29n
meas tran col_after_plates find v(col) at=44n

* col change from out, plates held
meas tran col_before_out find v(col) at=44.5n
meas tran col_after_out find v(col) at=54n
meas tran out_before find v(out) at=44.5n
meas tran out_after find v(out) at=54n

* col change from the row lines, all cells at 0
meas tran col_before_rows find v(col) at=104n
meas tran col_after_rows find v(col) at=120n

let plate_shift = col_after_plates - col_before_plates
let out_gain = (col_after_out - col_before_out)/(out_after - out_before)
let row_shift = col_after_rows - col_before_rows

* output per count of an ideal op-amp at the nominal 1.2 V, and the row lines' charge in counts
* the plates swing by the corner's vdd, so the step is scaled to 1.2 V to hold one limit at every corner
let step_mv = 1e3*1.2*(plate_shift/supply/16)/out_gain
let coupling_count = abs(row_shift/out_gain)/(supply/40)
let col_plate_shift_mv = 1e3*plate_shift
let col_out_gain = out_gain

echo "step_mv = $&step_mv"
echo "coupling_count = $&coupling_count"
echo "col_plate_shift_mv = $&col_plate_shift_mv"
echo "col_out_gain = $&col_out_gain"
.endc
.end
