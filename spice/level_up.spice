* 1.2 V to 2.5 V level shifter, cross-coupled with an output inverter
.subckt level_up VDDD VCC VSS IN OUT

* input inverter on VDDD
xinp inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinn inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled stage
* Pull-downs are 8 times the width of the PMOS so that 1.14 V of gate drive still flips the latch at slow_cold.
xpdn xb IN VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpdp x inb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpun xb x VCC VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpup x xb VCC VCC sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverter on VCC
xoutp OUT xb VCC VCC sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutn OUT xb VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_up
