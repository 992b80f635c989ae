.subckt bias_leg iref vn vcas vp vdd vss

* output leg
xmleg nleg vn vss vss sg13_lv_nmos w=32u l=2u ng=4       ; four units of the core's xm1
xmcas iref vcas nleg vss sg13_lv_nmos w=32u l=0.5u ng=8  ; wide for a low knee, saturated from 0.3 V at tt

* leg clamp
* the clamp carries the leg while the op-amp cuts it, so iref stays a few hundred mV up; the
* charge that the op-amp's reference then draws from iref when the cut closes speeds its wake
xmk vdd vp iref vss sg13_lv_nmos w=4u l=0.5u     ; holds iref at 0.34 V at tt, leaks 0.15 uA when the load takes the leg

.ends bias_leg
