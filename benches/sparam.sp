* sparam: two-port of the transmit path at the trimmed bias
.include benches/rf_fixture.inc

* KLU solves this deck about a third faster than Sparse with the same figures. The model's temperature
* deck failed its operating point at 105 C with KLU, so the other decks keep Sparse.
.options klu

* RF ports through the bond wires
VP1 P1 0 dc 0 ac 1 portnum 1 z0 50
LB1 P1 RFIN {lbond}
VP2 P2 0 dc 0 ac 0 portnum 2 z0 50
LB2 RFOUT P2 {lbond}

* each matching network alone between ports 3 to 8, for its least loss
VP3 P3 0 dc 0 ac 0 portnum 3 z0 50
VP4 P4 0 dc 0 ac 0 portnum 4 z0 50
XNIN P3 P4 0 match_in
VP5 P5 0 dc 0 ac 0 portnum 5 z0 50
VP6 P6 0 dc 0 ac 0 portnum 6 z0 50
XNINT P5 P6 0 0 match_inter
VP7 P7 0 dc 0 ac 0 portnum 7 z0 50
VP8 P8 0 dc 0 ac 0 portnum 8 z0 50
XNOUT P7 P8 0 0 match_out

* probes for the base impedance behind each bypass port
IBD 0 BYPD dc 0 ac 0
IBO 0 BYPO dc 0 ac 0

* probe at the output-stage base, for the impedances on both sides of it
IB2 0 xdut.b2 dc 0 ac 0

* probe at the bias follower's base, which drives the chokes and its own decoupling
IFB 0 xdut.idac dc 0 ac 0

.control
.include benches/trim_search.inc
let driver_feed_v = v(xdut.xmir.vf)
print driver_feed_v

* two-port
sp lin 11 24.0G 24.25G 0
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2
wrdata sp_networks.txt s_3_3 s_4_3 s_3_4 s_4_4 s_5_5 s_6_5 s_5_6 s_6_6 s_7_7 s_8_7 s_7_8 s_8_8
* 160 points a decade: at fast_cold the gain peak near 19.7 GHz is sharp enough that 20 points a
* decade put K at 2.45 where it dips under 1
* The wide sweeps drive one port at a time in ac. sp solves all eight ports at every point, which took
* 40 times as long, and a port source keeps its 50 Ohm in ac, so S is read from the port voltages.
alter @vp1[acmag] = 1
ac dec 160 0.1G 60G
set drive1 = $curplot
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 160 0.1G 60G
alter @vp2[acmag] = 0
let s_1_1 = 2*{$drive1}.v(p1) - 1
let s_2_1 = 2*{$drive1}.v(p2)
let s_1_2 = 2*v(p1)
let s_2_2 = 2*v(p2) - 1
wrdata sp_wide.txt s_1_1 s_2_1 s_1_2 s_2_2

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
alter @vp1[acmag] = 1
ac lin 241 $kstart_value $kstop_value
set drive1 = $curplot
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac lin 241 $kstart_value $kstop_value
alter @vp2[acmag] = 0
let s_1_1 = 2*{$drive1}.v(p1) - 1
let s_2_1 = 2*{$drive1}.v(p2)
let s_1_2 = 2*v(p1)
let s_2_2 = 2*v(p2) - 1
wrdata sp_kdip.txt s_1_1 s_2_1 s_1_2 s_2_2

* output-stage base: node voltage, and the current back into match_inter through its L1
alter @vp1[acmag] = 0
alter @ib2[acmag] = 1
ac dec 160 0.1G 60G
wrdata z_b2.txt v(xdut.b2) l.xdut.xmint.xl1.l1#branch
alter @ib2[acmag] = 0

* bias follower's base
alter @ifb[acmag] = 1
ac dec 40 0.1G 60G
wrdata z_follower.txt v(xdut.idac)
alter @ifb[acmag] = 0

* impedance into each bypass port, its lead opened by a 1 H value
alter lbd = 1
alter lbo = 1
alter @ibd[acmag] = 1
ac dec 40 0.1G 60G
wrdata z_byp_driver.txt v(bypd)
alter @ibd[acmag] = 0
alter @ibo[acmag] = 1
ac dec 40 0.1G 60G
wrdata z_byp_output.txt v(bypo)
.endc
.end
