* 2.5 V to 1.2 V level shifter, two inverters on VDDD
.subckt level_down VCC VDDD VSS IN OUT

* The first PMOS sees a gate up to 1.4 V above its source, which holds it off and within the thick oxide's rating.
xinp mid IN VDDD VDDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinn mid IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xoutp OUT mid VDDD VDDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoutn OUT mid VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_down
