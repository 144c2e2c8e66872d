* Preamplifier and StrongARM latch comparator with SR output latch
.subckt comparator VCC VSS INP INN CLK EN OUT

* input filter
* INN comes from the 200 Ohm Rs and INP from the 4 kOhm Rref, so only INN gets a series resistor.
* With 4 kOhm and 0.3 pF on both sides the latch's kickback stays common mode.
xrin INN gn VSS rppd w=1u l=14.35u
xcfp INP VSS cap_cmim w=14u l=14u
xcfn gn VSS cap_cmim w=14u l=14u

* preamplifier
* About 45 uA a side into 13 kOhm gives a gain of 5.8 to 8 over the corners.
* The pair is 240 um2 to keep its offset near 0.7 mV (1 sigma).
xpa1 dp INP tail VSS sg13_hv_nmos w=120u l=2u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
xpa2 dn gn tail VSS sg13_hv_nmos w=120u l=2u ng=8 as=27.3p ad=22.8p ps=154u pd=123u
xrl1 VCC dp VSS rppd w=1u l=49.7u
xrl2 VCC dn VSS rppd w=1u l=49.7u
xrt tail tailsw VSS rppd w=1u l=47.8u
xpaen tailsw EN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwdp dp VSS cparasitic c=5f
xwdn dn VSS cparasitic c=5f

* StrongARM latch, evaluates while CLK is high
xsat sat CLK VSS VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xsa1 sa dn sat VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xsa2 sb dp sat VSS sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xsn1 outa outb sa VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn2 outb outa sb VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp1 outa outb VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2 outb outa VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
xpra outa CLK VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprb outb CLK VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprsa sa CLK VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprsb sb CLK VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwouta outa VSS cparasitic c=5f
xwoutb outb VSS cparasitic c=5f

* output inverters
* Inverters isolate the latch from the SR gates, whose input capacitance depends on the held state and
* would otherwise bias each decision toward the previous one.
xiap seta outa VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xian seta outa VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp resetb outb VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibn resetb outb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch from two NOR gates
xqp1 qp1 resetb VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqp2 q qb qp1 VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqn1 q resetb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn2 q qb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqbp1 qbp1 seta VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbp2 qb q qbp1 VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqbn1 qb seta VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqbn2 qb q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
xb1p ob q VCC VCC sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1n ob q VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2p OUT ob VCC VCC sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n OUT ob VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
