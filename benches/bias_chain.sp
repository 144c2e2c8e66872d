Bias chain: reference, trim DAC and base bias with stand-in stage loads

.include spice/ptat_ref.spice
.include spice/cal_dac.spice
.include spice/bias_mirror.spice

.param b4=1 b3=0 b2=0 b1=0 b0=0 cal_en=0 rep_en=1
.param vco_out=1.5 gate0=0
.options method=gear reltol=1e-4

* supply through the bond wire, blocks on their own sense source
vsup sup 0 {vdd}
lbond sup vcc_bond 0.35n
rbond vcc_bond vcc 1
vblk vcc blk 0

* trim inputs from 2.5 V level shifters
vb4 b4_src 0 {b4*vdd}
rb4 b4_src b4 1k
vb3 b3_src 0 {b3*vdd}
rb3 b3_src b3 1k
vb2 b2_src 0 {b2*vdd}
rb2 b2_src b2 1k
vb1 b1_src 0 {b1*vdd}
rb1 b1_src b1 1k
vb0 b0_src 0 {b0*vdd}
rb0 b0_src b0 1k
vcal_en cal_en_src 0 {cal_en*vdd}
rcal_en cal_en_src cal_en 1k
vrep_en rep_en_src 0 {rep_en*vdd}
rrep_en rep_en_src rep_en 1k

* blocks
xref blk 0 vbp idrv ptat_ref
xdac blk 0 vbp b4 b3 b2 b1 b0 cal_en iin ihalf cal_dac
xbias blk 0 iin idrv rep_en bdrv bout brep bias_mirror
vihalf ihalf repc 0

* output stage, 16 units with 200 Ohm ballast
vout co 0 {vco_out}
xqo0 co bout eo0 0 npn13G2
xro0 eo0 0 0 rppd w=4u l=2.81u
xqo1 co bout eo1 0 npn13G2
xro1 eo1 0 0 rppd w=4u l=2.81u
xqo2 co bout eo2 0 npn13G2
xro2 eo2 0 0 rppd w=4u l=2.81u
xqo3 co bout eo3 0 npn13G2
xro3 eo3 0 0 rppd w=4u l=2.81u
xqo4 co bout eo4 0 npn13G2
xro4 eo4 0 0 rppd w=4u l=2.81u
xqo5 co bout eo5 0 npn13G2
xro5 eo5 0 0 rppd w=4u l=2.81u
xqo6 co bout eo6 0 npn13G2
xro6 eo6 0 0 rppd w=4u l=2.81u
xqo7 co bout eo7 0 npn13G2
xro7 eo7 0 0 rppd w=4u l=2.81u
xqo8 co bout eo8 0 npn13G2
xro8 eo8 0 0 rppd w=4u l=2.81u
xqo9 co bout eo9 0 npn13G2
xro9 eo9 0 0 rppd w=4u l=2.81u
xqo10 co bout eo10 0 npn13G2
xro10 eo10 0 0 rppd w=4u l=2.81u
xqo11 co bout eo11 0 npn13G2
xro11 eo11 0 0 rppd w=4u l=2.81u
xqo12 co bout eo12 0 npn13G2
xro12 eo12 0 0 rppd w=4u l=2.81u
xqo13 co bout eo13 0 npn13G2
xro13 eo13 0 0 rppd w=4u l=2.81u
xqo14 co bout eo14 0 npn13G2
xro14 eo14 0 0 rppd w=4u l=2.81u
xqo15 co bout eo15 0 npn13G2
xro15 eo15 0 0 rppd w=4u l=2.81u

* replica, 2 units on the 200 Ohm sense resistor
vrs vcc rs_top 0
xrs rs_top repc 0 rppd w=1u l=0.505u
xqr0 repc brep er0 0 npn13G2
xrr0 er0 0 0 rppd w=4u l=2.81u
xqr1 repc brep er1 0 npn13G2
xrr1 er1 0 0 rppd w=4u l=2.81u

* driver stage, 6 units with 316 Ohm ballast
vdrv cd 0 1.5
xqd0 cd bdrv ed0 0 npn13G2
xrd0 ed0 0 0 rppd w=2u l=2.16u
xqd1 cd bdrv ed1 0 npn13G2
xrd1 ed1 0 0 rppd w=2u l=2.16u
xqd2 cd bdrv ed2 0 npn13G2
xrd2 ed2 0 0 rppd w=2u l=2.16u
xqd3 cd bdrv ed3 0 npn13G2
xrd3 ed3 0 0 rppd w=2u l=2.16u
xqd4 cd bdrv ed4 0 npn13G2
xrd4 ed4 0 0 rppd w=2u l=2.16u
xqd5 cd bdrv ed5 0 npn13G2
xrd5 ed5 0 0 rppd w=2u l=2.16u

* Power-up state for the transients, with the supply static from t = 0. The nodes are held by .ic
* for the initial operating point and released, not started with uic: from uic the PSP devices
* keep wrong currents for microseconds and the HBTs stop the run at exactly zero bias.
.ic v(xref.vpt)={gate0} v(vbp)={gate0} v(xref.vb)=0 v(xref.e2)=0 v(xref.c3)=0 v(xref.b3)=0
+ v(iin)=0 v(xbias.vf)=0 v(bout)=0 v(brep)=0 v(bdrv)=0

.control
* figures kept across analyses
let iq = vector(32)
let code_target = 0
let iq_target_ma = 0
let lsb_pct = 0
let lsb_max_pct = 0
let irep_ma = 0
let rep_ratio = 0
let rep_ratio_matched = 0
let idrv_unit_ma = 0
let idd_blocks_ma = 0
let ihalf_ua = 0
let ihalf_off_ua = 0
let ihalf_lsb = 0
let irep_off_ua = 0
let rep_off_shift_pct = 0
let v_iout = 0
let v_repc = 0
let v_supply = 0
let io_end = 0
let startup_us = 0
let startup_off_us = 0

* output current at every code
let k = 0
while k < 32
  let bit4 = floor(k/16)
  let bit3 = floor(k/8) - 2*floor(k/16)
  let bit2 = floor(k/4) - 2*floor(k/8)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit0 = k - 2*floor(k/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let iq[k] = -i(vout)*1000
  let k = k + 1
end

* code nearest to 16.0 mA, and the step size
let k = 1
while k < 32
  if abs(iq[k] - 16) < abs(iq[code_target] - 16)
    let code_target[0] = k
  end
  let step = (iq[k] - iq[k-1])/16*100
  if step > lsb_max_pct
    let lsb_max_pct[0] = step
  end
  let k = k + 1
end
let iq_target_ma[0] = iq[code_target]
let lsb_pct[0] = (iq[31] - iq[0])/31/16*100

* reset code, replica on, not comparing
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
let irep_ma[0] = i(vrs)*1000
let rep_ratio[0] = i(vrs)/(-i(vout))
let idrv_unit_ma[0] = -i(vdrv)*1000/6
let idd_blocks_ma[0] = i(vblk)*1000
let ihalf_off_ua[0] = i(vihalf)*1e6
let v_iout[0] = v(iin)
let v_repc[0] = v(repc)
let v_supply[0] = v(sup)

* comparing, half LSB into the replica collector
alterparam cal_en = 1
reset
op
let ihalf_ua[0] = i(vihalf)*1e6
let ihalf_lsb[0] = ihalf_ua*1e-3/(lsb_pct/100*2)

* replica feed opened after calibration
alterparam cal_en = 0
alterparam rep_en = 0
reset
op
let irep_off_ua[0] = i(vrs)*1e6
let rep_off_shift_pct[0] = (-i(vout)*1000 - iq[16])/iq[16]*100

* The stand-in replica sits at 2.1 V on its collector against 1.5 V on the output stage, and
* its avalanche current moves the ratio. This run puts both at the same collector voltage.
alterparam rep_en = 1
alterparam vco_out = $&v_repc
reset
op
let rep_ratio_matched[0] = i(vrs)/(-i(vout))
alterparam vco_out = 1.5

* start-up with every listed node at zero
reset
tran 2n 3u
let io = -i(vout)*1000
let io_end[0] = io[length(io)-1]
let late = time*(abs(io/io_end - 1) gt 0.05)
let startup_us[0] = vecmax(late)*1e6

* start-up from the zero-current state, mirror gates at the supply
alterparam gate0 = $&v_supply
reset
tran 2n 3u
let io = -i(vout)*1000
let io_end[0] = io[length(io)-1]
let late = time*(abs(io/io_end - 1) gt 0.05)
let startup_off_us[0] = vecmax(late)*1e6

* figures
let iq_reset_ma = iq[16]
let iq_precal_pct = (iq[16] - 16)/16*100
let iq_code0_ma = iq[0]
let iq_code31_ma = iq[31]
echo "iq_reset_ma = $&iq_reset_ma"
echo "iq_precal_pct = $&iq_precal_pct"
echo "iq_code0_ma = $&iq_code0_ma"
echo "iq_code31_ma = $&iq_code31_ma"
echo "code_target = $&code_target"
echo "iq_target_ma = $&iq_target_ma"
echo "lsb_pct = $&lsb_pct"
echo "lsb_max_pct = $&lsb_max_pct"
echo "irep_ma = $&irep_ma"
echo "rep_ratio = $&rep_ratio"
echo "rep_ratio_matched = $&rep_ratio_matched"
echo "idrv_unit_ma = $&idrv_unit_ma"
echo "idd_blocks_ma = $&idd_blocks_ma"
echo "v_iout = $&v_iout"
echo "ihalf_ua = $&ihalf_ua"
echo "ihalf_lsb = $&ihalf_lsb"
echo "ihalf_off_ua = $&ihalf_off_ua"
echo "irep_off_ua = $&irep_off_ua"
echo "rep_off_shift_pct = $&rep_off_shift_pct"
echo "startup_us = $&startup_us"
echo "startup_off_us = $&startup_off_us"
.endc
.end
