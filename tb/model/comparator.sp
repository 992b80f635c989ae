model block run: comparator offset and hysteresis at the count-0 level

.include header.spice
.include cells.spice
.include params.spice

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vdd_comparator vdd_cmp 0 {vdd}

* clock, one decision every 10 ns
vclock_source clock_drive 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
xclock_buffer clk clock_drive vdd 0 sg13g2_buf_2
xclock_wire clk 0 cparasitic c=10f

* inp climbs from -6 mV to 6 mV against inn by 0.1 mV a decision, then falls back
vinp_source inp_drive 0 pwl(0 {level - 6m} 1.2u {level + 6m} 2.4u {level - 6m})
vinn_source inn_drive 0 {level}

* source impedance and the 0.5 pF load of vout, the same on vth
rinp inp_drive inp 1k
xinp_load inp 0 cap_cmim w=18.3u l=18.3u
xinp_wire inp 0 cparasitic c=20f
rinn inn_drive inn 1k
xinn_load inn 0 cap_cmim w=18.3u l=18.3u
xinn_wire inn 0 cparasitic c=20f

xdut inp inn clk out vdd_cmp 0 strongarm
xout_wire out 0 cparasitic c=20f

.option method=gear klu reltol=1e-4
.control
save v(inp) v(inn) v(clk) v(out)
tran 0.5n 2.4u
wrdata comparator.data v(inp) v(inn) v(clk) v(out)
.endc
.end
