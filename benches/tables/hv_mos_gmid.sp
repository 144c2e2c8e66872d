gm/ID of sg13_hv_nmos and sg13_hv_pmos, W = 1 um, |VDS| = 1.25 V, 27 C
* Run from build/tables with the kit header in kit_header.spice.
.include kit_header.spice
.temp 27

vgate gn 0 dc 0
egate gp 0 gn 0 -1

vdn045 dn045 0 dc 1.25
vdn100 dn100 0 dc 1.25
vdp045 dp045 0 dc -1.25
vdp100 dp100 0 dc -1.25

xn045 dn045 gn 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn100 dn100 gn 0 0 sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp045 dp045 gp 0 0 sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp100 dp100 gp 0 0 sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
dc vgate 0 2.5 2m
let vgs = v(gn)
let id_nmos_045 = -i(vdn045)
let id_nmos_100 = -i(vdn100)
let id_pmos_045 = i(vdp045)
let id_pmos_100 = i(vdp100)
wrdata hv_mos_gmid.dat vgs id_nmos_045 id_nmos_100 id_pmos_045 id_pmos_100
.endc
.end
