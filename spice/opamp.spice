.subckt opamp inp inn out en enb iref vdd vss

* local reference, cut between windows
xref   dref vbp vdd vdd sg13_lv_pmos w=10u l=0.5u    ; 20 uA from the biasgen leg at about 0.5 V vsg
xsref  dref en iref vss sg13_lv_nmos w=2u l=0.13u    ; series cut of the leg, nmos because a pmos here has only vdd - vsg of drive
xdref  dref en vbp vss sg13_lv_nmos w=1u l=0.13u     ; diode link, opens so vbp holds
xdrefp dref enb vbp vdd sg13_lv_pmos w=1u l=0.13u    ; pmos half of the link, cancels injection
xcbp   vbp vdd cap_cmim w=12u l=12u                  ; 0.22 pF hold for vbp

* nmos bias line
xpbn   dbn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u     ; 20 uA copy of the reference
xsbn   dbn en abn vss sg13_lv_nmos w=2u l=0.13u      ; series cut, nmos near vbn
xnbn   abn vbn vss vss sg13_lv_nmos w=5u l=1u        ; nmos reference diode, long for matching
xdbn   abn en vbn vss sg13_lv_nmos w=1u l=0.13u      ; diode link, opens so vbn holds
xcbn   vbn vss cap_cmim w=20u l=20u                  ; 0.6 pF hold, the output load gates hang on vbn

* first stage
xtail  dtail vbn vss vss sg13_lv_nmos w=20u l=1u ng=4 ; 80 uA, four fingers of the diode; the slew of the return sets it
xstail tail en dtail vss sg13_lv_nmos w=12u l=0.13u  ; series cut of the tail, twice the width for twice the current
xin1   d1 inn tail vss sg13_lv_nmos w=5.6u l=1.4u ng=2 ; half the w/l at twice the current keeps gm1 and the crossover; 8 um2 keeps 1.4 mV avt sigma
xin2   o1 inp tail vss sg13_lv_nmos w=5.6u l=1.4u ng=2 ; matches xin1
xld1   d1 d1 vdd vdd sg13_lv_pmos w=30u l=0.35u ng=4 ; wide for low vsg, the pair keeps 0.2 V at ss_cold
xld2   o1 d1 vdd vdd sg13_lv_pmos w=30u l=0.35u ng=4 ; matches xld1

* second stage, non-inverting
xs5    s5 enb vdd vdd sg13_lv_pmos w=4u l=0.13u      ; series cut of the input branch
xm5    d5 o1 s5 vdd sg13_lv_pmos w=15u l=0.35u ng=2  ; 20 uA, half a mirror device, so o1 sits at d1
xm6    d5 d5 vss vss sg13_lv_nmos w=4u l=0.25u       ; mirror diode, short so the d5 pole stays high
xm7    o2 d5 vss vss sg13_lv_nmos w=12u l=0.25u ng=3  ; 60 uA into o2, three fingers of the diode
xs8    s8 enb vdd vdd sg13_lv_pmos w=9u l=0.13u      ; series cut of the load
xm8    o2 vbp s8 vdd sg13_lv_pmos w=30u l=0.5u ng=3  ; 60 uA load, three fingers of the reference

* output stage, inverting
xs9    s9 enb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ; series cut of the output device
xm9    out o2 s9 vdd sg13_lv_pmos w=160u l=0.25u ng=16 ; gm3 near 4 mS at 320 uA, o2 sits near 0.7 V
xs10   s10 en vss vss sg13_lv_nmos w=30u l=0.13u ng=3 ; cut on the source side, so out never shares charge with a drain node left at vss
xm10   out vbn s10 vss sg13_lv_nmos w=80u l=1u ng=16 ; 320 uA load, 16 fingers of the diode

* nested miller compensation
xcm1   c1 out cap_cmim w=20u l=20u                   ; 0.6 pF, with the long pair's gm1 the unity-gain crossover sits near 70 MHz at tt; slew is i_tail/cm1
xrm1   c1 o1 vss rppd w=0.5u l=2u                    ; nulling resistor
xcm2   c2 out cap_cmim w=17.5u l=17.5u               ; 0.46 pF, 2 gm2/gm3 of the load
xrm2   c2 o2 vss rppd w=0.5u l=3u                    ; nulling resistor, sets the unity-gain margin
.ends opamp
