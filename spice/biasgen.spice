.subckt biasgen vn vcas vp vdd vss

* pmos mirror
xmp1 vn vp vdd vdd sg13_lv_pmos w=8u l=1u        ; 5 uA a branch at tt
xmp2 vp vp vdd vdd sg13_lv_pmos w=8u l=1u        ; mirror diode, same as xmp1
xmp3 vcas vp vdd vdd sg13_lv_pmos w=4u l=1u      ; half a branch for the cascode bias

* beta multiplier
xmc1 vn vcas n1 vss sg13_lv_nmos w=8u l=0.5u     ; quarter of the leg cascode, so n1 sits with the leg's source
xm1 n1 vn vss vss sg13_lv_nmos w=8u l=2u         ; unit device, four times the area of a 4 by 1 um unit to halve the legs' mismatch
xmc2 vp vcas n2 vss sg13_lv_nmos w=8u l=0.5u     ; same as xmc1, keeps vdd off the drain of xm2
xm2 n2 vn nr vss sg13_lv_nmos w=32u l=2u ng=4    ; four units, K = 4
xr nr vss vss rppd w=1u l=48u                    ; about 12.5 kOhm, 20 uA in each leg at tt

* cascode bias
xmb vcas vcas vss vss sg13_lv_nmos w=1u l=6u     ; long diode, puts n1, n2 and the legs' sources near 0.2 V at tt

* start-up
xmsp vs vss vdd vdd sg13_lv_pmos w=0.15u l=20u   ; weak pull-up, 0.3 uA once started
xmsn vs vcas vss vss sg13_lv_nmos w=4u l=0.5u    ; releases only once vcas shows the mirror conducting
xms vp vs vss vss sg13_lv_nmos w=0.5u l=0.5u     ; pulls the mirror on

* gate line decoupling
* the four legs step vn and vcas together at every en edge; a stronger vcas diode would move
* vcas itself, so both lines take capacitance instead
xcn vn vss cap_cmim w=40u l=40u                  ; 2.4 pF, beside the legs' gates vn drifts about 0.5 mV in a window at ss_cold
xcc vcas vss cap_cmim w=40u l=40u                ; 2.4 pF, four legs lift vcas 6 mV an edge at ss_cold where 0.6 pF gave 19 mV

.ends biasgen
