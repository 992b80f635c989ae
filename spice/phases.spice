.subckt phases clk tm rst rstb az azb en enb xen wen cclk vdd vss

* clock input and test-mode sample
xck ck clk vdd vss sg13g2_buf_2
xck_n ck_n ck vdd vss sg13g2_inv_1
xtm tq tq_n ck tm vdd vdd vss sg13g2_dfrbp_1

* comparator clock and its tm-0 twin
* both are forced low by ck itself, and tq settles only after ck has risen, so a tm change can never cut a pulse
xcclk_pre cclk_pre ck tq_n vdd vss sg13g2_nor2_1
xcclk cclk cclk_pre vdd vss sg13g2_buf_4                 ; StrongARM clock
xtwin_pre twin_pre ck tq vdd vss sg13g2_nor2_1
xtwin twin twin_pre vdd vss sg13g2_buf_1

* decision hold
* the plates stay up and vout stays driven for 4 ns after cclk rises, also with tm 0
xdone done_n cclk twin vdd vss sg13g2_nor2_1
xhold_delay done_n held vdd vss delay length=42u side=14u ; 4 ns or more at the fastest corner
xhold hold done_n held vdd vss sg13g2_or2_1

* return to vcm
* xen drops the plates when the hold ends and az closes just after, so the op-amp brings out back
* to vcm in unity gain, where it settles fastest; en falls at the end of the return and rst closes after it
xreturn_delay hold return_late vdd vss delay length=40u side=14u ; covers the slew of a count-16 return and its settling
xreturn returned hold return_late vdd vss sg13g2_or2_1

* write window, open once the plates are down
xwen_pre wen_pre ck xen_late vdd vss sg13g2_nor2_1
xwen wen wen_pre vdd vss sg13g2_buf_2                    ; word-line gates

* reset switch, opened by wen falling and closed by en falling
* the write window opens while en is still high, so with ck low only en_late holds rst open;
* rst_hold covers the clk falling edge against a glitch between the two terms
* an rc delay behind every launching edge keeps each gap above 0.5 ns where gates are fastest
xwen_delay wen wen_d2 vdd vss delay
xwen_n wen_late_n wen_d2 vdd vss sg13g2_inv_1
xrst_hold rst_hold en_late wen_late_n vdd vss sg13g2_and2_1
xrst_pre rst_pre ck wen_late_n en_late ck_n rst_hold vdd vss sg13g2_a221oi_1
xrst_a rst_mid rst_pre vdd vss sg13g2_inv_2             ; the split node, drives one inverter of each side
xrst rst rst_mid vdd vss sg13g2_inv_4                    ; switch gates of four columns
xrstb_a rstb_mid rst_mid vdd vss sg13g2_inv_2            ; keeps the a221oi's slow edge off both last stages
xrstb rstb rstb_mid vdd vss sg13g2_inv_4                 ; same as rst's, so the pair skew holds with one column or four

* bias enable, raised a start delay after rst opens and dropped at the end of the return
* the start delay repeats the hold and return delays behind clk's falling edge, so the window
* stays shorter than clk's high time at every corner
xstart_hold rst start_held vdd vss delay length=42u side=14u       ; copy of the hold delay
xstart_return start_held rst_d2 vdd vss delay length=40u side=14u ; copy of the return delay
xrst_n rst_late_n rst_d2 vdd vss sg13g2_inv_1
xen_pre en_pre_n rst_late_n ck_n returned vdd vss sg13g2_o21ai_1
xen_mid en_mid en_pre_n vdd vss sg13g2_inv_4            ; a sharp edge into both sides of the pair
xen_a en_a en_mid vdd vss sg13g2_inv_4                   ; a quarter of en's last stage
xen en en_a vdd vss sg13g2_inv_8                         ; op-amp switch gates of four columns
xenb enb en_mid vdd vss sg13g2_inv_8                     ; en's drive, its heavier pmos load takes up en's extra stage
xen_delay en en_late vdd vss delay

* auto-zero delay
* the rppd and cmim time constant tracks the op-amp's bandwidth, whose gm follows 1/R of the constant-gm bias
* the node is cleared only after en_late falls, so it is ready for the next window
xrc_drive rc_drive en vdd vss sg13g2_buf_4               ; strong enough that the rppd alone sets the charging
xrc_res rc_drive rc vss rppd w=1u l=126u                 ; 33 kOhm, the biasgen's width so both track
xrc_cap rc vss cap_cmim w=14u l=14u                      ; 0.3 pF, az opens 8 ns after en at tt
xrc_keep rc_keep en en_late vdd vss sg13g2_or2_1
xrc_clear rc vdd rc_keep vdd vss sg13g2_einvn_2          ; an nmos pull-down while rc_keep is low
xth_n th_n rc vdd vss sg13g2_inv_2                       ; its threshold moves less over the corners than inv_1's
xth th th_n vdd vss sg13g2_inv_1
xaz_hold hold az_hold vdd vss delay                       ; az closes just after xen falls, a phase gap apart
xaz_pre az_pre en_late th az_hold vdd vss sg13g2_nand3_1
xaz_a az_mid az_pre vdd vss sg13g2_inv_2                 ; the split node, as rst's
xaz az az_mid vdd vss sg13g2_inv_4                       ; switch gates of four columns
xazb_a azb_mid az_mid vdd vss sg13g2_inv_2               ; as rst's pair
xazb azb azb_mid vdd vss sg13g2_inv_4

* sample enable, set by az falling, dropped by the end of the hold and cleared once rst has closed
xaz_delay az az_late vdd vss delay
xset xen_state az_late xen_state_n vdd vss sg13g2_nand2_1
xclear xen_state_n xen_state rst_late_n vdd vss sg13g2_nand2_1
xxen_n xen_n xen_state hold vdd vss sg13g2_nand2_1
xxen xen xen_n vdd vss sg13g2_inv_2                       ; row NAND2 gates
xxen_delay xen xen_late vdd vss delay

.ends phases
