* devices the kit's drawing rules refuse, one of each kind
.subckt undrawable A B VSS
* rppd body 0.1 um long (Rppd.e)
XR1 A B VSS rppd w=4u l=0.1u
* rppd 0.4 um wide (Rppd.a)
XR2 A B VSS rppd w=0.4u l=2u
* MIM 1 um wide (MIM.a)
XC1 A B cap_cmim w=1u l=20u
* one MIM of 82 um square, over 5625 um2 (MIM.g)
XC2 A
+ B cap_cmim w=82u l=82u
.ends undrawable
