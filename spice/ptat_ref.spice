* Bias reference, delta-Vbe over R plus a Vbe over R share
.subckt ptat_ref VCC VSS VBP IDRV

* Self-heating is off in every HBT here (selft=0). At 10 uA it is below 0.2 K, and with it on
* the power-up transient from an all-zero state stops with "timestep too small" at hot and fast corners.

* core mirror
xm1 vb vpt VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xm2 vpt vpt VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* core pair 1:8
xq1 vb vb VSS VSS npn13G2 selft=0
xq2a vpt vb e2 VSS npn13G2 selft=0
xq2b vpt vb e2 VSS npn13G2 selft=0
xq2c vpt vb e2 VSS npn13G2 selft=0
xq2d vpt vb e2 VSS npn13G2 selft=0
xq2e vpt vb e2 VSS npn13G2 selft=0
xq2f vpt vb e2 VSS npn13G2 selft=0
xq2g vpt vb e2 VSS npn13G2 selft=0
xq2h vpt vb e2 VSS npn13G2 selft=0
* 5.4 kOhm: VT ln 8 over R1 gives 10 uA a branch at 27 C
xr1 e2 VSS VSS rppd w=1u l=20.5u

* Vbe over R2 share
xm3 c3 vpt VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xq3 c3 b3 VSS VSS npn13G2 selft=0
xq4 VBP c3 b3 VSS npn13G2 selft=0
* 18 kOhm: 40 uA at 27 C, the same as the PTAT share, which holds the unit current flat over temperature
xr2 b3 VSS VSS rppd w=0.5u l=35.1u

* PTAT share, four copies of xq1
xq5a VBP vb VSS VSS npn13G2 selft=0
xq5b VBP vb VSS VSS npn13G2 selft=0
xq5c VBP vb VSS VSS npn13G2 selft=0
xq5d VBP vb VSS VSS npn13G2 selft=0

* Output diode of eight unit devices, so every unit copy on VBP sources 10 uA. The 80 uA keeps
* VBP stiff against the charge kicked in by the DAC switches (under 26 ns to half an LSB).
xmd1 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd2 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd3 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd4 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd5 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd6 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd7 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmd8 VBP VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* Driver reference, 40 uA at 27 C: one copy of the PTAT core and three of the output diode
xmdp1 IDRV vpt VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmdf1 IDRV VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmdf2 IDRV VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmdf3 IDRV VBP VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u

* Start-up. A copy of the mirror senses the core current into st1 against a weak pull-down. While
* the core is off, st1 sits low and xmsu pulls the mirror gate down. Once running, the sense copy's
* 10 uA lifts st1 to VCC and turns xmsu off. Every device here stays out of saturation in operation,
* because an npn13G2 held in saturation drifts in a transient with ps steps.
xmss st1 vpt VCC VCC sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.7u pd=32.7u
* about 2 uA, a fifth of the sense current
xmpd st1 VCC VSS VSS sg13_hv_nmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmsu vpt st1 VSS VCC sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwvpt vpt VSS cparasitic c=5f
xwvbp VBP VSS cparasitic c=10f
.ends ptat_ref
