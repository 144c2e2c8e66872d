Comparator input-referred threshold through the sense resistors, strobed at 10 and 20 MHz

.include spice/sense_res.spice
.include spice/comparator.spice
.include spice/level_up.spice
.include spice/level_down.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* enable through its level shifter
ven ens 0 pwl(0 0 100n 0 100.2n {vddd})
ren ens en_low 50
xlen vddd vcc 0 en_low en level_up

* replica current ramp
* Up from 1 us to 5 us and down to 9 us, crossing the balance near 2.004 mA (the 10 MOhm adds 0.2 uA to IREF).
* The input moves 0.3 mV between strobes at 10 MHz and 0.15 mV at 20 MHz.
* Strobes start at 1, 5 and 9 us exactly, so the input is read 10 ns ahead of them, clear of kickback.
.param tup=1u tturn=5u tend=9u ilow=1.975m ihigh=2.035m

* 10 MHz copy
vcmp10 vcmp10 0 {vdd}
xsense10 vcc 0 repc10 irefn10 sense_res
irep10 repc10 0 pwl(0 {ilow} {tup} {ilow} {tturn} {ihigh} {tend} {ilow})
iref10 irefn10 0 100u
rref10 irefn10 0 10meg
vstb10 stbs10 0 pulse(0 {vddd} 300n 0.2n 0.2n 49.8n 100n)
rstb10 stbs10 stb10 50
xclk10 vddd vcc 0 stb10 clk10 level_up
xcmp10 vcmp10 0 irefn10 repc10 clk10 en out10 comparator
xdown10 vcc vddd 0 out10 cmp10 level_down
xwire10 cmp10 0 cparasitic c=5f

* 20 MHz copy
vcmp20 vcmp20 0 {vdd}
xsense20 vcc 0 repc20 irefn20 sense_res
irep20 repc20 0 pwl(0 {ilow} {tup} {ilow} {tturn} {ihigh} {tend} {ilow})
iref20 irefn20 0 100u
rref20 irefn20 0 10meg
vstb20 stbs20 0 pulse(0 {vddd} 300n 0.2n 0.2n 24.8n 50n)
rstb20 stbs20 stb20 50
xclk20 vddd vcc 0 stb20 clk20 level_up
xcmp20 vcmp20 0 irefn20 repc20 clk20 en out20 comparator
xdown20 vcc vddd 0 out20 cmp20 level_down
xwire20 cmp20 0 cparasitic c=5f

.options method=gear reltol=1e-4
.tran 0.1n 9u
.save v(irefn10) v(repc10) v(cmp10) v(irefn20) v(repc20) v(cmp20) i(vcmp10) i(vcmp20)

* input at the ramp ends
.meas tran irefn_start10 find v(irefn10) at=0.99u
.meas tran repc_start10 find v(repc10) at=0.99u
.meas tran irefn_turn10 find v(irefn10) at=4.99u
.meas tran repc_turn10 find v(repc10) at=4.99u
.meas tran irefn_end10 find v(irefn10) at=8.99u
.meas tran repc_end10 find v(repc10) at=8.99u
.meas tran irefn_start20 find v(irefn20) at=0.99u
.meas tran repc_start20 find v(repc20) at=0.99u
.meas tran irefn_turn20 find v(irefn20) at=4.99u
.meas tran repc_turn20 find v(repc20) at=4.99u
.meas tran irefn_end20 find v(irefn20) at=8.99u
.meas tran repc_end20 find v(repc20) at=8.99u
.meas tran vstart10 param='irefn_start10 - repc_start10'
.meas tran vturn10 param='irefn_turn10 - repc_turn10'
.meas tran vend10 param='irefn_end10 - repc_end10'
.meas tran vstart20 param='irefn_start20 - repc_start20'
.meas tran vturn20 param='irefn_turn20 - repc_turn20'
.meas tran vend20 param='irefn_end20 - repc_end20'

* first flip on each ramp
.meas tran tflipup10 when v(cmp10)={vddd/2} rise=1 from=1u
.meas tran tflipdown10 when v(cmp10)={vddd/2} fall=1 from=5u
.meas tran tflipup20 when v(cmp20)={vddd/2} rise=1 from=1u
.meas tran tflipdown20 when v(cmp20)={vddd/2} fall=1 from=5u

* threshold
* The strobe that flipped the output is the last one before the flip. The input there comes from the linear
* ramp, and half a strobe's step is taken off toward the previous strobe.
.meas tran upper10_mv param='1000*(vstart10 + (vturn10-vstart10)*((300n + floor((tflipup10-300n)/100n)*100n - 1u)/4u - 0.5*100n/4u))'
.meas tran lower10_mv param='1000*(vturn10 + (vend10-vturn10)*((300n + floor((tflipdown10-300n)/100n)*100n - 5u)/4u - 0.5*100n/4u))'
.meas tran upper20_mv param='1000*(vstart20 + (vturn20-vstart20)*((300n + floor((tflipup20-300n)/50n)*50n - 1u)/4u - 0.5*50n/4u))'
.meas tran lower20_mv param='1000*(vturn20 + (vend20-vturn20)*((300n + floor((tflipdown20-300n)/50n)*50n - 5u)/4u - 0.5*50n/4u))'
.meas tran threshold_10mhz_mv param='0.5*(upper10_mv + lower10_mv)'
.meas tran threshold_20mhz_mv param='0.5*(upper20_mv + lower20_mv)'
.meas tran hysteresis_mv param='max(upper10_mv - lower10_mv, upper20_mv - lower20_mv)'
.meas tran threshold_mv param='abs(threshold_10mhz_mv) > abs(threshold_20mhz_mv) ? threshold_10mhz_mv : threshold_20mhz_mv'

* supply current
.meas tran off_current_ua avg par('-1e6*i(vcmp10)') from=20n to=90n
.meas tran current_10mhz_ua avg par('-1e6*i(vcmp10)') from=2u to=8u
.meas tran current_20mhz_ua avg par('-1e6*i(vcmp20)') from=2u to=8u

.end
