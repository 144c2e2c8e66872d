* sparam: two-port of the transmit path at the trimmed bias
.include benches/rf_fixture.inc

* Every operating point of this deck starts with gmin stepping: the plain Newton start fails on a NaN
* from the HBTs' thermal limiting. noopiter skips that start. With Sparse and noopiter the deck ran
* in 7 to 19 s at the 36 points of the four corners, against 12 to 47 s with KLU at 12 of them, with
* the same figures; with Sparse alone its gmin stepping ran on for over 15 minutes at slow_cold.
.options noopiter

* RF ports through the bond wires
VP1 P1 0 dc 0 ac 0 portnum 1 z0 50
LB1 P1 RFIN {lbond}
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
LB2 RFOUT P2 {lbond}

* probe port of 1 GOhm at the bias follower's base. sp solves every port about one operating point,
* so the probe costs no operating point of its own, and 1 GOhm loads none of the node (it moved the
* output stage's current by 5 ppm). Its impedance is taken from its reflection, z0*(1 + S)/(1 - S), in
* double precision before it is written.
VP3 xdut.idac 0 dc 0 ac 0 portnum 3 z0 1e9

* probe at the output-stage base, for the impedances on both sides of it
IB2 0 xdut.b2 dc 0 ac 0

* probes at both ends of each cascode's R1
IMD 0 xdut.xdrv.mid dc 0 ac 0
ICD 0 xdut.xdrv.cbb dc 0 ac 0
IMO 0 xdut.xcore.mid dc 0 ac 0
ICO 0 xdut.xcore.cbb dc 0 ac 0


.control
* The trim search leaves its code on the lines without parsing the deck again, and the band's sp
* reports it from its own operating point, which keepopinfo keeps as a plot: an operating point and
* a parse fewer than a report from an op of its own after a reset, with the same figures.
set trim_in_next
option keepopinfo
.include benches/trim_search.inc

* two-port in the band, and the trimmed operating point that it solved
sp lin 11 24.0G 24.25G 0
setplot previous
* the plot read must be the band's operating point, with the calibration off, and not one of the
* search's decisions, at which the enable line CALL sits at the logic high
let cal_line = v(call)
if cal_line > 0.6
  echo "sparam: the operating point read after the band's sp has the calibration on, so it is not the band's"
  quit 1
end
.include benches/trim_report.inc
let driver_feed_v = v(xdut.xmir.vfd)
print driver_feed_v
setplot next
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2

* 160 points a decade: at fast_cold the gain peak near 19.7 GHz is sharp enough that 20 points a
* decade put K at 2.45 where it dips under 1
* sp steps by the decade from its start and stops at the last point under its stop, so each sweep
* starts a whole number of steps under 60 GHz (just under 0.1 GHz) and 0.5 ppm high, to end on 60 GHz
* within the few parts in 10^7 that its repeated products lose, and never under it
let start160 = 60e9*(1 + 5e-7)/10^(445/160)
set start160 = "$&start160"
let start40 = 60e9*(1 + 5e-7)/10^(112/40)
set start40 = "$&start40"
sp dec 160 $start160 60.1G 0
wrdata sp_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
* bias follower's base, which drives the chokes and its own decoupling
let z_follower = 1e9*(1 + s_3_3)/(1 - s_3_3)
wrdata z_follower.txt z_follower

* K dips far more sharply than the gain peaks, so the deepest dip is swept again 3% either side
let kdelta = s_1_1*s_2_2 - s_1_2*s_2_1
let kfactor = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(kdelta)^2) / (2*mag(s_1_2*s_2_1))
let kindex = 0
let kbest = 0
while kindex < length(kfactor)
  if kfactor[kindex] < kfactor[kbest]
    let kbest = kindex
  end
  let kindex = kindex + 1
end
let kstart = real(frequency[kbest])*0.97
let kstop = real(frequency[kbest])*1.03
set kstart_value = "$&kstart"
set kstop_value = "$&kstop"
sp lin 241 $kstart_value $kstop_value 0
wrdata sp_kdip.txt s_1_1 s_2_1 s_1_2 s_2_2

* output-stage base: node voltage, and the current back into match_inter through its L1
alter @ib2[acmag] = 1
ac dec 160 0.1G 60G
wrdata z_b2.txt v(xdut.b2) l.xdut.xmint.xl1.l1#branch
alter @ib2[acmag] = 0

* R1 and the base behind it, with the leads in place: 1 A of AC into each end of R1 in turn gives the
* impedance matrix of its two nodes, and the runs into MID give the bypass itself, C1 and its lead,
* from the current in the lead. The output stage's lead carries the common-base track as well.
let output_lead_h = @lbo[inductance]
print output_lead_h > output_lead.txt
alter @imd[acmag] = 1
ac dec 40 $start40 60.1G
wrdata r1_driver_mid.txt v(xdut.xdrv.mid) v(xdut.xdrv.cbb) v(paddle) lbd#branch
alter @imd[acmag] = 0
alter @icd[acmag] = 1
ac dec 40 $start40 60.1G
wrdata r1_driver_cbb.txt v(xdut.xdrv.mid) v(xdut.xdrv.cbb)
alter @icd[acmag] = 0
alter @imo[acmag] = 1
ac dec 40 $start40 60.1G
wrdata r1_output_mid.txt v(xdut.xcore.mid) v(xdut.xcore.cbb) v(paddle) lbo#branch
alter @imo[acmag] = 0
alter @ico[acmag] = 1
ac dec 40 $start40 60.1G
wrdata r1_output_cbb.txt v(xdut.xcore.mid) v(xdut.xcore.cbb)
.endc
.end
